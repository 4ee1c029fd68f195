* power: supply power of the macro at 400 mV input

.include fixture.inc
.param vin=0.4

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 {vin}

.control
save v(fout) v(vdd) i(vdd)
tran 50n 40u
meas tran idd avg i(vdd) from=20u to=40u
let supply = v(vdd)[length(v(vdd))-1]
let power = -idd*supply*1e6
echo "power_uw = $&power"
.endc

.end
