* vin_zero: input 200 mV, then 0 V, then 200 mV again; the output stops and recovers

.include fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
* five edges before and after at ss, 60 us at zero
vvin vin_s 0 pwl(0 0.2 45u 0.2 45.01u 0 105u 0 105.01u 0.2 155u 0.2)

.control
save v(fout) v(vdd) v(vin_s)
tran 50n 155u
wrdata fout.dat v(fout) v(vdd) v(vin_s)
.endc

.end
