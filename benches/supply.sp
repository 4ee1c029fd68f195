* supply: frequency at 200 mV over 1.08, 1.2 and 1.32 V

.include fixture.inc
.param vin=0.2

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 {vin}

.control
save v(fout) v(vdd)
alter @vdd[pwl] = [ 0 0 1u 1.08 ]
tran 50n 55u
wrdata fout_1v08.dat v(fout) v(vdd)
alter @vdd[pwl] = [ 0 0 1u 1.2 ]
tran 50n 55u
wrdata fout_1v20.dat v(fout) v(vdd)
alter @vdd[pwl] = [ 0 0 1u 1.32 ]
tran 50n 55u
wrdata fout_1v32.dat v(fout) v(vdd)
.endc

.end
