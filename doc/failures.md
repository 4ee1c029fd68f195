# Design failures

Each entry is a failure met while designing the first cut on the schematic, with its cause and the
fix that was made. Figures come from schematic block benches unless said otherwise.

## ota

**Single long NMOS pull-down.** The V-to-I loop had only about 42 dB, and VIN - FB moved from
-1.8 mV to +2.4 mV over 25 to 400 mV (0.22% FS bow at tt). The NMOS output resistance is only about
80 MOhm. Fixed with an NMOS cascode on the pull-down, biased at about 4 Vt above the sources.

**PMOS cascode at the output.** Its top limit of VDD - 0.2 V collided with the follower gate at
0.91 V (ss, 1.08 V, 400 mV). Fixed with a simple long PMOS mirror on top, which reaches VDD - 0.1 V;
the offset change with supply is held by the cascoded mirror-input side.

## vtoi

**Wide follower.** A follower of W/L = 10 leaked more than I_T at ff, 85 C and 25 mV, so the gate
would have had to go below 0 V. Fixed with a narrow, long follower (2u/40u), which also gave the
smallest spread of the gate voltage over the corners.

## mirror

**LV-cascoded NMOS diode on a fixed bias.** IDIS/IIN went from 2.07 to 2.59 over the I_T range,
because the NMOS output resistance is low and IDIS moves opposite to the diode's drain voltage.
Fixed with a replica of the steering device gated by VR, so the reference drain sits at IDIS, and a
follower level shift that keeps the replica saturated.

**PMOS cascodes at W/L 0.5.** The output device went into triode (47 mV), and ICH fell 0.7% at ss
with VC = 0.8 V. Fixed with cascodes of W/L 2.

**Ringing of the ND-NG loop.** After the devices were enlarged, the local level-shift loop rang; a
capacitor from ND to VSS made it worse. Fixed with 0.5 pF from ND to NG and the follower biased at
I_T/2.

**Replica sized against the wrong steering device.** The replica had been sized for a 4u/1u
steering device, and the steering pair was drawn 2u/1u, so the sink reference sat at twice the
steering pair's current density. Fixed by halving the replica to 1u/1u when the cells were joined.

## steer and wincomp

**Stage currents summed into resistors.** The loop gain was too low: the comparator tripped with
only about 70% of the tail switched, about 30 mV before each threshold, which shrank the window
by about 20% and drifted by about 700 ppm/C. Fixed with a high-impedance decision node driving an
inverter, and a static resistor ladder for the output levels.

**RC at VS.** rppd carries about 54 fF per 100 kOhm unit in the model, so VS fed through 600 kOhm
or more could not switch in 30 ns. Fixed by switching VS between the taps of a static ladder with
an inverter.

**Unequal fold mirrors.** A x4 up mirror against a x2 down mirror moved the window by about 25 mV;
ratios set by width (0.5u against 2u) added 18 mV of offset. Fixed with equal gains from repeated
identical units.

**Uncascoded NMOS fold mirrors.** The output current rose by 20 to 37% from 0.25 to 0.6 V of drain
voltage, giving 9 to 18 mV of trip offset. Fixed with low-voltage cascodes (VBC), leaving at most
3 mV.

**Slow decision node.** The delay was 90 ns, set by the slew of the decision node loaded by
long-L fold devices. Fixed with 0.45u/0.5u units at x4 and a 500 nA tail.

**PMOS bias switch.** Its tail had 2 mV of margin at ss because VR is high. Fixed with an NMOS
switch pair.

**Ladder source.** Geometry and channel-length modulation took 7% off the ladder current, giving
+-0.279 V. Fixed with repeated units plus a small extra unit.

## thgen

**Bias mirror ratio.** 2u/4u NMOS sinks gave +19% at a 0.6 V pin against the diode (DIBL in weak
inversion). Fixed with 1u/20u units in moderate inversion, and the bias diode current re-centred
on the receivers' pin voltage.

**Start-up stuck half on.** A 0.15u/40u pull-up (142 nA) beat the 125 nA sense device and left the
injector partly on. Fixed with a 0.15u/100u pull-up and a full 250 nA sense unit.

**Bit-inverter leakage.** 0.5u/0.5u inverters leaked 7 nA each at ff, 85 C. Fixed with 0.15u/10u
devices (1.9 nA).

**Reference-loop phase margin.** 0.6 pF on G gave 49 to 56 deg with the real ota. Fixed with
1.94 pF (72 to 76 deg).

**DAC matching.** 0.5u/4u fingers gave a DNL sigma of 0.39 LSB at the 31/32 carry, close to
non-monotonic. Fixed with L = 20u (0.125 LSB). The first mismatch bench had put each code on its
own copy of thgen, so it compared different draws; it now steps one copy through the codes.

**Slow threshold settling.** With L = 20u the mirror gate took 12 to 14 us to settle after a 1 us
ramp. Fixed with a start-up pull-down on that gate (5 to 10 us).

## Whole converter

**Operating point at ss.** The whole-converter operating point did not converge at ss (gmin and
source stepping and the transient fallback all failed). Every whole-converter bench now starts
with the supply ramped from 0 V over 1 us, as the macro does in use, and measures after 30 us.

**Time step collapse.** With a print step of 30 to 50 ns, whole-converter transients stopped with
"timestep too small" at comparator decisions and at the start-up's sense node, at ss and at tt.
A smaller cap on the internal step (10 ns) and trtol = 1 let every run finish; removing the
flip-flop load also did, but that load belongs to the benches. Bench input nodes behind 10 kOhm
also carry 1 pF of source capacitance.

**Double edges at the bias handover.** Under mismatch (2 of 30 samples of the gain bench at tt)
FOUT made a 40 ns extra pulse at the V_L decision at 100 mV input, so those samples counted twice
the frequency. The decision node had only just crossed the inverter threshold when VS switched;
the PMOS stage then lost its tail at once while the NMOS stage's tail, two mirrors away, had not yet
built up, and the undriven node drifted back. Fixed with a keeper on the decision node (about
37 nA, from the bias switch's own bias). A 4 nA keeper left one sample glitching. The 37 nA keeper
adds hysteresis that lengthened the decision delay to 39.8 / 42.6 / 36.9 ns (tt / ss / ff), over
the 40 ns delay limit at ss; a third 250 nA unit in the comparator tail brought it back to
30.4 / 31.4 / 28.6 ns, for about 1.1 uW more supply power.

**Gain spread under mismatch.** With the keeper the gain sigma was 5.4% against 4%, with one
sample deciding very slowly at V_L. The trip offsets that do not cancel between the two
thresholds come from the two cross-fold mirrors (the NMOS stage's V_C-side current folded down,
the PMOS stage's V_C-side current folded up) and from the threshold followers; the shared up and
down mirrors move both trip points together. Those two mirrors were made four times the area
(0.9u/1u), the followers 8u/2u and their sources 2u/8u, and the gain sigma fell to 1.6%. Enlarging
every fold mirror instead had given 52 to 57 ns of delay.

**Supply sensitivity when hot.** With 8u/2u threshold followers the supply row failed at ff
(0.80% over 1.08 to 1.32 V against 0.5%). The followers ran deeper in weak inversion, V_L fell
to 0.27 V and the bottom of the discharge came within 55 mV of IDIS, so the steering device near
triode made the discharge depend on VR, which moves a little with the supply through the ladder
source. Fixed with 4u/4u followers (same area, W/L 1), which lift V_L to 0.31 to 0.34 V at ff;
the change is then 0.21% at ff.

**Loop bench operating point.** Once the benches no longer started from an operating point, the
loop-gain bench still needed one, and at tt with 400 mV ngspice found none (the comparator has no
stable state while it oscillates). The bench now holds the timing node at 0.5 V with a bench
source, so the comparator sits in one state while both loops are measured.

**Power read as zero.** After the supply became a ramp, the power bench multiplied the mean supply
current by the supply voltage at time zero and printed 0 uW, which a maximum-only row would have
passed. It now uses the supply's settled value.

**Start-up periods in the full-scale point.** The nl and gain benches dropped only the first two
edges of each input plateau, so the first plateau still held periods from the start-up (up to 3%
long at ff), which biased the 400 mV point and gave 0.55% FS at ff. Edges before 30 us are now
dropped as in conv, and the first plateaus are 10 us longer; nl at ff is 0.51% FS.

## The window did not fit between the discharge floor and the charge ceiling

With V_L taken from PMOS threshold followers, V_L moved from 0.31 V (ff, 85 C) to 0.50 V (ss, -20 C).
At ff the steering device MR had 0.10 V of V_DS at 400 mV, and only 7 mV at 25 mV (wincomp_margin
at 25 mV, schematic), because IDIS = VR - VGS(MR) rises by about 0.1 V as I_T falls 16:1. At ss the
charge cascode MPOC had 77 mV at V_H = 0.88 V. Both ends missed at once because the follower VGS
moved the whole window the wrong way over the corners.

Fix: the DAC steers its off fingers into V_L, so R_OFF (7 units) always carries 138/107 I_REF and
V_L is 0.45 V at every corner and code, a resistor ratio times VREF. The followers are removed. R_TH
is 4 units (0.2 V at code 32) and C_T rises to 4.29 pF so that the top of the window at code 63
(0.71 V) leaves room for the charge mirror at 1.08 V. The sinks are 8u/8u and VR was lowered, so the
sinks sit at IDIS = 0.19 V and MR keeps 0.17 V at 25 mV, ff. Runs: wincomp_margin at tt, ss and ff,
25 and 400 mV (schematic): discharge headroom 0.166 V worst (ff, 25 mV).

A VBP that tracked I_T (a diode fed I_T/4 from the sink gate) was tried for the charge mirror and
dropped: the narrow diode left weak inversion at the top of the range, so MPO lost margin at 25 mV
instead of gaining it.

## Saturation margins still short at ff (three attempts)

The new saturation_margin row (|VDS| - vdss >= 50 mV for every device that sets a timing current)
misses at ff: the reference sink MND has 8 mV at 25 mV and the sinks 49 mV at 400 mV (wincomp_margin,
schematic). MND's V_DS is set by the replica cascode MNDC, whose drain ND is only one follower VGS
above the sink gate; at 25 mV and 85 C that is too little and MNDC goes linear. A longer follower
(0.3u/30u) raised ND at the low end but drives MP3C linear at ss, 400 mV. The row stays in
signoff/pending.

Second attempt: a weaker follower, MNF 0.15u/60u, raises ND by about 56 mV. MND's margin at ff,
25 mV rises to 0.056 V, but ND is then too high for the charge mirror's third leg at 400 mV: MP3 has
-0.063 V at ss and -0.030 V at tt (wincomp_margin at tt, ss and ff, 25 and 400 mV, schematic).
Reverted. The cause of the low ND at ff is the sink devices themselves. An lv NMOS of 8u/8u
conducts 28 nA at V_GS = 0 at ff, 85 C (a DC sweep of the device alone), so at 25 mV (I_T = 35 nA)
the sink gate NG sits near 20 mV. ND, one follower V_GS above it, is then 0.14 V. The follower's
current follows I_T (MNK is a diode on NG), so its V_GS grows by about 100 mV over the range,
and ND can not be both high enough at 25 mV, ff and low enough at 400 mV, ss.

Third attempt: bias the follower with a fixed current in place of the diode MNK. This was an
ideal 50 nA or 100 nA sink at NG, in copies of the wincomp_margin deck, outside the repository.
MND is then saturated at every corner (worst 0.058 V at ss, 400 mV; tt and ss rows are kept).
But ff still misses: the steering device MR has 0.039 V at 25 mV, and the sinks have 0.049 V at
400 mV. No real device can stand in for the ideal sink either, because a current sink at NG would
need about 0.1 V of V_DS where NG is 20 mV. MR and the sinks share the 0.45 V under V_L. IDIS is
VR less MR's V_GS at 2 I_T, and it falls by 93 mV from 25 to 400 mV. The two 50 mV margins
leave room for only 83 mV. Wider sinks would have a lower vdss, but would leak more than 2 I_T at
V_GS = 0 at 25 mV, ff. The row stays in signoff/pending with its figures after these three
attempts. A way out is a sink device of higher threshold (thick-oxide) with the same area. It was
not tried, because its matching would risk the gain_sigma row (0.037 against 0.04).

## V-to-I loop gain at 25 mV, ff (three attempts)

The follower gate sits at 0.18 V at ff, 25 mV, where the ota's cascoded NMOS output branch can not
keep both devices saturated, and the dc loop gain is 28.3 dB (vtoi_dc, schematic), against 47.6 dB
at tt and 52.1 dB at ss. No follower geometry gives a higher gate at that point: 2u/40u already has
the largest VGS of the sizes tried (0.18 V against 0.11 to 0.15 V for shorter or narrower devices).
1. Output cascodes removed: the output reaches 0.15 V, but the VDS mismatch between the two mirror
   halves gave -12.7 mV of offset and 23.2 dB at ff.
2. The same with 24u-long mirror devices: 25.2 dB, -9.5 mV.
3. Self-cascoded output branch (cascode gates on the mirror gates, no cascode bias): 29.2 dB at ff,
   44.7 dB at ss.
The cascoded ota is kept. The row vtoi_loop_gain stays in signoff/pending with 28.3 dB. The loop's
own error at 25 mV is -1.35 mV there, nearly a straight line in VIN (it bows I_T by 0.07% FS), so it
mostly moves gain and offset, which the trim takes out.

## Trim controller's clock tree over the fanout limit (flow, first run)

With CTS_BUF_DISTANCE = 100 on the 118 um core, the clock root buffer drove all 16 leaf buffers,
against the kit Liberty's fanout limit of 8. Fix: CTS_BUF_DISTANCE = 50 (flow/config.mk), which adds
a tree level (depth 3, no fanout violation). trim_flow: setup slack 4.64 ns, hold 0.096 ns, no
routing violation.

## Decision delay on the first drawn core (47 ns at tt, 56 at ss)

The first layout of wincomp gave 47.4 / 55.5 / 37.0 ns (tt / ss / ff) on its extracted netlist
against 20 to 40 ns (the schematic gave 31.0 at tt). Removing the extracted wire capacitance of one
net at a time (copies of the wincomp_delay deck, tt) showed the decision node y as the cause: it
carried only 4 fF, but 0.82 fF of it coupled y to yb, its own inverted copy, which the inverter's
gain multiplies; yb (16 fF) and the folded nodes nd, nu, n1b (12 to 18 fF each) added the rest.
Fix, in two steps. The layout was re-placed so that y runs alone in a short channel between the
MPUK and MNDKC drains with MI1 beside them (y 2.0 fF, y-yb 0.08 fF, yb 5.1 fF, nd 6.5 fF), which
gave 33.4 / 39.7 / 24.3 ns: inside the row, but 0.3 ns from it at ss, where the down edge (45.6 ns,
the PMOS stage at V_L) was the slow one. The PMOS stage's tail MTP then went from 1u/2u to 1.5u/2u
(1.5 times the PMOS stage's current while discharging, about 0.1 uW): 29.5 / 35.5 / 21.0 ns with
the edges balanced at tt (29.8 up, 29.2 down). A shorter MI1 (L = 0.13 um) was also tried; it made
the up edge at ff 20 ns and the mean 20.8 ns, too near the row's lower limit, and was not kept.


## Discharge headroom at ff on the drawn core (0.150 V against 0.15 V)

With the extracted core in every row, discharge_headroom at ff, 25 mV came out 0.149985 V (the
clean-clone sign-off run of 68a39fa), where the schematic had given 0.166 V. Both netlists were run
through the same wincomp_margin deck at ff, 25 mV (copies in a scratch folder, outside CI): V_L was
the same (0.4539 V) and so was the swing VS - VR (0.3465 V), but VS low (the ladder's foot V0) sat at
47.4 mV on the extracted core against 28.3 mV on the schematic, and VR and IDIS with it, 19 mV higher.
V0 is the diode MN0; the layout draws it as eight 4.5 um fingers where the schematic has two 18 um
devices, and in deep weak inversion at ff, 85 C the narrower fingers need about 19 mV more gate
voltage for the same current. Fix: the steering device MR went from 4u/1u to 3.4u/1u, which gives it
about 6 mV more VGS at ff than MS: discharge_headroom 0.157 / 0.177 / 0.195 V at ff / tt / ss
(extracted core, signoff sim wincomp_margin). The price is the sinks' margin at ff, 400 mV, which
fell from 0.066 to 0.057 V (still above 0.05). The replica MNDC in the mirror was kept at 4u, so its
drain XD sits about 6 mV further above IDIS; with the 8 um sinks that moves 2 I_T by well under
0.1%.

## The output does not stop at zero input at ff (edges_at_zero, three attempts)

The clean-clone sign-off run of 8f360e5 (extracted core) counts no rising edge at tt or ss in the
row's window (20 to 60 us after the input steps to 0 V), but one at ff, 31 us after the step. A copy
of the vin_zero deck at ff with the inner nodes saved, run outside the repository, shows why. After
the step, the ota's output GV settles at its low limit of 0.086 V. There the follower MF still
conducts, and FB sits at 6.55 mV (I_T is about 11 nA). The sink gate NG falls to a few mV, but the
timing node still discharges at 12 mV/us and charges at 3.2 mV/us. So at zero input the converter
runs on at roughly 13 kHz, and whether an edge falls inside a 40 us window depends on where in its
period the step came. A DC sweep of lone devices (ff, 85 C) gives the cause. MF (2u/40u, as it
was then) conducts 11.1 nA at VG = 0.086 V, VS = 6.5 mV, and still 1.7 nA at VGS = 0. The 2.4u/40u
follower that replaced it (next note) conducts 13.7 nA at the same bias. One 8u/8u sink unit conducts
28 nA at VGS = 0. At tt, 27 C the same devices conduct 0.11 nA and 1.6 nA at VGS = 0. The kit's
lv NMOS at ff and 85 C does not turn off at VGS = 0, and a single-supply circuit cannot take the
follower's gate below ground.

1. Less charge on the mirror gate. MPI, MPO and MP3 went from 48u/12u to 32u/8u, the same W/L with
   2.25 times less gate area, so that the mirror's own turn-off, a logarithmic discharge of its gate,
   ends sooner. In vin_zero at ff the last edge moved to 16.3 us after the step, before the window,
   and the row passed there. But the converter still ran at zero input as above: the pass came from
   the step's phase. Not kept.
2. A constant 15 nA sink on the timing node. This was an ideal source in spice/pievfc.spice of a
   scratch clone, as a probe only. A constant current on VC shortens one ramp and lengthens the other,
   so it moves the period only by (I_off/I_T)^2. It stops the converter once it exceeds the residual
   charge current. In vin_zero at ff there was no edge from the step to the input's return. But nl
   at ff fell from 30.64 to 26.03 kHz at 25 mV (-15%), and the nonlinearity rose from 0.44 to 0.73%
   FS. Not kept.
3. A leakage-tracking bleed. A gate-grounded lv NMOS of 4u/8u from VC to VSS (scratch clone) leaks
   like the follower and the sinks: about 15 nA at ff, 85 C, about 1 nA at tt and nothing at ss. In
   vin_zero the converter stopped at tt and ss, but not at ff: one edge at 43 us after the step. There
   the bleed was below the residual charge current. It already cost 10.5% of the frequency at 25 mV
   at ff (nl: 27.44 against 30.64 kHz), and the nonlinearity went from 0.44 to 0.58% FS. To beat the residual by half again (about
   21 nA), it would take roughly 30% of the frequency at 25 mV at ff, from the (I_off/I_T)^2 term
   with I_T near 39 nA. Not kept.

Analysis: at ff, the charge current left at zero input is about a third of I_T at 25 mV. So no
current-sensing change tells zero from the bottom of the range without an accuracy cost of the same
order. The next step would be a zero detector with hysteresis that holds the steering in one state
(a new block), or a follower of higher threshold, which the 1.08 V headroom at ss does not allow
(vtoi_headroom_high). The row stays in signoff/pending with its figure: 1 edge at ff, 0 at tt and ss.

## Follower gate range at the crossings (vtoi_headroom_high at ss_fast_rc)

With ss transistors and fast resistors and capacitors at 1.08 V and -20 C, the follower gate at
400 mV sat 0.131 V below VDD, short of the row's 0.15 V. The fast R_T raises I_T at 400 mV to about
750 nA, and the 2u/40u follower needs 0.55 V of V_GS for it. The gate must stay at least 0.15 V above
ground at 25 mV, ff (vtoi_gate_low). There the follower is in weak inversion, and widening it lowers
its V_GS only by nVt ln(W'/W). At the top, in moderate inversion, the drop is larger. So a wider
follower shrinks the span of gate voltages the ota must cover. vtoi_dc at tt, ss and ff and at the
three crossings (signoff sim, scratch clone), for MF widths of 2, 2.3, 2.4, 2.5 and 3 um at 40 um:

| MF width | VDD - gate, 400 mV, ss_fast_rc | gate, 25 mV, ff_slow_rc | loop gain, 25 mV, ff |
|---|---|---|---|
| 2 um | 0.131 V | 0.169 V | 28.3 dB |
| 2.3 um | 0.155 V | 0.161 V | 26.5 dB |
| 2.4 um | 0.162 V | 0.158 V | 25.9 dB |
| 2.5 um | 0.169 V | 0.156 V | 25.3 dB |
| 3 um | 0.196 V | 0.145 V | 22.9 dB |

Fix: MF 2.4u/40u, which leaves 8 to 12 mV above both rows. The price is 2.4 dB of loop gain at
25 mV, ff, a row already listed after three attempts. The loop's error there (VIN - FB, vtoi_dc)
goes from -1.35 to -1.49 mV. The V-to-I loop's phase
margin stays at 73.3 deg or more at all six corners and both ends of the range (loops bench).

## The model's DC deck lost its operating point after the follower change

After MF went to 2.4u/40u, the clean-clone run of 012193b failed one check. The fault
model_no_delay's own run, which simulates the schematic core, found no operating point in
model_dc.sp at ss: "timestep too small" at the first charging hold of the 400 mV input. `make sweep
CORNER=ff` on a fresh clone stopped the same way at 70 C on the extracted core. Both decks
converged once ngspice had more DC iterations than its defaults (itl1 100 and itl2 50, raised to
1000 and 500 in model_dc.sp). At tt, where the deck converged either way, the raised limits moved the
held currents by at most 1.3e-4 of their value, which is within the run's reltol of 1e-4 (copies of
the deck on the run's tt netlist, outside CI). A shunt of 1 TOhm on every node (rshunt) also
converged at ff, 70 C, but it adds a conductance to the circuit. It was not kept.

## Saturation margin at the 1.08 V crossings: the charge cascode at V_H and the sinks (three attempts)

The crossings' saturation_margin misses for more than the ff sink leakage above. Per device, worst of
V_H and V_L at codes 0 and 63 (wincomp_margin; the three crossings on the schematic, ss and ff on the
extracted core; signoff sim in a scratch clone of c0db10d, outside CI, the same figures as that
commit's clean-clone run):

| device | ff_low_hot 25 / 400 mV | ss_fast_rc 25 / 400 mV | ff_slow_rc 25 / 400 mV | ss 25 / 400 mV |
|---|---|---|---|---|
| MPOC (charge cascode, at V_H, code 63) | -0.041 / 0.042 | 0.047 / 0.107 | 0.210 / 0.294 | 0.063 / 0.123 |
| MPO, MP3 (charge mirror) | 0.172 / 0.062 | 0.157 / 0.051 | 0.159 / 0.053 | 0.141 / 0.057 |
| MNS1, MNS2 (sinks, at V_L) | 0.143 / 0.031 | 0.135 / 0.048 | 0.158 / 0.054 | 0.164 / 0.082 |
| MND (reference sink) | 0.009 / 0.075 | 0.159 / 0.087 | -0.024 / 0.095 | 0.188 / 0.119 |

At 1.08 V the top of the window at code 63 (V_H = 0.708 V) leaves 0.372 V for MPO and MPOC in series.
VBP comes from a diode fed a fixed 125 nA, so the split between the two does not follow I_T. At
25 mV, hot, the mirror runs deep in weak inversion and MPO takes about 0.17 V above its vdss, while
MPOC is starved. At 400 mV MPO has only 0.05 to 0.06 V to spare. At the bottom, the sinks at 400 mV
and 1.08 V share the 0.45 V under V_L with MR, as above.

First attempt: raise VBP (diode MVP 0.5u/14u to 2u/14u). MPOC then has at least 0.080 V everywhere,
but MPO, MPI and MP3 fall to -0.046 to -0.063 V at 400 mV at every corner. Reverted.

Second attempt: halve the mirror's vdss at 400 mV by doubling MPI, MPO and MP3 to 96u/12u. MPO at
400 mV gains only 7 to 8 mV (0.077 V at ss_fast_rc, 0.060 at ff_slow_rc, 0.070 at ff_low_hot); the
top needs 0.09 V at ff_low_hot. Reverted.

Third attempt: the wider mirror with VBP raised a little (MVP 0.6u/14u). MPOC at ss_fast_rc
reaches 0.066 V. But MPO and MP3 fall to 0.047 to 0.048 V at 400 mV at ss and ss_fast_rc, and MPOC
at ff_low_hot is still -0.022 V. So the ss corner would miss a row it meets now. Reverted.

No fixed VBP serves both ends of the input range at 1.08 V: MPOC at 25 mV needs 3 mV (ss_fast_rc)
to 91 mV (ff_low_hot) more, and MPO at 400 mV can give 1 to 12 mV. A bias that tracks I_T
was dropped earlier (above). The way out is a lower V_H at code 63, which means a narrower window
and a larger C_T. R_TH at 3 units in place of 4 would gain 65 mV at code 63. MPOC at ff_low_hot
would still be 0.024 V, so that alone would not be enough. It would also make the offsets and
kickback larger against the window. Not tried. The crossings' row stays in signoff/pending with
these figures.

## The zero-input row saw no slow run-on (edges_at_zero, replaced by current_at_zero)

The row edges_at_zero counted output edges from 20 to 60 us after the input steps to 0 V. A run-on
slower than about 25 kHz can put no edge in that window, so tt and ss read 0 while the converter
still ran at zero input (the ota's output rests at its low limit, about 0.15 V at tt, and the
follower conducts there). The fix is a DC bench, benches/blocks/zero_dc.sp: the timing node held at
mid-window in each comparator state, code 32, and the charging current and the net discharging
current at 0 V against 25 mV. Figures (signoff sim zero_dc, extracted wincomp with the other blocks
from their schematics):

| corner | I_CH at 0 V / 25 mV | I_DN at 0 V / 25 mV | row figure | frequency share, estimate |
|---|---|---|---|---|
| tt | 3.19 / 38.3 nA (8.3%) | 4.08 / 37.7 nA (10.8%) | 10.8% | 9.4% |
| ss | 1.02 / 34.1 nA (3.0%) | 1.12 / 33.2 nA (3.4%) | 3.4% | 3.2% |
| ff | 12.6 / 44.7 nA (28.1%) | 51.3 / 53.8 nA (95.4%) | 95.4% | 41.4% |

The estimate is (1/I_CH + 1/I_DN) at 25 mV over the same at 0 V, the ramps' times with the decision
delays left out. The converter runs on at every corner; the circuit is not yet repaired.

## The crossings and the schematic runs judged a window comparator that was not the drawn one

Once wincomp was drawn, signoff/crossings.toml and signoff/schematic.toml still simulated
xschem/wincomp.sch, and that schematic no longer described the cell. It had the V0 diode as two 18 um
devices (MN0A, MN0B), where layout/wincomp.py draws each as two ng=2 instances of 4.5 um fingers.
The other devices of two units (MS1, MS2, MP1D, MP1M, M1A, M1B, M2C, M2D, MPB, MPBM, MNC, MNCC,
MNCM, MNCMC) were one device of their whole width. The x4 devices (MPUK, MNDK, MNDKC) were single
fingers where the layout pairs them in ng=2 instances. The 22 MOS dummies and the ladder's two rppd
dummies were missing. Its estimated wire loads had been taken out (4314d65), on the ground that
the extraction carries the real ones, but the crossings and schematic runs do not simulate the
extraction. At ff_slow_rc, 25 mV, discharge_headroom was 0.167 V on that schematic and 0.1527 V on
the extracted core, so 17 mV above the 0.15 V bar in place of 2.7 mV. The cause is the one in "Discharge
headroom at ff on the drawn core" above: hot, in deep weak inversion, the 4.5 um fingers need more
gate voltage than an 18 um device for the same current.

Fix: xschem/wincomp.sch has the layout's devices instance by instance: 89 MOS instances, each with
its PCell's w and ng, 22 of them dummies tied to their row's well (TP for the PMOS pair's), and two
rppd dummies on VSS. It has 22 estimated wire loads of 1 fF (cparasitic), each with
lvs_ignore=open. LVS refuses them as ideal elements ("the schematic holds ideal elements"), so
`make netlist` netlists the cell twice: build/xschem/wincomp.spice with the loads for simulation,
and build/xschem/lvs/wincomp.spice with xschem's lvs_ignore variable set, which
signoff/wincomp.toml's LVS reads. crossings.toml now simulates the extracted core. At ff_slow_rc,
25 mV, discharge_headroom is 0.152706 V both on the new schematic and on the extracted core
(signoff sim wincomp_margin, 292efae). LVS matches and DRC is clean (signoff run
signoff/wincomp.toml --only drc,lvs). The fault ladder_tap_one_unit_off still fails LVS on a
patched copy.

## The model's block benches, once the converter no longer runs free among them

The timing terms now come from benches/blocks/model_timing.sp (mirror, steering pair, comparator and the
reference loop on a bench current at the mirror input) and the capacitance from model_cap.sp. Three
failures while they were made (signoff sim signoff/pievfc.toml model, extracted core):

1. The timing deck first started VC 20 mV over V_H, in the discharging state. At ss its operating point
   failed gmin and source stepping at all three inputs; ngspice's transient operating point then left VC
   at 0.30 V in the charging state, and at 25 mV the run ended after one charge ramp ("1 charge ramps").
   The same deck held 20 mV under V_L, in the charging state, converges by gmin stepping at ss. Fix: VC
   starts under V_L, the core turns at V_H, V_L and V_H, and ramp_cycle takes the last whole cycle of
   either kind (here the one that starts with a discharge ramp), so both turns still follow the other one.
2. model_dc became one sweep of an index per state, with the input and the hold from behavioural sources
   (a two-dimensional sweep that set the hold back for each input took 42 s at tt, the index sweep 9 s).
   ngspice's source stepping does not scale a behavioural source, so at ss the first discharging point
   (400 mV, 90% of the window, V_H pulled) found no operating point, and the transient operating point ran
   for 7 minutes before it was stopped. Fix: the input is scaled by an independent unit source; the hold
   already followed the independent V_L and window sources. The currents at tt agree with the former deck's
   within 8e-6 of their value.
3. The capacitance bench's discharging passes at first started 0.7 us after the turn over V_H. Their local
   C fell from 4.364 pF at 10% of the window to 4.353 pF at 90% (tt): the steered sinks were still
   recovering from the turn. Fix: a wait of 5 us at the top before those passes; C_DN is then flat within
   0.04% over the window (4.3644 to 4.3659 pF) and its mean 4.3653 pF.

The recovery itself stays in the converter, and the model has no term for it: the free ramp's own C
(model_dc's current over the timing bench's slope at the window's mid) is 0.11 to 0.16% above the bench's
static C while charging and 0.26 to 0.55% below it while discharging, over tt, ss and ff at 200 mV. That is
most of the model's error at 200 mV (-0.08 / -0.06 / -0.14% at tt / ss / ff, the model slow).

## The code-step bench's step times after the DAC change

The clean-clone run of 112405a stopped on code_step at tt: "4 whole periods after the step 0 to 32
at 54.5 us, need 5". The step times were placed for the DAC at (75 + code)/107. With (70 + code)/102
the period at code 0 is 4.28 us (was 4.35), so a rising edge fell 1 ns before the 0-to-32 step, the
step landed at the start of a period, and the code-32 stretch held only four whole periods before the
next step. Fix: the steps moved to 54.07 us (0.9 of a code-0 period) and 90.71 us (0.87 of a
code-32 period), from the edges of that run. signoff sim code_step at tt: settle 2 periods, gap
0.8538, worst first-period error +1.465% (extracted wincomp, other blocks schematic).

## The swing ladder unmatched, and the core's routing searched (layout review)

The twelve rppd units of the swing ladder lay in chain order, the six LH-VR units on one side of VR and
the six VR-V0 units on the other, so a linear gradient across the 102 um array became an asymmetry of
the swing about VR. And layout/wincomp.py ordered each channel's tracks by a topological sort, split
tracks on a cycle and placed the metal-3 spines by a cost: a small router, which the layout rules
exclude, and one that could move every wire for a change of one device. Fix: the units lie
A B B A A B B A A B B A between the two dummies (A LH-VR, B VR-V0; CHAIN), both centroids at slot 6.5;
each channel's tracks and each spine are typed (TRACKS, SPINES beside ROWS), first as what the search
had decided (the GDS came out identical, XOR empty), and the script asserts that every terminal's net
has a track in its channel. Area 145.18 x 70.02 um before and after; make core-lvs clean; the delay
29.285 / 35.345 / 20.82 ns at tt / ss / ff before and after. Three failures on the way:

1. The first check that no rising stub crosses a falling one paired terminals of different channels
   ("stubs of PBP and NCM cross in channel 1"). Fix: it pairs terminals of one channel only.
2. With tracks typed by net, a slip in RESISTORS that renames ladder nodes stops the build at the
   missing track and never reaches LVS: ladder_tap_one_unit_off renames R5B to VR and VR to R6B. Fix: the
   chain puts the units on both sides of VR's tap in adjacent slots (8, 9, 10), so the nodes that the
   slip renames are facing pads joined on metal1 and need no track; the patched copy builds, and LVS
   fails on it (rppd L 1967.7 against 2361.3 um from LH to VR).
3. The fault patch no longer applied once the import and CHAIN moved its context. Fix: context renewed,
   the slip unchanged.

## The timing current sources at 1.08 V: a cascode bias that follows I_T (attempts before the change)

The plan for the edges of the range (R4-11) made VBP in the mirror from a diode fed a copy of I_T, so
that the split of VDD - V_H between MPO and MPOC follows the current. Each attempt below is a copy of
the mirror's netlist in a scratch worktree, run by `signoff sim ... wincomp_margin` at 25 and 400 mV
(schematic, extracted wincomp), the figure the least |VDS| - vdss at code 63, V_H, of the device named.
None was kept; the row stays in signoff/pending.

1. A diode MVP (0.5u/14u) fed a quarter copy of the sink current (a 2u/8u unit on NG), mirror and
   cascodes widened (MPOC 64u/4u). MPO went into triode at every corner at 25 mV (-0.079 V at
   ff_low_hot, -0.092 at tt, -0.44 at ss, where the mirror input collapsed to 24 mV). The narrow
   0.5 um diode has a much lower |Vt| than the 64 um cascode, so it sits far less inverted than its
   current density says, and VBP stayed within 0.3 V of VDD.
2. The diode fed the whole copy (8u/8u unit), at 2u/40u and 1u/60u. The dense diode runs in strong
   inversion at 400 mV, its VSG grows faster than the cascode's, and MPOC fell to -0.133 V
   (2u/40u, ff_low_hot, 400 mV) and -0.209 V (1u/60u).
3. A two-device replica (MVA in triode under the diode MVB, both on VBP; MVB a quarter of MPOC at a
   quarter current), MVA at 1u/30u, 2u/30u, 4u/120u and 2u/60u. In weak inversion MPO's VSD should
   be n UT ln(S_B/S_A), about 0.19 V at 85 C for these ratios; it came out 0.02 to 0.07 V (MPO
   -0.056 to -0.095 V at ff_low_hot, 25 mV), again from the |Vt| shift between unequal geometries.
4. The existing diode and a smaller fixed current (thgen's MVPS 0.3u/60u and 0.5u/40u) plus a copy
   of the sink current (1u/8u, 1.5u/8u, 2u/8u units on NG), mirror 48u/12u or 72u/12u, cascodes
   32u/4u or 64u/4u. The best split, 72u/12u and 64u/4u with a 2u/8u copy and MVPS 0.5u/40u, met the
   top at ff_low_hot (MPO 0.066 / 0.073 V, MPOC 0.058 / 0.033 V at 25 / 400 mV) but left MPO at
   0.009 V at ss, 400 mV and 0.025 V at ss_fast_rc, where the fixed design has 0.057 V. The VBP that
   the hot, fast crossing needs and the one the cold, slow corner needs differ by about 60 mV more
   than the diode's own change over process and temperature. A wider diode (2u/4u) put MPO into
   triode at every corner.

The plan's review also showed (a VBP swept by a bench source at ff_low_hot, 400 mV, code 63) that no
VBP gives both MPO and MPOC 0.05 V there with the present 48u/12u and 32u/4u: the sum of the two
margins is at most 0.096 V. Widening to 72u/12u and 64u/4u raised it to 0.105 V (attempt 4), so a
tracking bias would have to hold the split within 2 to 3 mV at that crossing.

## The sinks at a higher current density, and a floor current in the NMOS side (plan review)

The plan also moved the sinks MND, MNS1 and MNS2 from 8u/8u to 2u/16u, so that the sink gate sits
above the lv NMOS's leakage at VGS = 0 at ff, 85 C (34 nA for 8u/8u, a lone device). The review ran
it (wincomp_margin with the plan's mirror, scratch copy): MND at 25 mV rose from -0.024 to 0.18 V at
ff_slow_rc, but the sinks lost saturation at 400 mV at every corner (-0.024 V at ff_low_hot, 0.009 V
at tt), since IDIS is VR less MR's VGS and the denser sinks need 0.22 V of vdss against 0.145 V. At
2u/8u and 4u/12u they still missed at ff_low_hot (0.009 and 0.020 V). Not kept.

A floor current I_X (four PD fingers, about 20 nA) injected into MND's drain and eight into IDIS, with
the 8u/8u sinks: MND at 25 mV rose from 0.009 to 0.069 V at ff and from -0.024 to 0.039 V at
ff_slow_rc, but MNDC stays in triode there (ND 0.20 V) and MR is unchanged (0.030 V at ff_slow_rc,
25 mV). At zero input the floor keeps NG at 0.084 V at ff, so the sinks no longer leak, but in the
review's run with the V-to-I giving no current at all the net discharge at 0 V was still 3.2 nA at ff
(6% of its 25 mV value): MND runs at VDS 0.23 V and the sinks at 0.40 V there (+7.5%), and MP3's own
leakage (0.73 nA) is copied twice into the sinks. A lone 48u/12u lv PMOS conducts 0.42 nA at VSG = 0
at ff, 85 C, which alone is 0.94% of I_CH at 25 mV. Not kept in this form.

## A constant current drawn from FB (probe)

An ideal sink of 50 to 400 nA at FB, cancelled by an ideal source into ID, lifts the follower's gate
at 25 mV (vtoi_dc, signoff sim, scratch copy): 150 nA with MF at 3u/40u gives 48.0 dB at ff_slow_rc
(from 23.7) and keeps 0.170 V of top headroom at ss_fast_rc. But a MOS sink at FB sees VDS = VIN,
25 mV at the bottom of the range, where it is in triode, so its current follows VIN and a fixed
source can not cancel it. Not built.
## V-to-I second stage: its level, its compensation and the follower width (four attempts)

The ota now drives an NMOS common-source stage in vtoi (MCS, PMOS load MPL on IBV), whose drain is
the follower gate; Miller CC with a series rppd RZ from G to the ota's output A. Figures from
signoff sim vtoi_dc and loops (schematic, wincomp extracted):
1. MCS 1u/4u at 120 nA: A sat at 0.15 to 0.17 V at ff, where the ota's cascoded branch is no better
   off than before; VIN - FB became +1.7 mV and the gate at 25 mV, ff_slow_rc fell to 0.147 V
   (vtoi_gate_low). Fixed with a long narrow MCS, which puts A one VGS up (0.29 V at ff, 85 C).
2. 120 nA, CC 1.35 pF, RZ 312 kOhm: phase margin -19 deg at ff, 400 mV (UGF 305 kHz) and 50 deg at
   25 mV. The pole at G (gm of MCS against the follower's gate capacitance) sat near the crossing,
   and a larger CC alone made 400 mV no better (-10 deg with 3.75 pF). Fixed with 180 nA in the
   stage (MPL 3u/8u), CC 2.4 pF and RZ 780 kOhm, whose left-half-plane zero lies near the crossing:
   80 deg or more at every corner and both ends (loops); gain margin 12.8 to 22.6 dB where it was
   read, on copies of the loops deck at ff and ff_low_hot 400 mV and ff and ss 25 mV.
3. MF 2.1u/40u, to lift the gate at 25 mV: VDD - gate at 400 mV, ss_fast_rc fell to 0.139 V
   (vtoi_headroom_high), as the follower is near strong inversion there. Fixed with 2.3u: 0.152 V
   and 0.155 V against the two 0.15 V bars. The ota's offset now puts FB 0.9 mV under VIN at ff
   (it was 1.5 mV over it), which is what takes the spare from the low row.
4. Zero input: the loop takes the gate to 18 to 24 mV, but at ff, 85 C the follower still carries
   3.2 nA there (subthreshold, VGS about 20 mV), and the charge current at 0 V is 9.8% of its value
   at 25 mV (zero_dc ich_zero_pct; 0.78% at tt, 0.05% at ss). Not fixed: the gate at 0 V would
   still leave about 5%, and the replica injection was dropped at review.

## The edges of the range as built: a VBP that follows I_T, a floor current, V_L raised

After the review (doc/design_review.rst, R5-1 to R5-5) the stack at 1.08 V was shown to be short by a
few tens of mV at both ends of the window at code 63. Each step below is a scratch copy of the
circuit, run by `signoff sim` (wincomp_margin at 25 and 400 mV at tt, ss, ff and the three
crossings, extracted wincomp); figures are the least |VDS| - vdss of the devices named.

1. The window narrowed to 0.15 V at code 32 (R_TH 3 units, C_T from 4.29 to 5.7 pF so that
   C_T dV is unchanged), with the fixed VBP. V_H at code 63 fell 65 mV: MPOC at ff_low_hot rose from
   -0.049 to 0.013 V at 25 mV, and to 0.098 V at 400 mV. The decision delay grew with the slower
   ramp, from 29.3 / 35.3 / 20.8 to 30.9 / 37.4 / 20.4 ns (tt / ss / ff, wincomp_delay). Kept at
   first, then reverted (step 8).
2. VBP from thgen's diode fed a fixed current (MVPS 0.5u/40u, about 60 nA) and a copy of the sink
   current (MNV on NG, 1 to 2 um wide against MND's 8 um). With the 1.5u copy the top met at every
   corner but ss, 400 mV (MPO 0.042 V); with the 2u copy ss met (0.061 V) but MPOC at ff_low_hot,
   400 mV fell to 0.045 V. The 1.75u copy, later halved with the diode (MNV 0.875u/8u against MVP
   0.5u/28u and MVPS 0.5u/80u), is kept. Wider cascodes (64u/4u) moved 60 mV from MPO to MPOC at
   ss and were not kept.
3. The floor current I_X into MND's drain, 8 PD fingers (39 nA), and twice that into IDIS: MND at
   25 mV rose to 0.08 to 0.11 V at the fast corners (0.009 V and -0.024 V before). With 6 fingers
   MND at ff_slow_rc was 0.044 V; not kept.
4. The steering device MR at 25 mV (0.031 V at ff_slow_rc) and the sinks at 400 mV (0.049 V at
   ff_low_hot) share the room under V_L. V_L was raised to 0.487 V (R_OFF 7 units and a 190 um
   unit, from 0.457 V) and MR widened to 3.6u/1u: MR 0.053 V at ff_slow_rc, sinks 0.052 V at
   ff_low_hot. Kept.
5. The mirror at 72u/12u (from 48u/12u) gave MPO 4 mV more at ss, but the wide device needed more
   VSG, not less (0.544 against 0.522 V at 750 nA, ss_fast_rc): the mirror input fell 22 mV, the
   follower's VDS at 400 mV to 0.136 V, and vtoi_headroom_high at ss_fast_rc to 0.143 V. Reverted.
6. Power rose to 14.01 uW at 400 mV, tt (limit 14 uW): the copy, the floor and the follower bias
   of the sink loop. The follower at a quarter of I_T (MNK 2u/8u) saved 0.16 uW but left MND at
   ff_slow_rc 0.028 V; not kept. Kept: the VBP diode and its currents at half density, and the
   ota's cascode bias branch at half the tail current (MPN 2u/8u, MNN 0.5u/1u, in both otas).
7. With the 0.15 V window, an rhigh resistor between VDD and the VBP diode's source (1400 um,
   2.06 MOhm, diode 1u/10u) closed the crossings: rhigh falls about 24% from -20 to 85 C and is
   lower with fast passives, so VBP rises where the cascode's VSG is least. The least margin was
   0.052 V at every corner and crossing. Reverted with the window (step 8): with the 0.2 V window
   it left MPOC at ss, 400 mV at 0.042 V, and ff_low_hot at -0.006 V.
8. The clean-clone run of c36cb10 (0.15 V window) failed gain_sigma: 0.0443 against 0.04, from
   0.0269 in the run of 3db2084. Thirty-sample gain runs at tt (signoff sim, scratch copies) gave
   0.030 with the V-to-I change alone, 0.049 with all changes, and 0.033 with all changes but the
   window back at 0.2 V; without the floor current it stayed 0.045, with the old fixed VBP 0.051.
   The comparator's offsets and the edge terms count against a smaller window. The window is
   0.2 V again (R_TH 4 units, C_T 4.29 pF), and the rhigh resistor is removed. gain_sigma 0.037,
   power 13.32 uW, nonlinearity at tt 0.496% FS. The top at ff_low_hot is back to -0.049 V at
   400 mV, where no VBP can give both devices 0.05 V (R5-1): the crossing stays in signoff/pending.

Zero input with the new design (zero_dc, code 32, node held mid-window):

1. The V-to-I's second stage pulls the follower gate to about 20 mV at VIN = 0: the charging
   current at 0 V fell to 0.66% of its 25 mV value at tt and 0.04% at ss, but stays 9.1% at ff,
   where the follower (2.3u/40u) conducts 3.2 nA at VGS near 0 and 85 C.
2. The floor current keeps the sink gate up at zero input, but with exactly 2 I_X given back to
   IDIS the net discharge current at 0 V was 6.6% at tt and 33% at ff: with no current through MR
   IDIS rises to about 0.4 V, and the sinks then carry more than MND at XD.
3. One more finger into IDIS (17 against 16): the net discharge at 0 V is 0.08% at tt and -0.04%
   at ss, but still 26% at ff (11 nA), where the sinks' excess at the higher VDS is larger than one
   finger (4.9 nA). The extra finger takes 4.9 nA from I_DN at every input, a fixed offset which
   the least-squares line absorbs; with the V-to-I's offset it sets the error after trim at 25 mV
   (-5.8% at tt in the run of a3b7646). The row stays in signoff/pending at ff.
