* trim pins t5..t0 as the digital block drives them: its logic levels d5..d0 through a kit buffer
* on the digital supply and the route to the macro

* the digital domain, apart from the macro's supply and its power
vddd vddd 0 {vdd}

* route: about 300 um of 0.2 um Metal2 from the trim controller, 1500 squares at 0.088 ohm/sq and
* about 0.1 fF/um to substrate and neighbours, as a pi of 15 fF, 130 ohm, 15 fF
xtd5 w5 d5 vddd 0 sg13g2_buf_2
xtc5 w5 0 cparasitic C=15f
xtr5 w5 t5 Rparasitic R=130
xtp5 t5 0 cparasitic C=15f
xtd4 w4 d4 vddd 0 sg13g2_buf_2
xtc4 w4 0 cparasitic C=15f
xtr4 w4 t4 Rparasitic R=130
xtp4 t4 0 cparasitic C=15f
xtd3 w3 d3 vddd 0 sg13g2_buf_2
xtc3 w3 0 cparasitic C=15f
xtr3 w3 t3 Rparasitic R=130
xtp3 t3 0 cparasitic C=15f
xtd2 w2 d2 vddd 0 sg13g2_buf_2
xtc2 w2 0 cparasitic C=15f
xtr2 w2 t2 Rparasitic R=130
xtp2 t2 0 cparasitic C=15f
xtd1 w1 d1 vddd 0 sg13g2_buf_2
xtc1 w1 0 cparasitic C=15f
xtr1 w1 t1 Rparasitic R=130
xtp1 t1 0 cparasitic C=15f
xtd0 w0 d0 vddd 0 sg13g2_buf_2
xtc0 w0 0 cparasitic C=15f
xtr0 w0 t0 Rparasitic R=130
xtp0 t0 0 cparasitic C=15f
