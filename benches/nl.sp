* nl: input stepped over 25 to 400 mV in one run

.include fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 pwl(0u 0.4 55u 0.4 55.01u 0.35 77u 0.35 77.01u 0.3 102u 0.3 102.01u 0.25 132u 0.25
+ 132.01u 0.2 170u 0.2 170.01u 0.15 220u 0.15 220.01u 0.1 295u 0.1 295.01u 0.05 445u 0.05
+ 445.01u 0.025 745u 0.025)

.control
save v(fout) v(vdd) v(vin_s)
tran 50n 745u
wrdata fout.dat v(fout) v(vdd) v(vin_s)
.endc

.end
