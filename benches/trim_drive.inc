* trim pins t5..t0 as the digital block drives them: the trim register's inverted outputs dn5..dn0
* through a kit inverter on the digital supply and the route to the macro; an inverter, not a buffer,
* keeps the bench's device count, and so every deck's run time, low

* the digital domain, apart from the macro's supply and its power
vddd vddd 0 {vdd}

* route: about 300 um of 0.2 um Metal2 from the trim controller, 1500 squares at 0.088 ohm/sq and
* about 0.1 fF/um to substrate and neighbours, as a pi of 15 fF, 130 ohm, 15 fF
xtd5 w5 dn5 vddd 0 sg13g2_inv_1
xtc5 w5 0 cparasitic C=15f
xtr5 w5 t5 Rparasitic R=130
xtp5 t5 0 cparasitic C=15f
xtd4 w4 dn4 vddd 0 sg13g2_inv_1
xtc4 w4 0 cparasitic C=15f
xtr4 w4 t4 Rparasitic R=130
xtp4 t4 0 cparasitic C=15f
xtd3 w3 dn3 vddd 0 sg13g2_inv_1
xtc3 w3 0 cparasitic C=15f
xtr3 w3 t3 Rparasitic R=130
xtp3 t3 0 cparasitic C=15f
xtd2 w2 dn2 vddd 0 sg13g2_inv_1
xtc2 w2 0 cparasitic C=15f
xtr2 w2 t2 Rparasitic R=130
xtp2 t2 0 cparasitic C=15f
xtd1 w1 dn1 vddd 0 sg13g2_inv_1
xtc1 w1 0 cparasitic C=15f
xtr1 w1 t1 Rparasitic R=130
xtp1 t1 0 cparasitic C=15f
xtd0 w0 dn0 vddd 0 sg13g2_inv_1
xtc0 w0 0 cparasitic C=15f
xtr0 w0 t0 Rparasitic R=130
xtp0 t0 0 cparasitic C=15f
