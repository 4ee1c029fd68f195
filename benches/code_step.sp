* code_step: trim code stepped while converting at 200 mV: 32 to 0, back to 32, then to 63
* periods at tt: 6.14 us at code 32, 4.28 us at 0, 7.93 us at 63; first rising edges 17.4 and 23.6 us.
* 32 to 0 at 0.42 of a period, near the end of the charge: V_H falls below the timing node, so the
* comparator must decide at once. 0 to 32 and 32 to 63 at 0.9 and 0.87, late in the discharge: the DAC's
* switching kick on VLR has the least time to settle before the next charge starts.
* Each code holds at least five whole periods after its step (scripts/vfcmeas.py code_step).

.include pins.inc
.param vin=0.2
.param tc0=26.13u tc32=54.07u tc63=90.71u

vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_s 0 {vin}

* the trim register's inverted outputs: code 32 to tc0, code 0 to tc32, code 32 to tc63, code 63 after
vd5 dn5 0 pwl(0 0 {tc0} 0 {tc0+0.1n} {vdd} {tc32} {vdd} {tc32+0.1n} 0)
vd4 dn4 0 pwl(0 {vdd} {tc63} {vdd} {tc63+0.1n} 0)
vd3 dn3 0 pwl(0 {vdd} {tc63} {vdd} {tc63+0.1n} 0)
vd2 dn2 0 pwl(0 {vdd} {tc63} {vdd} {tc63+0.1n} 0)
vd1 dn1 0 pwl(0 {vdd} {tc63} {vdd} {tc63+0.1n} 0)
vd0 dn0 0 pwl(0 {vdd} {tc63} {vdd} {tc63+0.1n} 0)
.include trim_drive.inc

.control
save v(fout) v(vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
* the sixth rising edge at code 63 comes at about 131.2 us at tt
tran 50n 134u
* the pins weighted by their bits: the code times the pins' high level
let trim = 32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)
wrdata steps.dat v(fout) v(vdd) trim
.endc

.end
