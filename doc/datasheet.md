# pievfc: microwatt voltage-to-frequency converter, IHP SG13G2

Reference manual of the pievfc hard macro and its trim controller pievfc_trim.

## 1. Description

pievfc turns an input voltage of 25 to 400 mV into a rail-to-rail square wave whose frequency is
833.3 kHz/V times the input (20.8 to 333 kHz), for a digital block that counts it. It runs from a
single 1.08 to 1.32 V supply over -20 to 85 C on the kit's sg13_lv devices, takes its scale from an
external reference voltage VREF (0.4 V), and is trimmed in production by a 6-bit code that scales
its threshold window from 70/102 to 133/102 of the nominal (-31.4% to +30.4%).

The converter is a current-controlled multivibrator on the window-comparator technique of 'High
Precision Voltage-to-Frequency Converter' (Cai and Filanovsky). An OTA, a common-source second
stage and an NMOS source follower force VIN across R_T, so the timing current is I_T = VIN/R_T. The timing capacitor C_T charges at
I_T and discharges at a net I_T, through a steered 2 I_T. A window comparator with two complementary
input stages switches its bias between the stages with the same limited-swing signal (VS about VR)
that steers 2 I_T, so the capacitor swings between V_L and V_H. The window V_H - V_L is a reference
current VREF/R19 in R_TH, scaled by the trim DAC, so that

    f = VIN R19 / (2 R_T C_T VREF R_TH k(code)) - (4 t_d f^2 term),   k(code) = (70 + code)/102

where t_d is the comparator's decision delay (29.1 ns at tt on the extracted core, section 6.4),
which bends the transfer downwards at full scale. The frequency's temperature drift follows R_T C_T against R_TH/R19, a ratio of matched
resistors; R_T is rppd with a 7% rhigh segment to cancel its first-order tempco.

## 2. Block diagram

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

    pievfc_trim (SystemVerilog, digital domain):
    CLK, RST_N, TRIM_START, FOUT, CODE_IN[5:0], CODE_RD --> TRIM[5:0], TRIM_DONE, CODE_SO

The window comparator (wincomp) is the drawn core (layout/wincomp.py); every other block is
simulated from its xschem schematic.

## 3. Pins

### pievfc (analog macro)

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| VIN | input | 25 to 400 mV; a PMOS OTA gate, no dc input current; characterised through 10 kOhm and 1 pF |
| VREF | input | 0.4 V reference from the system; a PMOS OTA gate; characterised through 10 kOhm and 1 pF; scales the window, so the frequency is inversely proportional to it |
| TRIM5 .. TRIM0 | input | trim code, CMOS levels, TRIM5 the MSB; from pievfc_trim's TRIM[5:0]; characterised driven by a kit inverter (sg13g2_inv_1) on the digital supply through an estimated route of 15 fF, 130 Ohm, 15 fF |
| FOUT | output | rail-to-rail square wave, high while the timing capacitor charges; drives a flip-flop clock pin and 10 fF (sg13g2_buf_2 output) |

### pievfc_trim (trim controller, rtl/pievfc_trim.sv)

| pin | direction | description |
|---|---|---|
| CLK | input | 32 MHz reference clock from the tester; may be held still outside a search and a read-out |
| RST_N | input | asynchronous reset, active low; its release is synchronised to CLK |
| TRIM_START | input | a rising edge starts a search; asynchronous, two-flop synchroniser |
| FOUT | input | the converter's output; asynchronous, two-flop synchroniser |
| CODE_IN[5:0] | input | stored code (fuses or a register); drives TRIM combinationally from reset until a search starts |
| CODE_RD | input | high: CODE_SO shifts out the code and the fail bit; synchronous to CLK |
| TRIM[5:0] | output | code to the macro's TRIM5 .. TRIM0 |
| TRIM_DONE | output | high when a search has ended; always rises, also with FOUT static |
| CODE_SO | output | serial read-out: TRIM[5] .. TRIM[0] of the found code, then FAIL, one bit per CLK |

## 4. Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -20 | 27 | 85 | C |
| input VIN | 25 | | 400 | mV |
| reference VREF | | 0.4 | | V |
| FOUT load | | kit flip-flop clock pin + 10 fF | | |
| trim clock CLK | | 32 | | MHz |

The converter was also run outside these ranges, recorded outside the locked rows: VIN stepped to
0 V and back (bench vin_zero), VREF arriving after VDD (bench vref_late), a code change while
converting (bench code_step).

## 5. Trim procedure

The part is trimmed at 200 mV input, 1.2 V, 27 C, against a target of 166.67 kHz:

1. Hold VIN at 200 mV and VREF at 0.4 V; run CLK at 32 MHz; pulse RST_N low.
2. Raise TRIM_START. pievfc_trim searches the code by successive approximation over bits 5 to 0,
   then measures code + 1 (saturating at 63) and keeps whichever count lies nearer 3072. Each
   measurement counts CLK cycles over 16 FOUT periods (target 16 x 32 MHz / 166.67 kHz = 3072),
   after discarding the period in progress at the code change and the first whole period.
3. Wait for TRIM_DONE. A measurement takes 18 periods, about 108 us at the target; a search is at
   most 8 measurements, about 0.9 ms on a trimmable part. A FOUT that stops or runs below about
   8 kHz ends each measurement on a timeout of 16384 cycles (512 us), so a search ends within
   8 x 512 us = 4.1 ms in any case.
4. Raise CODE_RD and sample CODE_SO at the next seven rising CLK edges: TRIM[5] (first) to TRIM[0],
   then FAIL. FAIL is set when any measurement timed out or its count saturated (8191), or when the
   chosen code's count lies more than 46 counts (1.5%) from 3072; a part beyond the trim range ends
   with FAIL set and the code at that end of the range.
5. Store the code (fuses or a register) and drive it on CODE_IN; after a reset TRIM follows CODE_IN
   with CLK held still.

The search is run in sign-off around the real-number model (bench trim: model parameters from the
block benches at each corner, the search in Icarus, the code confirmed on transistors at 200 mV).

## 6. Electrical characteristics

Every figure here is a simulation. None is a measurement of silicon. Each table names its run and
its netlist:

- **extracted**: the whole converter on transistors, with the drawn window comparator (wincomp)
  taken from its extracted netlist (Magic, through `signoff`), and every other block from its
  xschem schematic with estimated wire loads. These are the sign-off figures.
- **schematic**: the same benches with every block from its schematic (signoff/schematic.toml).
- **model**: the real-number model (model/pievfc_model.sv in Icarus), with the parameters that the
  model bench measured from block benches at the same corner on the extracted netlist.

All come from one clean-clone `.ci/run` of commit a3b7646 on 8 cores (2026-12-25), unless a row
says otherwise. Corners: tt (1.2 V, 27 C), ss (ss transistors, slow resistors and capacitors,
1.08 V, -20 C), ff (ff transistors, fast resistors and capacitors, 1.32 V, 85 C). VIN and VREF are
driven through 10 kOhm and 1 pF. FOUT drives a flip-flop's clock pin and 10 fF. The trim pins are
driven by kit inverters through an estimated route. The trim code is 32 (mid-range) unless the row
says trimmed.

### 6.1 Main figures (extracted)

Generated by `python3 scripts/plot_datasheet.py --table build/signoff/pievfc` from the figures and row status in report.json and from the bench logs of sign-off run build/signoff/pievfc, commit a3b7646 (report.json of 2026-12-25 15:14); not edited by hand.

| Parameter | Min | Typ | Max | Unit | Limit | Status | Bench |
|---|---|---|---|---|---|---|---|
| frequency at 200 mV, code 32, before trim | 132.52 (ss) | 161.22 | 200.42 (ff) | kHz | 125 to 208.3; 158.3 to 175 at tt | pass, pass | conv (post.log) |
| output duty cycle at 200 mV | 48.52 (ss) | 48.61 | 48.73 (ff) | % | 40 to 60 | pass | conv (post.log) |
| nonlinearity, 25 to 400 mV, code 32 | 0.3432 (ss) | 0.4963 | 0.58 (ff) | % FS | at most 1.5; goal at most 0.5 at tt | pass, goal met | nl (post.log) |
| frequency error at 200 mV after trim (1.2 V, 27 C) | 0.3647 (ff) | 0.5398 | 0.5398 (tt) | % | -1.5 to 1.5 | pass | trim (command.log) |
| drift after trim, -20 to 85 C, box method (1.2 V, 27 C) | 15.83 (tt) | 15.83 | 22.69 (ss) | ppm/C | at most 300; goal at most 100 | pass, goal met | drift (command.log) |
| supply sensitivity, (fmax - fmin)/f(1.2 V) over 1.08, 1.2 and 1.32 V, at 200 mV | 0.1566 (ss) | 0.1873 | 0.2189 (ff) | % | at most 0.5 | pass | supply (post.log) |
| supply power at 400 mV input | - | 13.3177 | - | uW | at most 14 at tt | pass | power (run.log) |
| start-up time from VDD = 1.08 V to the second output edge at 200 mV (ramp 1 us) | 12.03 (ff) | 16 | 24.44 (ss) | us | at most 50 | pass | startup (post.log) |
| start-up time from VDD = 1.08 V to the second output edge at 200 mV (ramp 100 us) | 3.397 (ff) | 4.134 | 7.166 (ss) | us | at most 50 | pass | startup (post.log) |

Corners: tt = tt process, 1.2 V, 27 C; ss = ss process, 1.08 V, -20 C; ff = ff process, 1.32 V, 85 C. Typ is tt; min and max are over the corners, with the corner in brackets. A condition in brackets after the parameter replaces the corner's supply and temperature (trim and drift at each process); the supply bench sweeps the supply at each corner's process and temperature.
Every bench above simulated the whole converter on transistors: extracted wincomp core, other cells schematic.

At a lower input the second edge comes later, since the timing capacitor first charges from 0 V at
I_T. At 25 mV it came after more than 50 us at every corner after a 1 us ramp (56.9 us at ff; none
within the bench's 70 us at tt and ss), and after a 100 us ramp at tt (66.3 us) and ss (none within
70 us), but at 23.8 us at ff, where the converter already runs before VDD reaches 1.08 V. These
come from the startup bench at vin = 25 mV (extracted wincomp core, `signoff sim` of commit 2b7cd69,
outside CI), its edges read from the bench's waveform with scripts/vfcmeas.py's crossings; the
bench's own measurement, which needs four rising edges past its 30 us settling time, can not judge 25 mV.

### 6.2 The three views

Frequency at 200 mV and nonlinearity over 25 to 400 mV (nl bench: nine inputs, the periods that
follow each step, before the converter has settled), code 32.

| corner | f at 200 mV, kHz: schematic / extracted / model | nonlinearity, % FS: schematic / extracted / model |
|---|---|---|
| tt | 162.125 / 161.48 / 161.124 | 0.4923 / 0.4963 / 0.4745 |
| ss | 133.053 / 132.573 / 132.446 | 0.3295 / 0.3432 / 0.443 |
| ff | 201.296 / 200.472 / 200.173 | 0.6065 / 0.5801 / 0.3873 |

The schematic and extracted columns come from the sign-off run (signoff/schematic.toml and
signoff/pievfc.toml); the frequency is the nl bench's at its 200 mV step. The model column comes from `python3 scripts/model.py against build/signoff/pievfc` on
that run, outside CI, with each corner's parameter file from the model bench.

The model takes every term from a block bench: the timing currents with the timing node held
(model_dc), the window at codes 0, each bit and 63 (model_dac), the timing node's capacitance in
each comparator state (model_cap), and the decision delays and the excursion past the thresholds
from the timing core on a bench current at the slopes of 25, 200 and 400 mV (model_timing). No
whole converter runs among them, so its frequency is a prediction. Against the conv bench at
200 mV (row model_agreement) it is -0.060, -0.053 and -0.123% at tt, ss and ff. Over the nl
staircase it stays within 0.25% at tt, but at ff it runs 0.53% slow at 350 mV and its nonlinearity
is 0.39% FS against the transistors' 0.58%, at ss 0.59% slow at 400 mV. In the run of 3db2084,
before the V-to-I's second stage, the floor current and the cascode bias that follows I_T, the
worst was -0.22%. These gaps include the converter's settling after each input step. The nl
staircase is not a row.

### 6.3 Transfer after trim

Trim bench (extracted), at each process at 1.2 V and 27 C. The code is found by the trim controller
on the model, then confirmed on transistors at 200 mV. The input staircase is then run at that
code. Gain and offset are those of the least-squares line. The error is against the ideal
833.3 kHz/V line, in percent of reading.

| process | code | f at 200 mV | gain | offset | nonlinearity | error at 25 / 200 / 400 mV |
|---|---|---|---|---|---|---|
| tt | 28 | 167.567 kHz (+0.540%) | 830.98 kHz/V | +0.380 kHz | 0.579% FS | -5.78 / +0.614 / -0.746% |
| ss | 10 | 167.296 kHz (+0.378%) | 828.54 kHz/V | +0.618 kHz | 0.685% FS | -5.75 / +0.525 / -1.07% |
| ff | 53 | 167.275 kHz (+0.365%) | 830.14 kHz/V | +0.235 kHz | 0.411% FS | -4.88 / +0.368 / -0.723% |

The error at 25 mV is mostly an offset, not a nonlinearity: the residual from the fitted line there
is under 0.7% of full scale. Two deliberate offsets lower f at the bottom of the range against
200 mV, where the trim sets it. The mirror gives IDIS one reference finger (4.9 nA) more than the
sinks' floor current, so that no net current leaves the timing node at zero input; that lowers the
net discharge current by 4.9 nA at every input, which is 13% of I_T at 25 mV and moves f by about
half of that. The V-to-I's own offset is VIN - FB = +0.50 mV at tt (+0.26 mV at ss, +0.95 mV at ff,
vtoi_dc, extracted), nearly the same over the range, which is 2% of the reading at 25 mV. The
comparator's overshoot past each threshold, which grows with the ramp's slope, works the other way:
the timing node's excursion is 0.2023 V at 25 mV against 0.2072 V at 200 mV (model_timing, tt),
2.4% less. At the top the comparator's decision delay dominates: its
4 t_d f term lowers the gain of the best-fit line and gives -0.7 to -1.1% at 400 mV.

### 6.4 Other characteristics

| parameter | tt | ss | ff | view | bench |
|---|---|---|---|---|---|
| mean gain at code 32, 30 mismatch samples (row gain_centre, 664 to 959 kHz/V) | 807.6 kHz/V | | | extracted | gain |
| gain spread sigma/mean, 30 samples (row gain_sigma, at most 0.04) | 0.0372 | | | extracted | gain |
| trim DAC k(0) / k(63) (rows trim_range_low and trim_range_high, at most 0.70 / at least 1.30) | 0.6867 / 1.3030 | 0.6869 / 1.3025 | 0.6866 / 1.3031 | model, from model_dac | model |
| least step of k between adjacent codes (row trim_dnl, at least 0.5 LSB) | 0.987 LSB (31 to 32) | | | model, from model_dac | model |
| f at 200 mV at code 0 / 32 / 63 | 231.4 / 161.2 / 124.7 kHz | | | extracted | code_step |
| settling after a code step, 32 to 0, 0 to 32, 32 to 63 (row code_step_settle) | 1 / 1 / 1 periods | | | extracted | code_step |
| V-to-I offset VIN - FB at 25 / 200 / 400 mV | +0.50 / +0.50 / +0.51 mV | +0.26 / +0.27 / +0.27 mV | +0.95 / +0.97 / +0.98 mV | extracted | vtoi_dc |
| V-to-I dc loop gain at 25 mV (row vtoi_loop_gain, at least 40 dB) | 84.7 dB | 87.6 dB | 56.5 dB | extracted | vtoi_dc |
| V-to-I loop phase margin, 25 / 400 mV | 99.6 / 88.6 deg | 109.6 / 92.2 deg | 87.8 / 80.3 deg | extracted | loops |
| reference loop phase margin | 73.5 deg | 75.5 deg | 71.8 deg | extracted | loops |
| reference start after a 1 us supply ramp (follower current within 1%, from VDD = 1.08 V) | 2.6 us | 4.7 us | 3.3 us | extracted | startup |
| sink loop peaking (mirror), 25 and 400 mV | 0 dB | 0 dB | 0.002 dB | extracted | mirror_loop |
| comparator decision delay at 400 mV, code 32, mean of both edges | 29.14 ns | 32.91 ns | 20.66 ns | extracted | wincomp_delay (signoff/wincomp.toml) |
| discharge headroom V_L - IDIS, 25 / 400 mV (row discharge_headroom, at least 0.15 V) | 0.204 / 0.290 V | 0.223 / 0.296 V | 0.182 / 0.281 V | extracted | wincomp_margin |
| least saturation margin of the timing devices, 25 / 400 mV (row saturation_margin, at least 0.05 V) | 0.100 / 0.076 V | 0.074 / 0.054 V | 0.058 / 0.063 V | extracted | wincomp_margin |
| supply power at 400 mV | 13.32 uW | | | extracted | power |
| model against transistors at 200 mV, code 32 (row model_agreement) | -0.060% | -0.053% | -0.123% | model, extracted | model |
| timing current at VIN = 0 over that at 25 mV, the worse of charge and net discharge (row current_at_zero, at most 1%) | 0.66% | 0.035% | 26.1% | extracted | zero_dc |

VIN = 0 lies outside the input range. With the timing node held (zero_dc), the charging current at
0 V is 0.66, 0.035 and 9.1% of its value at 25 mV at tt, ss and ff, and the net discharging current
0.12, -0.04 and 26%. The V-to-I's second stage takes the follower's gate to about 20 mV at zero
input, and the floor current's extra finger leaves no net current through the steering device, so
the converter stops at tt and ss. At ff, 85 C the follower (lv NMOS) still conducts 3.7 nA near
VGS = 0, the charge mirror leaks about 0.4 nA, and the sinks, at a higher VDS than their reference
when no current flows through MR, outrun the extra finger: the converter runs on at about 13% of its
frequency at 25 mV (decision delays left out), and the row current_at_zero is open at ff
(signoff/pending). The vin_zero bench (outside CI, signoff sim of a3b7646) steps VIN to 0 V and
back: at tt and ss no output edge follows the step within its 40 us window, at ff one does; once VIN
returns to 200 mV the frequency matches the frequency before the step within 0.0014% at every
corner.

The supply row moved from 0.008% to 0.19% at tt with the V-to-I's second stage (0.179% on that
change alone, signoff sim): f falls steadily by about 0.8% per volt, an offset of the loop that
follows the second stage's load current with VDD. It is within the 0.5% limit at every corner.

The drawn core holds 28 wide Metal1 shapes (each a 0.6 x 0.6 um landing, wider than 0.3 um) and no
wide line that runs beside a neighbour over more than 1 um, so the wide-metal spacing rules find no
pair to measure; the row wide_metal_space prints the 2 um search window as a lower bound. Its
farthest N+ area lies 11.47 um from a substrate tie (LU.b, at most 20 um). Both from
scripts/layout_rules.py on the GDS.

Period jitter and noise are not characterised: no .noise estimate has been made.

### 6.5 Curves

Drawn by `python3 scripts/plot_datasheet.py RUN doc` (make plots) from the sign-off run above. Every
point is measured again from the benches' waveforms and checked against the figure the bench printed.

Transfer at code 32 at each corner, and the residual from each corner's least-squares line
(extracted, nl bench):

![transfer](transfer.png)

Frequency against temperature after trim at 27 C (extracted, drift bench at each process, 1.2 V):

![drift](drift.png)

Frequency against trim code at 200 mV. The points are transistors (code_step bench at tt, and the
trimmed code of each process from the trim bench). The line is the model at tt:

![code](code.png)

Start-up from a 1 us and a 100 us supply ramp at each corner (extracted, startup bench):

![startup](startup.png)

The drawn window comparator, rendered from the GDS by layout/plot.py:

![wincomp](wincomp_layout.png)
