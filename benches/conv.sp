* conv: whole converter at 200 mV input, trim code 32

.include fixture.inc
.param vin=0.2

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 {vin}

.control
save v(fout) v(vdd)
tran 50n 55u
wrdata fout.dat v(fout) v(vdd)
.endc

.end
