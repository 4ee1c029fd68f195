* nl: input stepped over 25 to 400 mV in one run
* each level: three periods at ss with 6% spare (a partial one, one dropped, one measured)

.include fixture.inc

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 pwl(0u 0.4 32u 0.4 32.01u 0.35 46u 0.35 46.01u 0.3 62u 0.3 62.01u 0.25 80u 0.25
+ 80.01u 0.2 104u 0.2 104.01u 0.15 136u 0.15 136.01u 0.1 183u 0.1 183.01u 0.05 278u 0.05
+ 278.01u 0.025 467u 0.025)

.control
save v(fout) v(vdd) v(vin_s)
tran 50n 467u
wrdata fout.dat v(fout) v(vdd) v(vin_s)
.endc

.end
