# Review table

Each serious finding of the plan's design review (DR-1 to DR-8) and of the second reading
(R2-1 to R2-5, in doc/design_review.rst) is listed with the test or run that covers it and its
result now. All figures are from the schematic (no layout exists yet). Runs named `signoff sim`
were run outside CI with `signoff sim signoff/pievfc.toml BENCH --corner ...`; rows of the sign-off
run are run by CI.

| finding | test or run | result now |
|---|---|---|
| DR-1 window at 1.08 V | wincomp_margin at ss and ff, codes 0 and 63 (`signoff sim`, block bench); conv and nl rows at ss | complementary stages work at ss; at ss, code 63 the NMOS pair is 51 mV into triode while charging (V_H = 0.86 V) and MTP keeps 31 mV; conv at ss DR1_CONV |
| DR-2 centring | conv rows at tt, ss and ff; trim bench prints the code | DR2_CONV; trim code at tt DR2_TRIM |
| DR-3 delay over corners | wincomp_delay at tt, ss, ff (`signoff sim`, block bench, schematic); extracted run waits for the layout | 29.5 / 35.7 / 23.6 ns (tt / ss / ff) before the ladder units were made equal to R19's; not rerun since |
| DR-4 swing flat and large | wincomp_margin at ss and ff (`signoff sim`); drift row at ff | VS - VR = +-0.308 V at ss, +-0.336 V at ff, equal in both states and codes; drift at ff DR4_DRIFT |
| DR-5 model agreement | model_agreement row | not run: no model yet (pending) |
| DR-6 bounded trim measurement | trim_rtl cases FOUT stuck low and high, 120 kHz, code change mid-period | not run: no trim controller yet (pending) |
| DR-7 start-up origin and ramps | startup row at 1 us and 100 us ramps, every corner; vref_late (`signoff sim vref_late --corner tt`); start-up branch current in thgen_startup (`signoff sim`, block bench) | DR7_STARTUP; VREF 30 us after VDD: second edge 4.5 us after VREF, frequency and reference within 0.07% of settled (tt); start-up branches carry about 0 pA after start at tt, ss, ff |
| DR-8 V-to-I headroom | vtoi_dc at ss, 1.08 V, -20 C, 400 mV (`signoff sim`, block bench); nl row at ss; vtoi_dc sweep to 0.6 V | OTA output 0.911 V with 0.169 V of headroom, follower Vds 0.173 V, I_T/VIN 1.345 uS; I_T monotonic to 0.6 V at every corner (block level); nl at ss DR8_NL; whole converter to 0.6 V not run yet |
| R2-1 discharge near V_L when hot | conv and drift at ff; wincomp_margin at ff | IDIS about 0.19 V, V_L about 0.29 V at ff: margin 0.09 V against 0.15 V planned (open, pending) |
| R2-2 OTA output range at both ends | vtoi_dc at tt, ss, ff | gate 0.18 V (ff, 25 mV) to 0.91 V (ss, 400 mV), inside the OTA's range; loop gain at ff, 25 mV only 29 dB |
| R2-3 start-up in a wrong state | startup row; tests/test_vfcmeas.py | bench fails unless the periods after start and the reference loop agree within 1%; unit tests cover a wrong reference, a slow start and edges before the supply is up |
| R2-4 trim beyond its range | trim_rtl | not built (pending row trim-logic) |
| R2-5 stored code with CLK still | trim_rtl reset test | not built (pending row trim-logic) |
