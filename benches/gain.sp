* gain: frequency at 100 mV and 300 mV, trim code 32

.include fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 pwl(0 0.3 60u 0.3 60.01u 0.1 138u 0.1)

.control
save v(fout) v(vdd) v(vin_s)
tran 50n 138u
wrdata fout.dat v(fout) v(vdd) v(vin_s)
.endc

.end
