# pievfc

pievfc is a microwatt voltage-to-frequency converter hard macro for IHP SG13G2 (sg13_lv devices).
It turns an input of 25 to 400 mV into a square wave of 833 kHz/V (20.8 to 333 kHz) from a
1.08 to 1.32 V supply over -20 to 85 C, and is trimmed in production by a 6-bit code.

The converter is a current-controlled multivibrator built on the window-comparator technique of
'High Precision Voltage-to-Frequency Converter' (Cai and Filanovsky). An OTA, a common-source second
stage and a source follower force VIN across R_T, so I_T = VIN/R_T. The timing capacitor charges at I_T and discharges at a net
I_T through a steered 2 I_T. A window comparator with two complementary input stages switches its
bias between the stages with the same limited-swing signal (VS around VR) that steers 2 I_T, so the
capacitor swings exactly between V_L and V_H. The window is a reference current (VREF/R19) in R_TH,
scaled by the trim DAC, so

    f = VIN R19 / (2 R_T C_T VREF R_TH k(code)),   k(code) = (70 + code)/102

less a term 4 t_d f from the comparator's decision delay t_d (29.1 ns at tt, 20.7 to 32.9 ns over
the corners, extracted core, run of a3b7646).

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the reference manual: pins, operating conditions, the trim
procedure and its timing, and the electrical characteristics with their curves.

## Block diagram

    VIN --> [ota] --AV--> [vtoi: 2nd stage, follower, R_T] --ID (I_T)--> [mirror] --ICH (I_T)--+
             ^ INP <---------- FBV -------'                      | IDIS (2 I_T)           |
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

Figures of the clean-clone `.ci/run` of commit a3b7646 (2026-12-25, 8 cores); the datasheet gives
them per corner with the conditions. The netlist column says what was simulated: **extracted** is
the whole converter with the drawn window comparator taken from its extracted netlist and every
other block from its schematic; **schematic** has every block from its schematic; **model** is the
real-number model in Icarus, with parameters from block benches on the extracted netlist; **RTL**,
**flow** and **layout** are the trim controller's bench, its routed block and the drawn core's GDS.
Corners: tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow passives), ff (1.32 V, 85 C, fast passives).
Open rows are in signoff/pending with their reasons.

| row | limit | tt | ss | ff | netlist | status |
|---|---|---|---|---|---|---|
| function_typ: f at 200 mV, code 32 | 158.3 to 175 kHz | 161.22 | | | extracted | met |
| function: f at 200 mV, code 32 | 125 to 208.3 kHz | 161.22 | 132.52 | 200.42 | extracted | met |
| duty | 40 to 60 % | 48.61 | 48.52 | 48.73 | extracted | met |
| nonlinearity, 25 to 400 mV | at most 1.5 % FS (goal 0.5 at tt) | 0.4963 | 0.3432 | 0.5800 | extracted | met, goal met |
| nonlinearity_schematic (signoff/schematic.toml) | at most 1.5 % FS | 0.4923 | 0.3295 | 0.6065 | schematic | met |
| trimmed_f200: error at 200 mV after trim, 1.2 V, 27 C; code found on the model and confirmed on transistors | -1.5 to 1.5 % | 0.540 (code 28) | 0.378 (code 10) | 0.365 (code 53) | extracted | met |
| drift after trim, -20, 0, 27, 50, 85 C, box | at most 300 ppm/C (goal 100) | 15.83 | 22.69 | 16.37 | extracted | met, goal met |
| supply: f change over 1.08 to 1.32 V | at most 0.5 % | 0.1873 | 0.1566 | 0.2189 | extracted | met |
| power at 400 mV | at most 14 uW | 13.32 | | | extracted | met |
| gain_sigma, 30 mismatch samples | at most 0.04 | 0.0372 | | | extracted | met |
| gain_centre: mean gain of the 30 samples | 664 to 959 kHz/V | 807.6 | | | extracted | met |
| startup at 200 mV, 1 us / 100 us supply ramp | at most 50 us | 16.0 / 4.134 | 24.44 / 7.166 | 12.03 / 3.397 | extracted | met |
| vtoi_stability, 25 / 400 mV | at least 60 deg | 99.6 / 88.6 | 109.6 / 92.2 | 87.8 / 80.3 | extracted | met |
| thgen_stability | at least 60 deg | 73.5 | 75.5 | 71.8 | extracted | met |
| mirror_loop: peaking of the sink loop | at most 1.25 dB | 0 | 0 | 0.002 | extracted | met |
| discharge_headroom, 25 / 400 mV | at least 0.15 V | 0.204 / 0.290 | 0.223 / 0.296 | 0.182 / 0.281 | extracted | met |
| saturation_margin, 25 / 400 mV | at least 0.05 V | 0.100 / 0.076 | 0.074 / 0.054 | 0.058 / 0.063 | extracted | met |
| vtoi_gate_low, 25 mV | at least 0.15 V | 0.226 | 0.279 | 0.164 | extracted | met |
| vtoi_headroom_high, 400 mV | at least 0.15 V | 0.329 | 0.188 | 0.460 | extracted | met |
| vtoi_loop_gain, 25 mV | at least 40 dB | 84.7 | 87.6 | 56.5 | extracted | met |
| current_at_zero: timing current at VIN = 0 over that at 25 mV | at most 1 % | 0.658 | 0.035 | 26.1 | extracted | open at ff |
| code_step_settle / code_step_gap | 2 periods / 1.25 | 1 / 0.999 | | | extracted | met |
| model_agreement: model against transistors at 200 mV, a prediction from block benches | -0.5 to 0.5 % | -0.060 | -0.053 | -0.123 | model, extracted | met |
| trim_range_low / trim_range_high: k(0), k(63) of the trim DAC | at most 0.70 / at least 1.30 | 0.6867 / 1.3030 | 0.6869 / 1.3025 | 0.6866 / 1.3031 | model, extracted | met |
| trim_dnl: least step between adjacent codes | at least 0.5 LSB | 0.987 | | | model, extracted | met |
| logic_bench / logic_reset | 0 / 0 failures | 0 / 0 (tt, ss and ff plants in one run) | | | RTL | met |
| flow_setup_slack / flow_hold_slack / flow_violations, 5% derate | at least 0 ns / 0 ns / 0 | 4.639 ns / 0.096 ns / 0 (slow and fast stdcell corners) | | | flow | met |
| latchup_tie_distance (LU.b) | at most 20 um | 11.47 | | | layout | met |
| wide_metal_space: worst spacing margin | at least 0 um | 2.0 (a lower bound: 28 wide lines, no measured pair) | | | layout | met |
| delay of the window comparator (signoff/wincomp.toml) | 20 to 40 ns | 29.14 | 32.91 | 20.66 | extracted | met |
| wincomp DRC / LVS (signoff/wincomp.toml) | 0 errors / match | 0 / match | | | layout | met |

The block rows at the crossings of the ranges (signoff/crossings.toml, extracted wincomp; ff_low_hot =
ff, 1.08 V, 85 C; ss_fast_rc = ss transistors, fast passives, 1.08 V, -20 C; ff_slow_rc = ff
transistors, slow passives, 1.32 V, 85 C):

| row | limit | ff_low_hot | ss_fast_rc | ff_slow_rc | netlist | status |
|---|---|---|---|---|---|---|
| discharge_headroom, 25 / 400 mV | at least 0.15 V | 0.191 / 0.290 | 0.225 / 0.300 | 0.177 / 0.273 | extracted | met |
| saturation_margin, 25 / 400 mV | at least 0.05 V | -0.035 / -0.049 | 0.063 / 0.063 | 0.053 / 0.075 | extracted | open at ff_low_hot |
| vtoi_gate_low / vtoi_headroom_high | at least 0.15 V | 0.167 / 0.216 | 0.288 / 0.155 | 0.152 / 0.493 | extracted | met |
| vtoi_loop_gain, 25 mV | at least 40 dB | 56.8 | 87.0 | 56.2 | extracted | met |
| vtoi_stability / thgen_stability, worst | at least 60 deg | 79.8 / 72.5 | 90.7 / 71.3 | 91.9 / 76.1 | extracted | met |
| mirror_loop | at most 1.25 dB | 0 | 0 | 0 | extracted | met |
| delay | 20 to 40 ns | 20.61 | 27.43 | 23.79 | extracted | met |
| nonlinearity at the trimmed code (53 fast, 10 slow) | at most 1.5 % FS | 0.502 | 0.667 | | extracted | met |

The transfer at code 32 and its residual from each corner's least-squares line (extracted core, nl
bench, run of a3b7646; more curves in the datasheet):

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
| ota | VDD VSS INP INN OUT IB | PMOS-input single-stage OTA, input range to 0 V; NMOS pull-down cascoded at about 4 Vt (cascode bias at half the tail current), long simple PMOS pull-up for a high output swing; IB is a 250 nA bias drawn out of the pin |
| vtoi | VDD VSS A G FB ID IB | second stage of the V-to-I loop: NMOS common source 0.75u/16u from the ota's output A to the follower gate G on a PMOS load gated on IB (about 180 nA), Miller compensation 2.4 pF with a 780 kOhm rppd nulling resistor; NMOS follower 2.3u/40u onto R_T (6 rppd segments with 7% rhigh, 667 kOhm) |
| mirror | VDD VSS IIN ICH IDIS VBP VBN PD | low-voltage cascoded PMOS mirror 48u/12u with 32u/4u cascodes (IIN, ICH, and an I_T copy), NMOS reference replicating the steering device, two 8u/8u unit sinks of I_T each at IDIS; a copy of the sink current (MNV) into VBP's diode, so the cascode bias falls as I_T grows; a floor current of 8 reference fingers (gate PD, 39 nA) into the reference sink and 17 into IDIS |
| steer | VDD VSS VC VS VR IDIS | NMOS steering pair (MS 4u/1u, MR 3.6u/1u) and the 4.29 pF cap_cmim timing capacitor |
| wincomp | VDD VSS VC VHR VLR VS VR FO IBC IBO | NMOS stage at V_H (gate on VHR), PMOS stage at V_L (gate on VLR), NMOS bias switch, decision node with a weak keeper and inverters, VS switched between taps of a static rppd ladder around VR, rail-to-rail FO (high while charging) |
| thgen | VDD VSS G FB VHR VLR TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBV IBR IBC IBO VBP PD | follower onto R19 (800 kOhm), PMOS mirror (its gate PD brought out), 6-bit current-steering DAC (102-finger mirror input, 70 fixed fingers and 63 switched; off fingers go to VLR), R_TH (4 units, 0.2 V at code 32) over R_OFF (7.49 units, carrying all 133 fingers, so V_L = 0.487 V at every code), four 250 nA bias sinks, VBP's diode with its fixed current, level-sensing start-up |
| pievfc | VDD VSS VIN VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOUT | the macro (spice/pievfc.spice) |
| pievfc_trim | CLK RST_N TRIM_START FOUT CODE_IN[5:0] CODE_RD TRIM[5:0] TRIM_DONE CODE_SO | the trim controller (rtl/pievfc_trim.sv, synthesisable SystemVerilog, one clock): successive approximation on 16-period counts, timeout, fail bit, serial read-out |

Ports differ from the plan in five places. TRIM[5:0] is written as six ports TRIM5 (MSB) to
TRIM0. The mirror's VBN pin is driven by VR, because its sink reference is a replica of the
steering device at the steering pair's gate voltage, so thgen has no VBN output. wincomp has no IBF
pin and no threshold followers: the window is taken straight from the R_TH string, whose bottom is
held at a fixed 0.487 V by the DAC's complementary current. The mirror has a PD pin, thgen's
reference mirror gate, for the floor current of its NMOS side, and the V-to-I's vtoi cell takes the
ota's output (A) and its bias (IB) for its second stage.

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
its DRC and LVS. The script types its placement (ROWS), the swing ladder's common-centroid order
(CHAIN) and its routing (TRACKS, SPINES) as data; nothing is searched. `make plots` redraws the datasheet's curves from build/signoff/pievfc. `python3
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

CI's cost: the clean-clone `.ci/run` of commit a3b7646 (2026-12-25, 8 cores) took 1802 s and
8,308 core-seconds, the user and system time of everything it started, which `.ci/run` prints on
its last line. That is under the 9,000 core-seconds (2.5 core-hours) that the whole run is
allowed, with less room than before (6,960 for the run of 3db2084); on a 2-core machine it would
take about 70 minutes of its 120. No bench stores or shares a result: each simulates what it
reports, and a fault run simulates all it judges. Its verdicts: `make sim` 161.22 kHz at tt,
200 mV; signoff/wincomp.toml SIGNOFF PASS; signoff/crossings.toml SIGNOFF OPEN (saturation_margin
at ff_low_hot, listed); signoff/schematic.toml SIGNOFF PASS; signoff/pievfc.toml SIGNOFF OPEN
(current_at_zero at ff, listed), with its four faults caught. The run of c36cb10, with a 0.15 V
window, failed gain_sigma (0.0443) and took 7,499 core-seconds (doc/failures.md).

Where the plan named a package the machine serves, it is used as named. xschem, ngspice, KLayout,
Icarus, OpenROAD and signoff come with the machine. pytest and matplotlib (for the plots) come from
PyPI.
