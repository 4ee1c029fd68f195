* vin_zero: input 200 mV, then 0 V, then 200 mV again; the output stops and recovers

.include fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
* at least five edges before and after at ss, 60 us at zero
vvin vin_s 0 pwl(0 0.2 60u 0.2 60.01u 0 120u 0 120.01u 0.2 190u 0.2)

.control
save v(fout) v(vdd) v(vin_s)
tran 50n 190u
wrdata fout.dat v(fout) v(vdd) v(vin_s)
.endc

.end
