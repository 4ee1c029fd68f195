* nl: input stepped over 25 to 400 mV in one run

.include fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 pwl(0 0.4 45u 0.4 45.01u 0.35 67u 0.35 67.01u 0.3 92u 0.3 92.01u 0.25 122u 0.25
+ 122.01u 0.2 160u 0.2 160.01u 0.15 210u 0.15 210.01u 0.1 285u 0.1 285.01u 0.05 435u 0.05
+ 435.01u 0.025 735u 0.025)

.control
save v(fout) v(vdd) v(vin_s)
tran 50n 735u
wrdata fout.dat v(fout) v(vdd) v(vin_s)
.endc

.end
