# Review table

Each serious finding of the plan's design review (DR-1 to DR-8) and of the second reading
(R2-1 to R2-5, in doc/design_review.rst) is listed with the test or run that covers it and its
result now. All figures are from the schematic (no layout exists yet). Runs named `signoff sim`
were run outside CI with `signoff sim signoff/pievfc.toml BENCH --corner ...`; rows of the sign-off
run are run by CI.

| finding | test or run | result now |
|---|---|---|
| DR-1 window at 1.08 V | wincomp_margin at ss and ff, codes 0 and 63 (`signoff sim`, block bench); conv and nl rows at ss | at ss, 1.08 V, -20 C the window is V_L 0.466 .. 0.495 V, V_H 0.675 .. 0.881 V over codes 0 .. 63 and VS - VR = +-0.311 V in both states; per-device margins were printed on the first wincomp netlist only (NMOS pair 51 mV into triode at code 63 while charging, MTP 31 mV) and not rerun since; conv at ss 134.3 kHz, nl at ss 0.45% FS; codes 0 and 63 oscillate with 49 to 50% duty at ss (189.4 and 105.3 kHz) and ff (286.1 and 157.6 kHz) (`signoff sim signoff/pievfc.toml conv --corner ss,ff --at code=0,63`) |
| DR-2 centring | conv rows at tt, ss and ff; trim bench prints the code | code 32 gives 162.8 / 134.3 / 202.2 kHz (tt / ss / ff); trimmed codes 29 / 11 / 55, each at least 8 codes from an end |
| DR-3 delay over corners | wincomp_delay at tt, ss, ff (`signoff sim`, block bench, schematic); extracted run waits for the layout | 30.2 / 31.5 / 28.4 ns (tt / ss / ff) on the final netlist (`signoff sim signoff/pievfc.toml wincomp_delay --corner tt,ss,ff`); the row is judged in CI once signoff/wincomp.toml exists |
| DR-4 swing flat and large | wincomp_margin at ss and ff (`signoff sim`); drift row at ff | VS - VR = +-0.311 V at ss, +-0.340 V at ff, equal in both states and codes (9% apart, not flat); drift after trim at ff 17 ppm/C |
| DR-5 model agreement | model_agreement row | not run: no model yet (pending) |
| DR-6 bounded trim measurement | trim_rtl cases FOUT stuck low and high, 120 kHz, code change mid-period | not run: no trim controller yet (pending) |
| DR-7 start-up origin and ramps | startup row at 1 us and 100 us ramps, every corner; vref_late (`signoff sim vref_late --corner tt`); start-up branch current in thgen_startup (`signoff sim`, block bench) | startup 11.0 / 18.5 / 8.1 us (1 us ramp) and 3.3 / 5.0 / 4.8 us (100 us ramp) at tt / ss / ff, each with frequency and reference within 0.2% of settled; VREF 30 us after VDD: second edge 4.5 us after VREF, frequency and reference within 0.07% of settled (tt); start-up branches carry about 0 pA after start at tt, ss, ff |
| DR-8 V-to-I headroom | vtoi_dc at ss, 1.08 V, -20 C, 400 mV (`signoff sim`, block bench); nl row at ss; vtoi_dc sweep to 0.6 V | OTA output 0.911 V with 0.169 V of headroom, follower Vds 0.173 V, I_T/VIN 1.345 uS; I_T monotonic to 0.6 V at every corner (block level); nl at ss 0.45% FS; the whole converter stays monotonic to 0.6 V (`signoff sim signoff/pievfc.toml conv --corner tt,ss,ff --at vin=0.5,0.6`: 395.3 / 442.6, 304.7 / 306.6, 483.7 / 568.6 kHz at tt / ss / ff), compressing above about 0.45 V at ss |
| R2-1 discharge near V_L when hot | row discharge_headroom (wincomp_margin, every corner); conv, supply and drift at ff | IDIS 0.198 .. 0.203 V and V_L 0.311 .. 0.341 V at ff over codes 0 .. 63: margin 0.114 V at ff against 0.15 V (0.198 tt, 0.270 ss; open, pending); supply change at ff 0.21% |
| R2-2 OTA output range at both ends | rows vtoi_gate_low and vtoi_headroom_high (vtoi_dc, every corner); loops row | gate 0.18 V (ff, 25 mV) to 0.91 V (ss, 400 mV), inside the OTA's range; the V-to-I loop gain at ff, 25 mV is only 29 dB (nonlinearity at ff 0.51% FS) |
| R2-3 start-up in a wrong state | startup row; tests/test_vfcmeas.py | bench fails unless the periods after start and the reference loop agree within 1%; unit tests cover a wrong reference, a slow start and edges before the supply is up |
| R2-4 trim beyond its range | trim_rtl | not built (pending row trim-logic) |
| R2-5 stored code with CLK still | trim_rtl reset test | not built (pending row trim-logic) |

Runs at the limits outside the rows: with the input stepped from 200 mV to 0 V and back
(`signoff sim signoff/pievfc.toml vin_zero --corner tt,ss,ff`), the output makes no edge while
the input is 0 V and returns to within 0.001% of its earlier frequency at every corner. A code
change while converting has not been run yet.
