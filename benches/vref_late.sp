* vref_late: supply up first, the reference arrives 30 us later, 200 mV input

.include fixture.inc
.param vin=0.2 vref_start=0 tvref=30u

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 {vin}

.control
save v(fout) v(vref) v(xdut.xcore.fbr) v(vdd)
tran 50n 110u
wrdata late.dat v(fout) v(vref) v(xdut.xcore.fbr) v(vdd)
.endc

.end
