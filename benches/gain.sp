* gain: frequency at 100 mV and 300 mV, trim code 32

.include fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 pwl(0 0.3 50u 0.3 50.01u 0.1 128u 0.1)

.control
save v(fout) v(vdd) v(vin_s)
tran 50n 128u
wrdata fout.dat v(fout) v(vdd) v(vin_s)
.endc

.end
