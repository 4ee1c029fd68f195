Design review
=============

Each serious finding of the plan's review (DR-1 to DR-8), of the second reading of the plan
(R2-1 to R2-5), of the review of the first landed design (R3-1 to R3-10) and of the review of the
sign-off's evidence (R4-1 to R4-15) and of the review of the change for the edges of the range
(R5-1 to R5-5) is listed with its failing case, severity, fix or reason for
none, and the test or run that covers it with its result now. Each figure names its netlist.
Sign-off runs of signoff/pievfc.toml and signoff/crossings.toml simulate the extracted window
comparator with the other blocks from their schematics. signoff/schematic.toml simulates every
block from its schematic, the window comparator with its drawn fingers and dummies and estimated
wire loads. Runs named signoff sim were run once outside CI, and rows of the sign-off runs are run
by CI. "The run of 012193b" is the clean-clone `.ci/run` of that commit, and earlier figures in a
row name the circuit of their time. "The run of 3db2084" is the clean-clone `.ci/run` of that
commit (2026-12-25), on the circuit described here: the trim DAC at (70 + code)/102, the trim pins
driven by kit inverters, the wincomp schematic as drawn. The crossings are the corners of
signoff/crossings.toml (X-1 to X-3). "The run of a3b7646" is the clean-clone `.ci/run` of that
commit (2026-12-25), after the changes for the edges of the range (R4-11 to R4-15, R5-1 to R5-5).

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 29 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, result now
   * - DR-1
     - ss, 1.08 V, -20 C: two like input stages can not take a 0.35 to 0.75 V window.
     - serious
     - Complementary input stages (NMOS pair at V_H, PMOS pair at V_L) with the bias switch folded
       through a PMOS mirror. The window now sits at V_L = 0.45 V and V_H = 0.59 to 0.71 V at every
       corner (resistor-defined, see R3-1).
     - wincomp_margin at tt, ss, ff, codes 0 and 63 (row saturation_margin); wincomp device margins at
       ss and ff, 400 mV, from a scratch copy of wincomp_margin with probes on the wincomp devices
       (schematic, outside CI): at V_H the NMOS pair keeps 0.099 to 0.222 V past vdss, its tail MTN
       0.136 V; at V_L the PMOS pair 0.38 to 0.43 V, its tail MTP 0.051 V, the switch tail MSWT 0.074
       V (ss). conv at ss 134.7 kHz, nl at ss 0.48% FS (signoff sim, schematic).
   * - DR-2
     - ff, code 32 near the function row's edge and the trim near its top.
     - serious
     - C_T centres code 32 at 164.5 kHz at tt (4.29 pF with the 0.2 V window).
     - conv at tt, ss, ff: 164.5 / 134.7 / 201.7 kHz (signoff sim, schematic); trimmed codes from the
       trim bench in the sign-off run.
   * - DR-3
     - Bias from rhigh R19: no delay meets 20 to 40 ns at both ss and ff.
     - serious
     - R19, R_TH and the ladder in rppd.
     - wincomp_delay, on the whole converter at 400 mV with each edge printed at codes 0, 32 and 63;
       row delay in signoff/wincomp.toml on the extracted core: 29.5 / 35.6 / 21.0 ns (tt / ss /
       ff), edges 29.8 and 29.2 ns at tt, worst edge 37.4 ns (ss, code 63) (run of 012193b).
   * - DR-4
     - ff, 85 C: a Vgs-defined clamp steers too little of 2 I_T.
     - serious
     - VS switches between taps of an rppd ladder fed from I_REF.
     - wincomp_margin prints VS - VR in both states: +-0.306 V at ss, +-0.352 V at ff (schematic, 400
       mV); drift row at ff in the sign-off run.
   * - DR-5
     - Model can not meet 0.5%.
     - serious
     - Terms measured as used, at each corner.
     - row model_agreement (bench model: block benches at the run's corner, model in Icarus, whole
       converter at 200 mV, code 32); fault model_no_delay must fail it. Since R4-2 no term comes
       from a whole converter, so the agreement at 200 mV is a prediction.
   * - DR-6
     - Trim measurement unbounded.
     - serious
     - rtl/pievfc_trim.sv: 13-bit saturating counter (8191), a 16384-cycle timeout a measurement,
       both counted as too slow; TRIM_DONE always rises; FAIL follows the code on CODE_SO.
     - bench trim_rtl, row logic_bench (plants from the model bench at tt, ss and ff, made by
       tests/cases/make_trim_plants.py): cases fout_stuck_low/high, f120k_at_code32,
       saturating_57k_at_code0, settling and mid-period starts; failures = 0 (signoff sim). The fault
       trim_first_period_counted (the first period after a code change counted) fails it: the three
       settling cases end one code off (run on a patched copy).
   * - DR-7
     - Start-up row had no time origin.
     - serious
     - Time from VDD crossing 1.08 V; level-sensing start-up.
     - startup row at both ramps and all corners in the sign-off run, whose bench also prints the
       reference's start and the start-up branches' currents after it (run of 3db2084: reference up
       2.6 / 4.7 / 3.3 us after VDD crosses 1.08 V on a 1 us ramp, tt / ss / ff; branches under
       0.1 pA at the end); the vref_late bench, which no row names, so CI does not run it (signoff
       sim, outside CI).
   * - DR-8
     - V-to-I headroom at 400 mV, ss.
     - serious
     - Wide follower in weak inversion, long simple PMOS pull-up.
     - row vtoi_headroom_high: 0.193 V at ss, 0.334 at tt, 0.465 at ff (vtoi_dc, extracted core, run
       of 012193b); at ss transistors with fast passives 0.162 V after the follower went to
       2.4u/40u (X-3).
   * - R2-1
     - Hot, the steering device leaves saturation near V_L.
     - serious
     - See R3-1.
     - rows discharge_headroom and saturation_margin.
   * - R2-2
     - V-to-I OTA output range at both ends.
     - serious
     - 2.4u/40u follower (2u/40u until X-3); cascoded output branch. See R3-3.
     - rows vtoi_gate_low (0.170 V at ff; 0.158 V at ff_slow_rc), vtoi_headroom_high, vtoi_loop_gain
       (run of 012193b).
   * - R2-3
     - Start-up row passes in a wrong state.
     - serious
     - Edges counted after VDD reaches 1.08 V; settled-period and reference checks.
     - startup row; tests/test_vfcmeas.py.
   * - R2-4
     - A part beyond the trim range ends with the fail bit clear.
     - serious
     - rtl/pievfc_trim.sv sets FAIL on any timeout or counter saturation during the search, and when
       the chosen code's count is more than 46 from 3072.
     - bench trim_rtl, row logic_bench (Icarus on the model bench's tt, ss and ff plants): cases
       beyond_slow_end, beyond_fast_end, edge_slow/fast_inside/outside (43 and 50 counts from 3072),
       fout_stuck_low/high, fout_stops_in_search; failures = 0 of 31 cases.
   * - R2-5
     - Stored code never reaches the DAC with CLK held.
     - serious
     - TRIM is a multiplexer after a flop with asynchronous reset: it follows CODE_IN combinationally
       until a search ends; the reset's release is synchronised.
     - reset test of trim_rtl, row logic_reset (three controllers: CLK held low, held high, running; every output sampled,
       none X or Z): unknown_outputs = 0; logic_bench case clk_held_reset at each plant.
   * - R3-1
     - ff, 85 C: V_L - IDIS was 0.114 V at 400 mV and 7 mV at 25 mV (IDIS rises 0.1 V as I_T falls
       16:1); MR fed about 20 nA into VC while charging. ff with slow passives, 1.32 V: 0.099 V.
     - serious
     - The DAC's off fingers go to V_L, so R_OFF always carries all the DAC's fingers (138/107
       I_REF then, 133/102 since R4-3) and V_L is 0.45 V (0.46 V since R4-3) at every corner and code; followers removed; VR lowered so IDIS is 0.19 V at 400 mV; sinks 8u/8u.
       Reverse conduction of MR while charging scales as exp(-(V_L - IDIS)/nVt), so the same row
       bounds it.
     - row discharge_headroom at 25 and 400 mV: worst 0.166 V (ff, 25 mV); tt 0.195, ss 0.215
       (schematic). Crossings (signoff/crossings.toml): worst 0.160 V at ff_slow_rc, 25 mV. On the
       extracted core the diode at the ladder's foot lifted VR 19 mV (0.150 V at ff); MR went to
       3.4u/1u: 0.157 / 0.177 / 0.195 V at ff / tt / ss (signoff sim wincomp_margin, extracted
       core; doc/failures.md).
   * - R3-2
     - ss, 1.08 V, code 63: MPOC had 77 mV of V_SD at V_H = 0.88 V; the NMOS pair 46 to 55 mV at its
       decision.
     - serious
     - Window 0.2 V at code 32 (R_TH 4 units), C_T 4.29 pF, V_H at code 63 is 0.71 V; charge mirror
       48u/12u with 32u/4u cascodes; VBP diode 0.5u/14u.
     - row saturation_margin (extracted core, run of 012193b): met at tt (0.062 V) and ss (0.057 V);
       missed at ff, 0.009 V at 25 mV (MND), 0.033 V (MR, 25 mV) and 0.057 V at 400 mV (sinks),
       pending after three attempts (doc/failures.md); crossings (signoff/crossings.toml): -0.041 V
       at ff_low_hot, MPOC at V_H, code 63, 25 mV; 0.047 V at ss_fast_rc (MPOC); listed after three
       attempts on the top of the window (doc/failures.md, X-1).
       Since R4-11 (run of a3b7646): met at tt, ss and ff and at ss_fast_rc and ff_slow_rc; open
       at ff_low_hot only.
   * - R3-3
     - ff, 25 mV: OTA output device out of saturation with the gate at 0.18 V; loop gain 29 dB, VIN -
       FB = -1.1 to -1.5 mV.
     - serious
     - Three output-stage changes tried (doc/failures.md); none beat the cascoded branch at ff. Kept,
       and listed.
     - row vtoi_loop_gain (vtoi_dc, dc loop gain from the error's slope; run of 012193b): 46.1 dB tt,
       52.4 ss, 25.9 ff (28.3 before X-3), pending; crossings (signoff/crossings.toml) 26.1 dB
       (ff_low_hot), 23.7 dB (ff_slow_rc), 51.7 dB (ss_fast_rc).
       Since R4-12 (second stage, run of a3b7646): 84.7 / 87.6 / 56.5 dB and 56.8 / 87.0 / 56.2 dB
       at the crossings, met.
   * - R3-4
     - The delay bench used ideal sources and printed only the mean at code 32.
     - serious
     - wincomp_delay runs the whole converter at 400 mV and prints each edge at codes 0, 32 and 63 and
       the worst code.
     - row delay in signoff/wincomp.toml on the extracted core: 29.5 / 35.5 / 21.0 ns (tt / ss /
       ff; worst edge 37.3 ns, ss, code 63); the first drawn core gave 47.4 / 55.5 / 37.0 ns
       (doc/failures.md). Every row of signoff/pievfc.toml simulates the extracted core.
   * - R3-5
     - loops.sp drove the mirror's VBN from thgen; the mirror's local loop had no stability figure.
     - serious
     - Benches include spice/pievfc.spice (pievfc_core exposes the timing node for benches that hold
       it).
     - row mirror_loop: peaking of the sink gate's response 0 dB at tt, ss, ff, 25 and 400 mV
       (schematic).
   * - R3-6
     - thgen's VBN branch drew 126 nA unused.
     - minor
     - Removed with the IBF sink and the followers.
     - power 12.2 uW at tt (was 13.3; signoff sim, schematic).
   * - R3-7
     - No row saw the gain or the zero; trim.py used the wrong k(code).
     - serious
     - Rows gain_centre and edges_at_zero (replaced by current_at_zero, R4-6); trim.py used the
       DAC's own k(code), (75 + code)/107 then, (70 + code)/102 since R4-3. edges_at_zero was not met
       at ff: there, at 85 C, the lv follower and the sinks conduct at V_GS = 0, so the V-to-I can
       not turn off at VIN = 0. Three attempts (a smaller mirror gate, a constant sink on VC, a
       leakage-tracking bleed) either stopped it only by the step's phase or cost 10 to 15% of the
       frequency at 25 mV, ff (doc/failures.md). Listed in signoff/pending.
     - gain and vin_zero benches in the sign-off run; tests/test_vfcmeas.py. Run of 012193b:
       gain_centre 789.8 kHz/V; edges_at_zero 0 / 0 / 1 at tt / ss / ff (extracted core).
   * - R3-8
     - Two documentation folders and two review tables.
     - minor
     - doc/ only; this table is the one review table.
     - this file.
   * - R3-9
     - CI cost 10,100 core-seconds.
     - serious
     - Shorter settling windows, one measured period per plateau; core-seconds printed by .ci/run.
       A store of finished runs shared between benches was tried and removed (R4-1).
     - see R4-1.
   * - R3-10
     - Drift from three temperatures missed a minimum near 50 C.
     - serious
     - Drift samples -20, 0, 27, 50 and 85 C.
     - drift row in the sign-off run; tests/test_vfcmeas.py (five-point bow).
   * - M-1
     - Matching away from tt, and whether a mismatched part still trims.
     - serious
     - None needed: the spread meets the gain_sigma bar at every corner, and the extreme parts trim
       inside +-1.5%.
     - ``signoff sim signoff/pievfc.toml gain --corner ss|ff|tt --samples 30 --schematic`` (outside
       CI, seeds 1 to 30): sigma/mean 0.0387 at ss (mean 656.1 kHz/V), 0.0372 at ff (983.6 kHz/V),
       0.0374 at tt (795.8 kHz/V); the least trim reach (trim_margin_pct) 2.35% at ss and 2.00% at
       ff, both sample 1. The two tt samples farthest from the mean, trimmed by scripts/trim.py with
       that sample's mismatch header (seed 1: 730.8 kHz/V, code 22, -0.30%; seed 16: 854.9 kHz/V,
       code 38, -0.28%); the gain deck rerun with the same header reproduced each sample's gain to
       every printed digit. Schematic.
   * - L-1
     - A trim code change while converting: the comparator must recover from VC outside the new
       window, with no lost or stuck state.
     - serious
     - None needed: every step settles by the second whole period. An upward step late in the
       discharge makes the first whole period 1.2 to 2.9% long. The DAC's switching kicks VLR by 20
       to 30 mV, and the kick decays over 1 to 2 us.
     - rows code_step_settle (at most 2 periods) and code_step_gap (at most 1.25) at tt, bench
       code_step (32 to 0 at 0.42 of a period, 0 to 32 and 32 to 63 at 0.9, 200 mV): 2 periods,
       gap 0.858, worst first-period error +1.47% (tt). Once outside CI with the steps moved to the
       same phases: ss 2 periods (+1.17%), ff 2 periods (+1.60%); with steps near mid-period every
       corner settles in 1. Schematic.
   * - L-2
     - The limits of use: VIN above the range, and codes 0 and 63 at ss and ff.
     - minor
     - None needed: f stays monotonic to 0.6 V; at ss the V-to-I loop compresses above 0.5 V (its
       follower gate meets the ota's high output limit), outside the 25 to 400 mV range.
     - ``signoff sim signoff/pievfc.toml conv --corner ss|ff --at vin=0.4,0.5,0.6`` (outside CI):
       ss 263.3 / 303.9 / 305.8 kHz, ff 396.7 / 491.1 / 583.8 kHz; ``--at code=0,63``: ss 188.9 kHz
       at code 0 (code 63: the conv window holds only 3 edges at that frequency, so the post stops;
       code_step measured 105.2 kHz there), ff 286.6 / 159.4 kHz; duty 49.0 to 49.4% throughout.
       Schematic.
   * - X-1
     - The crossings of the ranges that the three corners leave out: ff_low_hot (ff, 1.08 V, 85 C,
       fast passives), ss_fast_rc (ss, 1.08 V, -20 C, fast passives) and ff_slow_rc (ff, 1.32 V,
       85 C, slow passives); slow and cold is the ss corner itself.
     - serious
     - The block rows that bear on headroom, loop gain, stability and delay run at these three
       corners in CI (signoff/crossings.toml, the project's own rows). Two miss and are listed in
       signoff/pending. vtoi_loop_gain has the same cause as at ff. saturation_margin has the ff
       sinks' leakage and, at 1.08 V, the charge cascode at the top of the window, whose bias does
       not follow I_T (three attempts each, doc/failures.md). vtoi_headroom_high was short where a
       fast R_T meets slow transistors, and is met since X-3.
     - ``signoff run signoff/crossings.toml`` (CI, extracted wincomp since R4-4; run of 3db2084):
       discharge_headroom worst 0.155 V (ff_slow_rc, 25 mV); saturation_margin -0.049 V (ff_low_hot,
       25 mV, MPOC at V_H, code 63), 0.034 V there at 400 mV, -0.024 V (ff_slow_rc, MND) and 0.039 /
       0.053 V (ss_fast_rc, 25 / 400 mV), missed; the DAC of R4-3 raised V_H at code 63 by about 7 mV
       and took that from MPOC (-0.041 V at ff_low_hot before). Three attempts on the charge cascode
       (VBP raised, mirror doubled, both) each broke MPO or MP3 at 400 mV, figures in
       doc/failures.md (signoff sim, scratch clone). vtoi_gate_low 0.158 V (ff_slow_rc);
       vtoi_headroom_high 0.162 V (ss_fast_rc); vtoi_loop_gain 26.1 / 51.7 / 23.7 dB (ff_low_hot /
       ss_fast_rc / ff_slow_rc), missed at both ff crossings; V-to-I phase margin at least 74.6 deg,
       reference loop at least 71.4 deg; mirror loop peaking 0 dB; decision delay 20.7 to 29.0 ns;
       nonlinearity at the trimmed codes 0.349 and 0.757% FS (R4-5).
       Run of a3b7646 (since R4-11 to R4-13): only saturation_margin at ff_low_hot misses (-0.035 /
       -0.049 V at 25 / 400 mV); vtoi_loop_gain at least 56.2 dB; trimmed codes 53 and 10, their
       nonlinearity 0.502 and 0.667% FS.
   * - X-2
     - The other block benches at the same crossings, once, to see whether a block stops working.
     - serious
     - None needed, except in the two benches that failed, see below. The blocks work at every
       crossing. At ff and 85 C the discharge runs fast at 25 mV, because the 8u/8u sinks conduct
       28 nA each at V_GS = 0. mirror_dc then reads IDIS/I_T = 2.51 with VC held at 0.4 V, and
       wincomp_osc gives a duty of 54 to 56% at 25 mV. The nl row, at the ff corner, holds this.
     - ``signoff sim`` with signoff/crossings.toml's corners and the bench named (outside CI,
       schematic), for ff_low_hot / ss_fast_rc / ff_slow_rc. ota_ac: dc gain at 25 mV 39.9 / 60.8 /
       37.0 dB, unity-gain 303 / 401 / 231 kHz. thgen_dc: dV at code 32 0.2004 / 0.1998 / 0.2010 V,
       k(0) 0.701 and k(63) 1.289 at all three; bias currents 276 / 274 / 234 nA. vtoi_loop: phase
       margin 89.0 and 75.2 / 84.5 and 83.4 / 89.5 and 75.9 deg at 25 and 400 mV. thgen_loop: 72.5 /
       71.4 / 76.1 deg. vtoi_rt: 593 / 593 / 741 kOhm. thgen_startup (three converters in one run,
       since folded into the startup and vref_late benches, R4-1): reference up 2.6 / 4.2 / 3.7 us
       after a 1 us ramp and 11.3 / 10.7 / 11.2 us after a late VREF, with the start-up branch off
       after it (under 0.01 pA). conv at 200 mV, code 32: 203.7 / 203.2 / 135.6 kHz, duty 49.1 to 49.4%.
       wincomp_osc: 396.9 / 395.5 / 264.5 kHz at 400 mV and 30.1 / 26.6 / 21.0 kHz at 25 mV. This
       bench first stopped at every crossing on a measurement that found its own start edge again; it
       now counts edges from each level's start. mirror_dc at ss_fast_rc: ngspice found no DC
       operating point with VC held (node gr of the reference loop), so that bench gives no figure
       there; the transient start-up at that crossing works (thgen_startup above). These figures are of
       the schematic wincomp and the DAC of that time, (75 + code)/107.
   * - X-3
     - ss_fast_rc (ss transistors, fast passives, 1.08 V, -20 C): the follower gate at 400 mV was
       0.131 V below VDD, against the project row's 0.15 V.
     - serious
     - Follower MF from 2u/40u to 2.4u/40u. A wider follower lowers its V_GS more at the top (moderate
       inversion, ss, cold) than at the bottom (weak inversion, ff, hot), so the span of gate voltages
       narrows. 2.4u leaves 8 to 12 mV above both vtoi_headroom_high and vtoi_gate_low. The price is
       2.4 dB of loop gain at 25 mV, ff, a row already open (R3-3).
     - vtoi_dc at six corners for widths 2, 2.3, 2.4, 2.5 and 3 um (signoff sim, outside CI; table
       in doc/failures.md), the loops bench at all six corners (V-to-I phase margin at least 73.3
       deg), then the sign-off runs of 012193b (figures in X-1 and R3-3).
   * - S-1
     - The specification binds the nonlinearity on the schematic and with the extracted core.
       signoff/pievfc.toml judges only the extracted core.
     - serious
     - signoff/schematic.toml (kind models) runs the nl bench with every block from its schematic at
       tt, ss and ff, with the project row nonlinearity_schematic at the specification's 1.5% FS.
     - CI, run of 3db2084: 0.459 / 0.461 / 0.441% FS (tt / ss / ff, schematic with the drawn fingers,
       dummies and estimated loads since R4-4) against 0.473 / 0.476 / 0.433% FS on the extracted core
       (signoff/pievfc.toml).
   * - S-2
     - The model takes its timing terms from the converter running at 50, 200 and 400 mV. Its
       agreement at 200 mV (model_agreement, a few ppm) therefore checks how the model assembles
       them, not whether it predicts.
     - serious
     - Replaced by R4-2: no term comes from a whole converter now. ``python3 scripts/model.py
       against RUN`` still runs the model at every input of the nl staircase at each corner, beside
       the transistors' frequency.
     - on the clean-clone run of 3db2084 (outside CI): worst -0.221% (ff, 350 mV) at the six inputs
       where no timing term was taken, -0.149% at 200 mV (ff); the model's nonlinearity 0.506 /
       0.499 / 0.396% FS against 0.473 / 0.476 / 0.433% FS on the extracted core (tt / ss / ff).
   * - R4-1
     - Finished ngspice runs were kept in build/simcache and handed from one bench to another (trim,
       drift, the model bench and the model fault's run), so a figure could come from another
       bench's netlist, options or corner, and a fault run did not simulate all it judged. Without
       the store the run of 0fbf9de cost 10,639 core-seconds.
     - serious
     - scripts/simcache.py and its tests removed; every bench simulates what it reports. The cost
       came down by making benches cheaper: the model's parameter benches run no free-running
       converter (R4-2) and model_dc is one continued sweep a state (42 s to 9 s at tt); supply is
       one run started at 1.08 V and stepped to 1.2 and 1.32 V (104 s to 83 s at tt); startup ends
       70 us after the ramp; the trim pins' drivers are inverters, not buffers (R4-8).
       thgen_startup, which ran three whole converters for 180 us (834 s at tt) and which no row
       judged, so CI never ran it, is folded into the startup and vref_late benches, which print the
       reference's own start.
     - clean-clone .ci/run of 3db2084: 1510 s, 6,960 core-seconds, against 9,000, with no stored or
       shared result (the run of 112405a, the same but for the code_step bench's step times, 6,476;
       the run of 7679653, with the same figures, 7,569).
       The model bench costs 75 s at tt, the trim bench 262 s and the drift bench 218 s (signoff sim).
   * - R4-2
     - The model took its capacitance, delays and excursion from the whole converter running free at
       400, 200 and 50 mV, through the 200 mV point itself: with rth_unit_open at tt the transistors
       gave 214.589 kHz and the model 214.592 kHz, so model_agreement could not fail on a term the
       model leaves out.
     - serious
     - Every term from a bench of its own block, in place: model_dc (I_CH and I_DN against VIN and VC
       with the node held), model_dac (the window at codes 0, each bit and 63), model_cap (the timing
       node's charge against voltage in each comparator state: VC ramped up and down by a bench
       source, C = (i_down - i_up)/(S_up + S_down), so the dc currents cancel) and model_timing (the
       timing core, the V-to-I replaced by a bench current equal to model_dc's I_T at the mirror
       input, so the mirror's output and sink capacitances load VC and IDIS; decision delays and
       excursion at the slopes of 25, 200 and 400 mV). The model file opens with its equations.
     - row model_agreement, a prediction now: -0.084 / -0.058 / -0.139% at tt / ss / ff (run of
       3db2084, extracted core). The largest part left is the steered sinks' recovery after the
       turn over V_H (about 1 us), which the model has no term for. ``python3 scripts/model.py
       against`` on that run: worst -0.221% (ff, 350 mV) at the inputs where no timing term was
       taken. With rth_unit_open at tt (outside CI, a patched clone of 3db2084): transistors
       214.665 kHz, model 214.348 kHz, -0.148%; the model follows the faulted window (0.1504 V from
       model_dac), and function_typ catches the fault.
   * - R4-3
     - No circuit fault moved a figure of the model: the faults were one circuit slip caught on the
       transistors, a model-code slip, a layout slip and a logic slip. The DAC's own equation,
       (75 + code)/107, gave k(0) = 0.701 and k(63) = 1.290, short of the specification's +-30% at
       both ends.
     - serious
     - The DAC is now (70 + code)/102 (mirror input MPD 102 fingers, fixed MDF 70, bias mirror MPB
       49 fingers so the biases hold within 1%); k(32) = 1, so the window at code 32 is unchanged,
       and V_L rises 5 mV. Rows trim_range_low (k(0) at most 0.70), trim_range_high (k(63) at least
       1.30) and trim_dnl (least step between adjacent codes from the model's bit weights, at least
       0.5 LSB), and the fault dac_finger_on_wrong_bit (one finger of the MSB group switched by
       TRIM4), which fails trim_dnl.
     - run of 3db2084: k(0) 0.6866 / 0.6868 / 0.6866, k(63) 1.3031 / 1.3027 / 1.3031 (tt / ss / ff),
       trim_dnl 0.987 LSB at tt (code 31 to 32); the fault gives -1.012 LSB (signoff sim on a patched
       copy, before the trim pins' drivers) and is caught in the run's faults check, as are rth_unit_open (function_typ),
       model_no_delay (+2.73% at tt) and trim_first_period_counted. Trimmed codes 30 / 11 / 55.
   * - R4-4
     - The crossings and the schematic configuration simulated a wincomp schematic that was not the
       drawn cell: MN0A and MN0B as single 18 um devices where the layout draws 4.5 um fingers, whole
       devices where it draws units, no dummies and no wire loads. At ff_slow_rc, 25 mV,
       discharge_headroom was 0.167 V on it against 0.1527 V on the extracted core.
     - serious
     - signoff/crossings.toml gets wincomp's layout key. xschem/wincomp.sch holds the layout's 89 MOS
       instances with their w and ng (22 dummies tied to their wells) and two rppd dummies, and 22
       estimated loads of 1 fF with lvs_ignore; `make netlist` writes the LVS netlist with the
       variable set, which signoff/wincomp.toml's LVS reads.
     - run of 3db2084: crossings on the extracted core, discharge_headroom worst 0.155 V
       (ff_slow_rc, 25 mV); schematic.toml nonlinearity 0.459 / 0.461 / 0.441% FS; wincomp DRC 0,
       LVS match, and the layout fault ladder_tap_one_unit_off still fails LVS.
   * - R4-5
     - Trimmed nonlinearity at the low-supply crossings was judged nowhere: nl ran at code 32, and a
       fast part trims near the top of the code range, where the charge cascode is short of
       saturation at 1.08 V, 85 C.
     - minor
     - Rows nonlinearity_trimmed_ff (ff_low_hot at code 55) and nonlinearity_trimmed_ss (ss_fast_rc
       at code 11) in signoff/crossings.toml at the specification's 1.5% FS; the codes are the trim
       bench's with the present DAC.
     - run of 3db2084 (extracted core): 0.349% FS (ff_low_hot, code 55), 0.757% FS (ss_fast_rc,
       code 11, where fast passives run the slow part above its trimmed gain).
   * - R4-6
     - edges_at_zero counted edges for 40 us after a 20 us wait, so it saw no run-on below about
       25 kHz, and passed at tt and ss while the converter ran on at about 1.6 kHz.
     - minor
     - Row current_at_zero replaces it: the charging and the net discharging current into the held
       timing node at 0 V over their values at 25 mV (bench zero_dc), at most 1%. vin_zero still
       runs for the restart, outside CI.
     - run of 3db2084: 10.83 / 3.387 / 95.3% at tt / ss / ff, missed at every corner and listed in
       signoff/pending; the circuit repair is later work.
       Since R4-13 (run of a3b7646): 0.658 / 0.035 / 26.1%, open at ff only.
   * - R4-7
     - wide_metal_space printed 2.0 when no wide line had a near neighbour, a default and not a
       measurement.
     - minor
     - scripts/layout_rules.py prints the counts of wide lines and of measured pairs beside it, and
       says that the margin is then the search window, a lower bound; tests for the counts.
     - run of 3db2084: 28 wide Metal1 shapes (each a 0.6 x 0.6 um landing), 0 pairs: no wide line
       runs beside a neighbour for more than 1 um, so M1.e applies nowhere on the core.
   * - R4-8
     - The trim pins had no driver: ideal sources, and 10 ns PWL edges in code_step, while each code
       change kicks VLR by 20 to 30 mV.
     - minor
     - benches/trim_drive.inc: a kit inverter (sg13g2_inv_1) on its own supply for each pin, through
       an estimated route of 15 fF, 130 Ohm, 15 fF; code.inc and code_step feed it, so every deck
       that takes the code and the trim confirmation see real edges.
     - code_step at tt (run of 3db2084): settle 2 periods, gap 0.854, worst first-period error
       +1.47%; conv at tt 162.96 kHz.
   * - R4-9
     - Every deck included the leaf schematics after the cells that signoff supplies, so the
       extracted core won only by the order of two definitions.
     - minor
     - benches/pins.inc includes only spice/pievfc.spice; signoff supplies the leaf cells. In
       signoff/wincomp.toml, whose library is the drawn cell alone, the other blocks come in by
       [spice] include.
     - every configuration of the run of 3db2084; wincomp_delay in signoff/wincomp.toml 29.3 /
       35.3 / 20.8 ns (tt / ss / ff).
   * - R4-10
     - `make sim` failed on a fresh clone: the sim target built the netlists but not the drawn core.
     - serious for a user
     - sim depends on the layout; .ci/run runs `make sim` first on its clean clone.
     - run of 3db2084: make sim gave 162.96 kHz and 11.65 uW at 200 mV, tt, before the sign-off runs.
   * - R4-11
     - The timing current sources leave saturation at the ends of the window: at ff_low_hot (ff,
       1.08 V, 85 C), code 63, 25 mV the charge cascode MPOC is -0.049 V from saturation, because
       VBP is fixed while I_T spans 16:1; at ff, 25 mV the reference sink MND keeps 0.009 V, because
       the 8u/8u sinks conduct 28 to 34 nA at VGS = 0 at 85 C and their gate sits near 20 mV.
     - serious
     - Repaired at tt, ss, ff, ss_fast_rc and ff_slow_rc: VBP's diode takes a copy of the sink
       current (MNV), so the cascode bias falls as I_T grows; a floor current of 8 reference fingers
       into MND's drain and 17 into IDIS keeps the sink gate above the sinks' leakage; V_L raised to
       0.487 V and MR widened to 3.6u/1u for the steering device at 25 mV. Not repaired at
       ff_low_hot: there the top of the window at code 63 leaves too little for MPO and MPOC
       together (R5-1), a 0.15 V window that closed it raised gain_sigma to 0.049, and the row stays
       in signoff/pending (doc/failures.md).
     - wincomp_margin, rows saturation_margin in signoff/pievfc.toml and signoff/crossings.toml;
       run of a3b7646: tt / ss / ff 0.100 / 0.074 / 0.058 V at 25 mV and 0.076 / 0.054 / 0.063 V at
       400 mV; ss_fast_rc 0.063 / 0.063, ff_slow_rc 0.053 / 0.075, ff_low_hot -0.035 / -0.049 V
       (listed); gain_sigma 0.0372
   * - R4-12
     - The V-to-I loop runs out of gain at 25 mV: 25.9 dB at ff, 26.1 at ff_low_hot, 23.7 at
       ff_slow_rc, since the follower gate sits at 0.16 to 0.17 V, where the ota's cascoded NMOS
       output branch can not keep both devices saturated.
     - serious
     - A second stage in vtoi: an NMOS common source (0.75u/16u) from the ota's output to the
       follower gate on a PMOS load on IBV, Miller compensation (2.4 pF with a 780 kOhm rppd
       nulling resistor) in place of the 1.35 pF to VSS; the ota's inputs swap at the instance. The
       ota's output now sits one VGS up (0.27 to 0.40 V), where its cascoded branch is saturated.
     - vtoi_dc and loops at tt, ss, ff and the three crossings; run of a3b7646: loop gain 84.7 / 87.6 / 56.5 dB (tt / ss / ff), 56.8 / 87.0 / 56.2 dB
       (ff_low_hot / ss_fast_rc / ff_slow_rc); phase margin at least 79.8 deg at 25 and 400 mV at every
       corner and crossing; gate rows 0.152 V at worst (ff_slow_rc) and 0.155 V (ss_fast_rc);
       supply row 0.19% at tt (0.008% before), power 13.32 uW
   * - R4-13
     - The converter does not stop at zero input: the follower conducts at the ota's low output
       limit, and at ff, 85 C the sinks conduct at VGS = 0.
     - serious
     - Repaired at tt and ss: the second stage pulls the follower's gate to about 20 mV at VIN = 0,
       and the floor current's one-finger excess (17 fingers against 2 x 8) leaves no net current
       through MR when I_T stops. Not at ff: the follower still conducts 3.7 nA there at VGS near
       0, the charge mirror leaks about 0.4 nA, and the sinks at their higher VDS at zero input
       outrun the excess (doc/failures.md). The row stays in signoff/pending at ff.
     - zero_dc, row current_at_zero; vin_zero (restart); run of a3b7646: 0.658 / 0.035 / 26.1% (tt / ss / ff); vin_zero (signoff sim of a3b7646): no
       edge in the window at tt and ss, one at ff; the restart within 0.0014% at every corner
   * - R4-14
     - The swing ladder's twelve rppd units lay in chain order, LH to VR on one side and VR to V0 on
       the other, so a linear gradient became an asymmetry of the swing about VR.
     - minor
     - layout/wincomp.py places the units A B B A A B B A A B B A between the two dummies (A from LH
       to VR, B from VR to V0), both centroids at slot 6.5, asserted in the script; the order is
       typed (CHAIN).
     - make core-lvs: DRC 0, LVS match; the fault ladder_tap_one_unit_off still fails LVS (rppd L
       1967.7 against 2361.3 um); wincomp_delay in the run of a3b7646: 29.14 / 32.91 / 20.66 ns (tt / ss / ff)
   * - R4-15
     - layout/wincomp.py ordered each channel's tracks by a topological sort, split tracks on a cycle
       and placed the metal-3 spines by a cost: a small router, and a change of one device could
       move every wire.
     - minor
     - Tracks and spines are typed as data beside ROWS (TRACKS, SPINES); the script asserts that
       every terminal's net has a track in its channel, that every typed track has a terminal and
       that each spine joins exactly its net's channels. The typed tables first reproduced the
       search's result: the GDS was identical (XOR empty on every layer).
     - make core-lvs; scripts/layout_rules.py on the GDS: LU.b worst 11.47 um, no wide-metal pair;
       wincomp_delay on the new extraction within 0.02 ns of the old (signoff sim)
   * - R5-1
     - At ff_low_hot, 400 mV, code 63 no VBP keeps both MPO and MPOC 0.05 V from saturation: a VBP
       swept by a bench source gives at most 0.096 V for the two margins together (best 0.049 /
       0.047 V at VBP = 0.542 V).
     - serious
     - A tracking bias alone can not close R4-11 at that crossing. A 0.15 V window did (with an
       rhigh resistor in VBP's diode, least margin 0.052 V everywhere), but cost gain_sigma (0.049
       against 0.04) and was reverted; wider mirror devices raised VSG instead of lowering vdss.
       Listed in signoff/pending.
     - wincomp_margin with VBP from a bench source (scratch copy, outside CI); row saturation_margin
       in signoff/crossings.toml
   * - R5-2
     - Sinks at W/L 1/8, as planned, lose saturation at 400 mV at every corner (MNS1 -0.024 V at
       ff_low_hot, 0.009 V at tt), and the steering device MR already misses at 25 mV (0.031 V at
       ff_slow_rc), which the plan did not list.
     - serious
     - The sinks stay at 8u/8u; the floor current keeps MND's gate up instead. V_L raised from 0.457
       to 0.487 V and MR widened to 3.6u/1u.
     - wincomp_margin at every corner and crossing; row saturation_margin
   * - R5-3
     - At zero input at ff the net discharge current stays at 3.2 nA (6% of its 25 mV value) even
       when the V-to-I gives no current: the floor's planned 1 nA excess is smaller than MND's VDS
       mismatch to the sinks (+7.5%) and MP3's leakage copied twice; and a 48u/12u PMOS alone
       conducts 0.42 nA at VSG = 0 at ff, 85 C (0.94% of I_CH at 25 mV).
     - serious
     - The excess is one whole finger (4.9 nA): enough at tt and ss, not at ff (26%). Listed in
       signoff/pending with R4-13.
     - zero_dc at tt, ss, ff; row current_at_zero
   * - R5-4
     - The plan took the power today as 12.7 uW; the power bench gives 13.25 uW at 400 mV, tt.
     - minor
     - The budget was recomputed from 13.25 uW. The built change first gave 14.01 uW; the VBP
       diode's currents at half density and the otas' cascode bias at half current bring it under.
     - power; run of a3b7646: 13.32 uW
   * - R5-5
     - A follower-leakage replica injected into ID shifts f at 200 mV by -0.95% at 85 C and -0.14%
       at 27 C at ff, about 85 to 90 ppm/C of drift (hand analysis from a lone 3u/40u device: 2.53,
       0.36 and 0.05 nA at 85, 27 and -20 C).
     - minor
     - The replica is not built.
     - none: not built
