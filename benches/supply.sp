* supply: frequency at 200 mV over 1.08, 1.2 and 1.32 V in one run
* started at 1.08 V, then stepped up over 1 us; each later level holds four rising edges at ss after
* one is dropped for the step

.include fixture.inc
.param vin=0.2

vdd vdd 0 pwl(0 0 1u 1.08 55u 1.08 56u 1.2 90u 1.2 91u 1.32 125u 1.32)
vvin vin_s 0 {vin}

.control
save v(fout) v(vdd)
tran 50n 125u
wrdata supply.dat v(fout) v(vdd)
.endc

.end
