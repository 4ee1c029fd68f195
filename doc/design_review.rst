Design review
=============

Each serious finding of the plan's review (DR-1 to DR-8), of the second reading of the plan
(R2-1 to R2-5) and of the review of the first landed design (R3-1 to R3-10) is listed with its
failing case, severity, fix or reason for none, and the test or run that covers it with its
result now. Figures are from the schematic; runs named signoff sim were run once outside CI,
and rows of the sign-off run are run by CI. Runs at the crossings used a scratch copy of the
named bench with the kit's corner libraries set by hand.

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
     - wincomp_delay, rebuilt on the whole converter at 400 mV with each edge printed at codes 0, 32
       and 63; at tt before the window change it gave 22.3 / 33.2 ns (mean 27.7 ns). Not rerun on the
       final schematic; the extracted run waits for an LVS-clean layout (pending wincomp-config).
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
     - model_agreement: not built (pending model).
   * - DR-6
     - Trim measurement unbounded.
     - serious
     - Saturating counter, timeout, fail bit.
     - trim_rtl: not built (pending trim-logic).
   * - DR-7
     - Start-up row had no time origin.
     - serious
     - Time from VDD crossing 1.08 V; level-sensing start-up.
     - startup row at both ramps and all corners in the sign-off run; vref_late and thgen_startup
       benches.
   * - DR-8
     - V-to-I headroom at 400 mV, ss.
     - serious
     - Wide follower in weak inversion, long simple PMOS pull-up.
     - row vtoi_headroom_high: 0.168 V at ss, 0.308 at tt, 0.434 at ff (vtoi_dc, schematic); at ss
       transistors with fast passives 0.131 V (crossing, listed in pending).
   * - R2-1
     - Hot, the steering device leaves saturation near V_L.
     - serious
     - See R3-1.
     - rows discharge_headroom and saturation_margin.
   * - R2-2
     - V-to-I OTA output range at both ends.
     - serious
     - 2u/40u follower; cascoded output branch. See R3-3.
     - rows vtoi_gate_low (0.182 V at ff), vtoi_headroom_high, vtoi_loop_gain.
   * - R2-3
     - Start-up row passes in a wrong state.
     - serious
     - Edges counted after VDD reaches 1.08 V; settled-period and reference checks.
     - startup row; tests/test_vfcmeas.py.
   * - R2-4
     - A part beyond the trim range ends with the fail bit clear.
     - serious
     - Trim controller not built.
     - pending trim-logic.
   * - R2-5
     - Stored code never reaches the DAC with CLK held.
     - serious
     - Trim controller not built.
     - pending trim-logic.
   * - R3-1
     - ff, 85 C: V_L - IDIS was 0.114 V at 400 mV and 7 mV at 25 mV (IDIS rises 0.1 V as I_T falls
       16:1); MR fed about 20 nA into VC while charging. ff with slow passives, 1.32 V: 0.099 V.
     - serious
     - The DAC's off fingers go to V_L, so R_OFF always carries 138/107 I_REF and V_L is 0.45 V at
       every corner and code; followers removed; VR lowered so IDIS is 0.19 V at 400 mV; sinks 8u/8u.
       Reverse conduction of MR while charging scales as exp(-(V_L - IDIS)/nVt), so the same row
       bounds it.
     - row discharge_headroom at 25 and 400 mV: worst 0.166 V (ff, 25 mV); tt 0.195, ss 0.215
       (schematic). Crossings (scratch copy of wincomp_margin, schematic): ff 1.08 V 85 C 0.174 V, ff
       with slow passives 1.08 V 85 C 0.168 V, ss with fast passives 0.217 V.
   * - R3-2
     - ss, 1.08 V, code 63: MPOC had 77 mV of V_SD at V_H = 0.88 V; the NMOS pair 46 to 55 mV at its
       decision.
     - serious
     - Window 0.2 V at code 32 (R_TH 4 units), C_T 4.29 pF, V_H at code 63 is 0.71 V; charge mirror
       48u/12u with 32u/4u cascodes; VBP diode 0.5u/14u.
     - row saturation_margin: met at tt (0.053 V) and ss (0.057 V); missed at ff, 0.008 V at 25 mV
       (MND) and 0.049 V at 400 mV (sinks), pending; crossings: -0.041 V at ff 1.08 V 85 C, 0.047 V at
       ss with fast passives.
   * - R3-3
     - ff, 25 mV: OTA output device out of saturation with the gate at 0.18 V; loop gain 29 dB, VIN -
       FB = -1.1 to -1.5 mV.
     - serious
     - Three output-stage changes tried (doc/failures.md); none beat the cascoded branch at ff. Kept,
       and listed.
     - row vtoi_loop_gain (vtoi_dc, dc loop gain from the error's slope): 47.6 dB tt, 52.1 ss, 28.3
       ff, pending; crossings 28.5 dB (ff 1.08 V 85 C), 26.2 dB (ff, slow passives), 51.4 dB (ss, fast
       passives).
   * - R3-4
     - The delay bench used ideal sources and printed only the mean at code 32.
     - serious
     - wincomp_delay runs the whole converter at 400 mV and prints each edge at codes 0, 32 and 63 and
       the worst code.
     - wincomp_delay; extracted in signoff/wincomp.toml once the layout matches (pending wincomp-
       config).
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
     - Rows gain_centre and edges_at_zero; trim.py uses (75 + code)/107.
     - gain and vin_zero benches in the sign-off run; tests/test_vfcmeas.py.
   * - R3-8
     - Two documentation folders and two review tables.
     - minor
     - doc/ only; this table is the one review table.
     - this file.
   * - R3-9
     - CI cost 10,100 core-seconds.
     - serious
     - Shorter settling windows, one measured period per plateau; core-seconds printed by .ci/run.
     - the .ci/run of the landing (README).
   * - R3-10
     - Drift from three temperatures missed a minimum near 50 C.
     - serious
     - Drift samples -20, 0, 27, 50 and 85 C.
     - drift row in the sign-off run; tests/test_vfcmeas.py (five-point bow).

Not run yet: the gain bench's 30 samples at ss and ff, the trim of the two extreme samples,
a trim code change while converting, and the crossings of the benches other than wincomp_margin,
vtoi_dc and conv (pending rows matching, limit-runs and crossings).
