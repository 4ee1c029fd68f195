# pievfc

pievfc is a microwatt voltage-to-frequency converter hard macro for IHP SG13G2 (sg13_lv devices).
It turns an input of 25 to 400 mV into a square wave of 833 kHz/V (20.8 to 333 kHz) from a
1.08 to 1.32 V supply over -20 to 85 C, and is trimmed in production by a 6-bit code.

The converter is a current-controlled multivibrator built on the window-comparator technique of
'High Precision Voltage-to-Frequency Converter' (Cai and Filanovsky). An OTA and a source follower
force VIN across R_T, so I_T = VIN/R_T. The timing capacitor charges at I_T and discharges at a net
I_T through a steered 2 I_T. A window comparator with two complementary input stages switches its
bias between the stages with the same limited-swing signal (VS around VR) that steers 2 I_T, so the
capacitor swings exactly between V_L and V_H. The window is a reference current (VREF/R19) in R_TH,
scaled by the trim DAC, so

    f = VIN R19 / (2 R_T C_T VREF R_TH k(code)),   k(code) = (70 + code)/102

less a term 4 t_d f from the comparator's decision delay t_d (29.3 ns at tt, 20.8 to 35.3 ns over
the corners, extracted core, run of 3db2084).

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the reference manual: pins, operating conditions, the trim
procedure and its timing, and the electrical characteristics with their curves.

## Block diagram

    VIN --> [ota] --GV--> [vtoi: follower, R_T] --ID (I_T)--> [mirror] --ICH (I_T)--------+
             ^ INN <---------- FBV -------'                      | IDIS (2 I_T)           |
                                                                 v                        v
    VREF -> [ota] --GR--> [thgen: follower, R19, DAC, R_TH] -> [steer: pair, C_T] <--- VC
             ^ INN <------ FBR ---'  | VHR VLR   bias             ^ VS   ^ VR             |
                                     v                            |      |                |
                    [wincomp: input stages at V_H and V_L, bias switch,                  |
                     limited-swing output, decision node] <----------- VC ---------------+
                                     | FO
                                     v
                              sg13g2_buf_2 --> FOUT            TRIM[5:0] --> thgen DAC

    pievfc_trim (rtl/pievfc_trim.sv): CLK, RST_N, TRIM_START, FOUT, CODE_IN[5:0], CODE_RD
                                      --> TRIM[5:0], TRIM_DONE, CODE_SO

## Results

Figures of the clean-clone `.ci/run` of commit 3db2084 (2026-12-25, 8 cores); the datasheet gives
them per corner with the conditions. The netlist column says what was simulated: **extracted** is
the whole converter with the drawn window comparator taken from its extracted netlist and every
other block from its schematic; **schematic** has every block from its schematic; **model** is the
real-number model in Icarus, with parameters from block benches on the extracted netlist; **RTL**,
**flow** and **layout** are the trim controller's bench, its routed block and the drawn core's GDS.
Corners: tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow passives), ff (1.32 V, 85 C, fast passives).
Open rows are in signoff/pending with their reasons.

| row | limit | tt | ss | ff | netlist | status |
|---|---|---|---|---|---|---|
| function_typ: f at 200 mV, code 32 | 158.3 to 175 kHz | 162.96 | | | extracted | met |
| function: f at 200 mV, code 32 | 125 to 208.3 kHz | 162.96 | 133.69 | 203.22 | extracted | met |
| duty | 40 to 60 % | 49.02 | 48.95 | 49.12 | extracted | met |
| nonlinearity, 25 to 400 mV | at most 1.5 % FS (goal 0.5 at tt) | 0.4731 | 0.4755 | 0.4333 | extracted | met, goal met |
| nonlinearity_schematic (signoff/schematic.toml) | at most 1.5 % FS | 0.4586 | 0.4605 | 0.4406 | schematic | met |
| trimmed_f200: error at 200 mV after trim, 1.2 V, 27 C; code found on the model and confirmed on transistors | -1.5 to 1.5 % | -0.343 (code 30) | 0.150 (code 11) | -0.028 (code 55) | extracted | met |
| drift after trim, -20, 0, 27, 50, 85 C, box | at most 300 ppm/C (goal 100) | 11.8 | 9.27 | 18.05 | extracted | met, goal met |
| supply: f change over 1.08 to 1.32 V | at most 0.5 % | 0.0080 | 0.0559 | 0.0028 | extracted | met |
| power at 400 mV | at most 14 uW | 13.25 | | | extracted | met |
| gain_sigma, 30 mismatch samples | at most 0.04 | 0.0269 | | | extracted | met |
| gain_centre: mean gain of the 30 samples | 664 to 959 kHz/V | 789.9 | | | extracted | met |
| startup, 1 us / 100 us supply ramp | at most 50 us | 16.53 / 3.805 | 25.27 / 6.893 | 12.01 / 4.601 | extracted | met |
| vtoi_stability, 25 / 400 mV | at least 60 deg | 86.0 / 73.2 | 84.9 / 79.2 | 89.8 / 73.3 | extracted | met |
| thgen_stability | at least 60 deg | 73.5 | 75.6 | 71.8 | extracted | met |
| mirror_loop: peaking of the sink loop | at most 1.25 dB | 0 | 0 | 0 | extracted | met |
| discharge_headroom, 25 / 400 mV | at least 0.15 V | 0.179 / 0.262 | 0.197 / 0.268 | 0.160 / 0.254 | extracted | met |
| saturation_margin, 25 / 400 mV | at least 0.05 V | 0.075 / 0.063 | 0.054 / 0.058 | 0.009 / 0.059 | extracted | open at ff |
| vtoi_gate_low, 25 mV | at least 0.15 V | 0.227 | 0.278 | 0.170 | extracted | met |
| vtoi_headroom_high, 400 mV | at least 0.15 V | 0.334 | 0.193 | 0.465 | extracted | met |
| vtoi_loop_gain, 25 mV | at least 40 dB | 46.1 | 52.4 | 25.9 | extracted | open at ff |
| current_at_zero: timing current at VIN = 0 over that at 25 mV | at most 1 % | 10.8 | 3.39 | 95.3 | extracted | open |
| code_step_settle / code_step_gap | 2 periods / 1.25 | 2 / 0.854 | | | extracted | met |
| model_agreement: model against transistors at 200 mV, a prediction from block benches | -0.5 to 0.5 % | -0.084 | -0.058 | -0.139 | model, extracted | met |
| trim_range_low / trim_range_high: k(0), k(63) of the trim DAC | at most 0.70 / at least 1.30 | 0.6866 / 1.3031 | 0.6868 / 1.3027 | 0.6866 / 1.3031 | model, extracted | met |
| trim_dnl: least step between adjacent codes | at least 0.5 LSB | 0.987 | | | model, extracted | met |
| logic_bench / logic_reset | 0 / 0 failures | 0 / 0 (tt, ss and ff plants in one run) | | | RTL | met |
| flow_setup_slack / flow_hold_slack / flow_violations, 5% derate | at least 0 ns / 0 ns / 0 | 4.639 ns / 0.096 ns / 0 (slow and fast stdcell corners) | | | flow | met |
| latchup_tie_distance (LU.b) | at most 20 um | 11.47 | | | layout | met |
| wide_metal_space: worst spacing margin | at least 0 um | 2.0 (a lower bound: 28 wide lines, no measured pair) | | | layout | met |
| delay of the window comparator (signoff/wincomp.toml) | 20 to 40 ns | 29.29 | 35.35 | 20.82 | extracted | met |
| wincomp DRC / LVS (signoff/wincomp.toml) | 0 errors / match | 0 / match | | | layout | met |

The block rows at the crossings of the ranges (signoff/crossings.toml, extracted wincomp; ff_low_hot =
ff, 1.08 V, 85 C; ss_fast_rc = ss transistors, fast passives, 1.08 V, -20 C; ff_slow_rc = ff
transistors, slow passives, 1.32 V, 85 C):

| row | limit | ff_low_hot | ss_fast_rc | ff_slow_rc | netlist | status |
|---|---|---|---|---|---|---|
| discharge_headroom, 25 / 400 mV | at least 0.15 V | 0.168 / 0.263 | 0.200 / 0.272 | 0.155 / 0.245 | extracted | met |
| saturation_margin, 25 / 400 mV | at least 0.05 V | -0.049 / 0.034 | 0.039 / 0.053 | -0.024 / 0.053 | extracted | open |
| vtoi_gate_low / vtoi_headroom_high | at least 0.15 V | 0.171 / 0.222 | 0.288 / 0.162 | 0.158 / 0.498 | extracted | met |
| vtoi_loop_gain, 25 mV | at least 40 dB | 26.1 | 51.7 | 23.7 | extracted | open at ff_low_hot, ff_slow_rc |
| vtoi_stability / thgen_stability, worst | at least 60 deg | 74.6 / 72.5 | 81.7 / 71.4 | 76.0 / 76.1 | extracted | met |
| mirror_loop | at most 1.25 dB | 0 | 0 | 0 | extracted | met |
| delay | 20 to 40 ns | 20.71 | 28.98 | 24.06 | extracted | met |
| nonlinearity at the trimmed code (55 fast, 11 slow) | at most 1.5 % FS | 0.349 | 0.757 | | extracted | met |

The transfer at code 32 and its residual from each corner's least-squares line (extracted core, nl
bench, run of 3db2084; more curves in the datasheet):

![transfer](doc/transfer.png)

The review of the plan and of the landed design, each finding with its test or run, is
doc/design_review.rst; design failures with their causes and fixes are in doc/failures.md.

## Blocks

Leaf cells are xschem schematics in xschem/ holding kit devices only. spice/pievfc.spice is the
hand-written level above them; its pievfc_core holds everything but the output buffer and has the
timing node VC as a port, so block benches can hold it. Nets between blocks carry 2 fF of estimated
wire load and inner nets 1 fF, with the kit's cparasitic element. wincomp's schematic holds the
drawn cell's devices instance by instance (fingers and dummies as layout/wincomp.py draws them), and
its estimated loads carry xschem's lvs_ignore attribute: `make netlist` writes it twice, with the
loads for simulation (build/xschem/wincomp.spice) and without them for LVS
(build/xschem/lvs/wincomp.spice). Where a configuration gives wincomp's layout key, the extraction
replaces the cell and its estimated loads.

| cell | ports | contents |
|---|---|---|
| ota | VDD VSS INP INN OUT IB | PMOS-input single-stage OTA, input range to 0 V; NMOS pull-down cascoded at about 4 Vt, long simple PMOS pull-up for a high output swing; IB is a 250 nA bias drawn out of the pin |
| vtoi | VDD VSS G FB ID | NMOS follower 2.4u/40u onto R_T (6 rppd segments with 7% rhigh, 667 kOhm), 1.35 pF compensation on G |
| mirror | VDD VSS IIN ICH IDIS VBP VBN | low-voltage cascoded PMOS mirror 48u/12u with 32u/4u cascodes (IIN, ICH, and an I_T copy), NMOS reference replicating the steering device, two 8u/8u unit sinks of I_T each at IDIS |
| steer | VDD VSS VC VS VR IDIS | NMOS steering pair (MS 4u/1u, MR 3.4u/1u for headroom under V_L) and the 4.29 pF cap_cmim timing capacitor |
| wincomp | VDD VSS VC VHR VLR VS VR FO IBC IBO | NMOS stage at V_H (gate on VHR), PMOS stage at V_L (gate on VLR), NMOS bias switch, decision node with a weak keeper and inverters, VS switched between taps of a static rppd ladder around VR, rail-to-rail FO (high while charging) |
| thgen | VDD VSS G FB VHR VLR TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBV IBR IBC IBO VBP | follower onto R19 (800 kOhm), PMOS mirror, 6-bit current-steering DAC (102-finger mirror input, 70 fixed fingers and 63 switched; off fingers go to VLR), R_TH (4 units) over R_OFF (7 units, carrying all 133 fingers, so V_L = 0.46 V at every code), four 250 nA bias sinks, VBP, level-sensing start-up |
| pievfc | VDD VSS VIN VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOUT | the macro (spice/pievfc.spice) |
| pievfc_trim | CLK RST_N TRIM_START FOUT CODE_IN[5:0] CODE_RD TRIM[5:0] TRIM_DONE CODE_SO | the trim controller (rtl/pievfc_trim.sv, synthesisable SystemVerilog, one clock): successive approximation on 16-period counts, timeout, fail bit, serial read-out |

Ports differ from the plan in three places. TRIM[5:0] is written as six ports TRIM5 (MSB) to
TRIM0. The mirror's VBN pin is driven by VR, because its sink reference is a replica of the
steering device at the steering pair's gate voltage, so thgen has no VBN output. wincomp has no IBF
pin and no threshold followers: the window is taken straight from the R_TH string, whose bottom is
held at a fixed 0.46 V by the DAC's complementary current.

The schematics were first typed out from device lists by short scratch scripts, which are not
kept; they are edited as xschem sources. wincomp's instance-by-instance rework was also made by a
scratch editing script, not kept.

## Use

On a fresh machine:

    make sim       # whole converter at CORNER=tt, VIN=0.2: frequency, duty and supply power
    make test      # own measurement tests (make unit), then the sign-off runs (make signoff)

`make sim` netlists the cells and draws the window comparator, whose extracted netlist it simulates.
`make sim CORNER=ss VIN=0.3` picks another corner and input. `make sweep CORNER=ff` runs the
real-number model (model/pievfc_model.sv, with parameters from block benches at that corner) over 25
to 400 mV and -20 to 85 C. It prints the nonlinearity and drift it finds and writes
build/sweep/model_ff.csv, labelled as the model's. `make trim CORNER=tt` runs the trim bench at
that corner's process, 1.2 V and 27 C. rtl/pievfc_trim.sv searches the code around the model in
Icarus, the code is confirmed on transistors at 200 mV, and the input staircase is run at that code.
`make core-lvs` draws the window comparator (layout/wincomp.py, the kit's PCells in KLayout) and runs
its DRC and LVS. `make plots` redraws the datasheet's curves from build/signoff/pievfc. `python3
scripts/model.py against build/signoff/pievfc` compares the model with the transistors' nl staircase.
scripts/layout_rules.py measures LU.b and the wide-metal spacing on a GDS. flow/ takes the trim
controller through the stock OpenROAD flow (ihp-sg13g2), and benches/rtl/ holds its self-checking
Icarus benches.

The model's parameters come from four block benches, each simulated by the bench that reports
them: model_dc (the timing currents against VIN and VC with the node held), model_dac (the window
at codes 0, each bit and 63), model_cap (the charge of the timing node against its voltage in each
comparator state) and model_timing (the timing core, with the V-to-I replaced by a bench current
at the mirror input, at the slopes of 25, 200 and 400 mV: the decision delays and the excursion).
No whole converter runs among them, so the model's frequency at 200 mV is a prediction, which the
row model_agreement compares with the whole converter. No bench stores or shares a result.

The project needs the machine's `signoff` command. It runs every bench that a row of a
configuration names, at its corners, and judges each figure against the locked limits. signoff/pievfc.toml is the converter
(whole-converter rows on the extracted core, the model, the trim logic and its flow, the layout
rules). signoff/wincomp.toml is the drawn core (DRC, LVS, and its delay row on the extracted netlist).
signoff/crossings.toml holds the block rows at the crossings of the supply, temperature and process
ranges, on the extracted core, and the nonlinearity of a fast and a slow part at their trimmed
codes at their hardest crossings. signoff/schematic.toml holds the nonlinearity on the schematic
core. **Only a run whose last
line is SIGNOFF PASS is signed off.** A run that ends SIGNOFF OPEN failed only on items listed in
signoff/pending, which `make signoff` prints before the runs: figures not yet met, each with its
best figure and its recorded attempts.

CI's cost: the clean-clone `.ci/run` of commit 3db2084 (2026-12-25, 8 cores) took 1510 s and
6,960 core-seconds, the user and system time of everything it started, which `.ci/run` prints on
its last line. That is under the 9,000 core-seconds (2.5 core-hours) that the whole run is
allowed; on a 2-core machine it would take about 58 minutes of its 120. No bench stores or shares a
result: each simulates what it reports, and a fault run simulates all it judges. Its verdicts:
`make sim` 162.96 kHz at tt, 200 mV; signoff/wincomp.toml SIGNOFF PASS; signoff/crossings.toml
SIGNOFF OPEN (saturation_margin and vtoi_loop_gain, listed); signoff/schematic.toml SIGNOFF PASS;
signoff/pievfc.toml SIGNOFF OPEN (saturation_margin and vtoi_loop_gain at ff, current_at_zero at
every corner, listed), with its four faults caught. The run of 112405a, the same but for the
code_step bench's step times, took 6,476 core-seconds. The run of 7679653, after the startup bench
stopped printing a settling time of vhr and the documents changed, gave the same figures, row for
row, in 1582 s and 7,569 core-seconds, with the same verdicts; core-seconds vary by about 10% from
run to run of the same work on this machine.

Where the plan named a package the machine serves, it is used as named. xschem, ngspice, KLayout,
Icarus, OpenROAD and signoff come with the machine. pytest and matplotlib (for the plots) come from
PyPI.
