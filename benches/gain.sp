* gain: frequency at 100 mV and 300 mV, trim code 32

.include fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
* each level: three periods after settling, 5% spare
vvin vin_s 0 pwl(0 0.3 34u 0.3 34.01u 0.1 74u 0.1)

.control
save v(fout) v(vdd) v(vin_s)
tran 50n 74u
wrdata fout.dat v(fout) v(vdd) v(vin_s)
.endc

.end
