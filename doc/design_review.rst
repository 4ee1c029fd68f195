Design review
=============

A second reading of the plan against the specification found the cases below. Each was worked
through by hand from the plan's figures before any circuit existed; the table gives the case, its
severity, the fix or the reason for none, and the test or run that covers it. Cases are numbered
R2-1 to R2-5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R2-1
     - Hot, the steering device that takes 2 I_T from VC leaves saturation near V_L when the
       2 I_T sink needs a cascode's headroom, so VC stalls above V_L or part of 2 I_T is
       misdirected (drift).
     - serious
     - The 2 I_T sink is a single long NMOS, and VR is built on a replica of the steering device,
       so IDIS is about 0.2 V during discharge. The threshold followers (4u/4u) keep V_L at 0.31 to
       0.34 V at ff, 85 C, 0.11 to 0.14 V above IDIS against 0.15 V planned. Partly fixed; open.
     - row discharge_headroom (pending at ff); conv, supply and drift at ff
   * - R2-2
     - No follower size keeps the V-to-I OTA output in range at both ends: ff, 85 C, 25 mV needs a
       gate near 0.05 V, below a folded cascode's two stacked NMOS.
     - serious
     - A narrow, long follower (2u/40u) raises the low-end gate, and the OTA's output branch uses a
       low-biased NMOS cascode and a simple long PMOS, reaching 0.15 to VDD - 0.1 V.
     - rows vtoi_gate_low and vtoi_headroom_high (vtoi_dc, every corner); nl at every corner
   * - R2-3
     - The start-up row passes when the reference settles in a wrong state, and edges made before
       VDD reaches 1.08 V can give a negative time.
     - serious
     - Edges count only after VDD crosses 1.08 V; the run fails unless three periods after start
       agree within 1% with the settled periods of the same run, and the reference loop's
       feedback node ends within 1% of VREF.
     - startup at both ramps; tests/test_vfcmeas.py (wrong-state and early-edge cases)
   * - R2-4
     - A part beyond the trim range ends its search with the fail bit clear.
     - serious
     - The trim controller is not built; its rule is in the pending list (fail bit when the chosen
       count is more than 46 from 3072; bench cases beyond both ends of the range).
     - pending row trim-logic
   * - R2-5
     - The stored code never reaches the DAC when CLK is held still in use.
     - serious
     - The trim controller is not built; its rule is in the pending list (asynchronous reset,
       TRIM follows CODE_IN combinationally until a search starts, reset test with CLK still).
     - pending row trim-logic
