"""The real-number model (model/pievfc_model.sv): its parameters from block benches, its check against the
transistors, and its sweeps.

    python3 scripts/model.py bench
        the signoff command bench `model`: the block benches at the run's corner give the parameter file
        (SIGNOFF_DIR/model_params.txt); the model in Icarus and the whole converter in ngspice at 200 mV,
        code 32; prints f_err_pct (model against transistors) and the model's own figures
    python3 scripts/model.py against RUN
        RUN is a sign-off run folder (build/signoff/pievfc) holding the model and nl benches: the model,
        with each corner's parameter file, at every input of that corner's nl staircase, against the
        transistors' frequency there; 25, 200 and 400 mV are the levels the timing terms were taken at,
        the other six are not
    python3 scripts/model.py sweep RUN CORNER [--out build/sweep]
        make sweep: RUN is the folder of `signoff sim ... model --corner CORNER`; the model over 25..400 mV
        and -20..85 C at the corner's process and supply, with parameters from the block benches at each
        temperature; prints the nonlinearity and the drift, and writes the points (CSV)

Block benches (benches/blocks/), each on its own block with its real neighbours: model_dc.sp holds the timing
node in the whole converter and reads the currents, the V-to-I loop's error and R_T; model_dac.sp reads the
window at code 0, each bit and 63; model_cap.sp ramps the held timing node within the window in each comparator
state and reads its capacitance; model_timing.sp lets the timing core (mirror, steering pair, comparator and
the reference loop, on a bench current equal to model_dc's I_T at the mirror input) run at 400, 200 and 25 mV
and gives the ramps' slopes, their excursion and the comparator's delays. No parameter comes from the whole
converter running free. Figures printed here are the model's (f_model_*, and the parameters behind it, from the
block benches on the netlist signoff supplies) or the transistors' (f_spice_khz, the conv bench).
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vfcmeas  # noqa: E402
from vfcmeas import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "pievfc_model.sv")
SWEEP_BENCH = os.path.join(ROOT, "model", "pievfc_model_sweep.sv")
PARAMS_NAME = "model_params.txt"

# model_dc.sp: the input grid, and (hold in units of the window above V_L, input) at each whole index of its
# charging and discharging sweeps (step DC_STEP); model_dac.sp: the code held at each whole index of its sweep
# (step 0.05)
DC_INPUTS = [0.025 * (index + 1) for index in range(16)]
DC_UP = ([(-0.3, 0.025)] + [(0.5, vin) for vin in DC_INPUTS[:8]] + [(0.1, 0.2), (0.9, 0.2)]
         + [(0.5, vin) for vin in DC_INPUTS[7:]])
DC_DN = ([(0.9, 0.4)] + [(0.5, vin) for vin in DC_INPUTS[:6:-1]] + [(0.9, 0.2), (0.1, 0.2)]
         + [(0.5, vin) for vin in DC_INPUTS[7::-1]])
DC_STEP = 0.5
DAC_CODES = (32, 0, 1, 0, 2, 0, 4, 0, 8, 0, 16, 63, 32)
DAC_STEP = 0.05
# model_timing.sp: the input levels (each one of DC_INPUTS), and samples a period
LEVELS = (0.4, 0.2, 0.025)
SAMPLES_PER_PERIOD = 300
# model_cap.sp: the capacitance is the mean over this part of the window; the ramp's slope is the 200 mV charge
# current over C_GUESS (C hardly depends on it), and the discharging passes wait CAP_SETTLE after the turn
CAP_SPAN = (0.1, 0.9)
C_GUESS = 4.4e-12
CAP_SETTLE = 5e-6
# the thresholds are read this long before a decision, which kicks them
KICK_LEAD = 10e-9
# a slope is taken from the samples within this share of the window around its mid
SLOPE_SPAN = 0.25
# make sweep
SWEEP_TEMPS = (-20.0, -5.0, 10.0, 27.0, 40.0, 55.0, 70.0, 85.0)
SWEEP_POINTS = 41
TIMEOUT = 1800


# ---------------------------------------------------------------------------------------------------------
# reading ngspice output

def read_pairs(path, count):
    """An ngspice wrdata file of `count` vectors from a dc sweep: (x, [column, ...]); x may restart."""
    return vfcmeas.read_columns(path, count, sweep=True)


# ---------------------------------------------------------------------------------------------------------
# measurements on waveforms

def level_crossings(time, value, level, edge):
    """Crossings of a constant or time-varying level (a list as long as time)."""
    levels = level if isinstance(level, list) else [level] * len(time)
    return vfcmeas.crossings(time, [v - l for v, l in zip(value, levels)], 0.0, edge)


def slope_at(time, value, at, centre, span):
    """dV/dt at time `at` from a quadratic least-squares fit to the samples of the one ramp that passes
    `centre` at `at`, within `span` of `centre` (contiguous samples around `at`)."""
    index = min(range(len(time)), key=lambda i: abs(time[i] - at))
    first = last = index
    while first > 0 and abs(value[first - 1] - centre) <= span:
        first -= 1
    while last < len(time) - 1 and abs(value[last + 1] - centre) <= span:
        last += 1
    points = [(time[i] - at, value[i]) for i in range(first, last + 1)]
    if len(points) < 5:
        raise MeasureError(f"{len(points)} samples on the ramp at {at:.6g} s, need 5")
    # normal equations of v = a + b t + c t^2, t in units of the ramp's span for conditioning
    scale = max(abs(t) for t, _ in points) or 1.0
    sums = [[0.0] * 4 for _ in range(3)]
    for t, v in points:
        u = t / scale
        row = [1.0, u, u * u]
        for r in range(3):
            for c in range(3):
                sums[r][c] += row[r] * row[c]
            sums[r][3] += row[r] * v
    for column in range(3):
        pivot = max(range(column, 3), key=lambda r: abs(sums[r][column]))
        sums[column], sums[pivot] = sums[pivot], sums[column]
        if abs(sums[column][column]) < 1e-30:
            raise MeasureError(f"the ramp at {at:.6g} s gives no slope")
        for r in range(3):
            if r != column:
                factor = sums[r][column] / sums[column][column]
                sums[r] = [a - factor * b for a, b in zip(sums[r], sums[column])]
    coefficient = [sums[r][3] / sums[r][r] for r in range(3)]
    return coefficient[1] / scale


def turn_heights(rise, fall, next_rise, up, down, next_up):
    """Heights of the ramps' turns over the mid level: the charge ramp through (rise, mid) at slope `up` meets the
    discharge ramp through (fall, mid) at slope -`down` at mid + high; that one meets the next charge ramp
    through (next_rise, mid) at slope `next_up` at mid - low. Returns (high, low). With a discharge ramp first
    (fall, rise, next fall and their slopes' sizes) it returns (low, high)."""
    if not rise < fall < next_rise or min(up, down, next_up) <= 0:
        raise MeasureError("the crossings are not in order, or a slope is not positive")
    high = up * down * (fall - rise) / (up + down)
    low = down * next_up * (next_rise - fall) / (down + next_up)
    return high, low


def ramp_cycle(run, v_mid, half, start, stop):
    """The last whole cycle of the timing node between start and stop: its last three mid-level crossings
    (rising, falling, rising, or falling, rising, falling), the slopes there, the turn heights, the decision
    delays at both thresholds, the period, and whether the output is high while charging.

    run is (time, vc, vhr, vlr, vsr, fout): the steering decision vsr = VS - VR is positive while charging. A
    delay runs from VC crossing the threshold as the comparator sees it to vsr crossing zero."""
    time, vc, vhr, vlr, vsr, fout = run
    marks = sorted([(t, "rise") for t in level_crossings(time, vc, v_mid, "rise") if start < t < stop]
                   + [(t, "fall") for t in level_crossings(time, vc, v_mid, "fall") if start < t < stop])
    if len(marks) < 3:
        raise MeasureError(f"{len(marks)} ramps through the window's mid between {start:.4g} and {stop:.4g} s, need 3")
    (first, kind), (second, other), (third, last) = marks[-3:]
    if not kind == last != other:
        raise MeasureError(f"the ramps at {first:.6g}, {second:.6g} and {third:.6g} s do not alternate")
    sign = 1 if kind == "rise" else -1
    span = SLOPE_SPAN * 2 * half
    slopes = [s * slope_at(time, vc, t, v_mid, span) for t, s in ((first, sign), (second, -sign), (third, sign))]
    # each turn from the straight ramps through the crossings on either side of it
    heights = turn_heights(first, second, third, *slopes)
    if kind == "rise":
        rise, fall, up, down = first, second, slopes[0], slopes[1]
        high, low = heights
        turn_h = [t for t in vfcmeas.crossings(time, vsr, 0.0, "fall") if first < t < second]
        turn_l = [t for t in vfcmeas.crossings(time, vsr, 0.0, "rise") if second < t < third]
    else:
        fall, rise, down, up = first, second, slopes[0], slopes[1]
        low, high = heights
        turn_l = [t for t in vfcmeas.crossings(time, vsr, 0.0, "rise") if first < t < second]
        turn_h = [t for t in vfcmeas.crossings(time, vsr, 0.0, "fall") if second < t < third]
    if len(turn_h) != 1 or len(turn_l) != 1:
        raise MeasureError(f"{len(turn_h)} and {len(turn_l)} decisions at the thresholds in the cycle from {first:.6g} s")
    # the delay: how far past the threshold VC has come at the decision, over the ramp's slope; the time from
    # VC passing the threshold (as the ramp would) to the decision, which an offset can make negative, even
    # where VC turns before reaching the threshold at a slow ramp. The thresholds as they stand just before
    # the decision kicks them (by 5 mV within 10 ns after it).
    delay_h = (sample_at(time, vc, turn_h[0]) - sample_at(time, vhr, turn_h[0] - KICK_LEAD)) / up
    delay_l = (sample_at(time, vlr, turn_l[0] - KICK_LEAD) - sample_at(time, vc, turn_l[0])) / down
    for delay, ramp in ((delay_h, half / up), (delay_l, half / down)):
        if not -0.2 * ramp < delay < ramp:
            raise MeasureError(f"a decision {1e9 * delay:.4g} ns from its threshold crossing")
    mid_charge = rise + 0.5 * half / up
    level = 0.5 * max(fout)
    fout_high = sample_at(time, fout, mid_charge) > level
    return {"rise": rise, "fall": fall, "up": up, "down": down, "high": high, "low": low,
            "delay_h": delay_h, "delay_l": delay_l, "period": third - first, "fout_high_charging": fout_high}


def sample_at(time, value, at):
    """Linear interpolation of a waveform at one time."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.6g} s lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            share = (at - time[index - 1]) / span if span > 0 else 1.0
            return value[index - 1] + share * (value[index] - value[index - 1])
    return value[-1]


def fit_delay(slope_a, delay_a, slope_b, delay_b):
    """t_d(S) = t0 + V_od / S through two (slope, delay) points: (t0, V_od)."""
    if slope_a <= 0 or slope_b <= 0 or slope_a == slope_b:
        raise MeasureError("the delay needs two different positive slopes")
    v_od = (delay_a - delay_b) / (1 / slope_a - 1 / slope_b)
    return delay_a - v_od / slope_a, v_od


def fit_edge(slope_a, rest_a, slope_b, rest_b):
    """The part of a turn's overshoot that the decision delay leaves, rest = v_e + S * t_st, through two
    (slope, rest) points: (v_e, t_st)."""
    if slope_a <= 0 or slope_b <= 0 or slope_a == slope_b:
        raise MeasureError("the edge needs two different positive slopes")
    t_st = (rest_a - rest_b) / (slope_a - slope_b)
    return rest_a - slope_a * t_st, t_st


# ---------------------------------------------------------------------------------------------------------
# the block benches' results, as the model's parameters

def dac_terms(folder):
    """From model_dac: the window at code 0, each single bit, 32 and 63, and V_L."""
    index, (window_all, v_l_all, pins) = read_pairs(os.path.join(folder, "model_dac.dat"), 3)
    steps = round((len(DAC_CODES) - 1) / DAC_STEP) + 1
    if len(index) != steps or any(abs(x - i * DAC_STEP) > 1e-6 for i, x in enumerate(index)):
        raise MeasureError(f"model_dac.dat: {len(index)} points, expected {steps} at steps of {DAC_STEP}")
    high = max(pins) / 63
    window = {}
    for step, code in enumerate(DAC_CODES):
        at = round(step / DAC_STEP)
        if high <= 0 or abs(pins[at] / high - code) > 1e-3:
            raise MeasureError(f"model_dac.dat: the trim pins read {pins[at] / high:.3f}, not code {code}")
        if code in window and abs(window[code] / window_all[at] - 1) > 1e-4:
            raise MeasureError(f"model_dac.dat: the window at code {code} differs on its return")
        window[code] = window_all[at]
    if any(window[a] >= window[b] for a, b in ((0, 1), (1, 2), (2, 4), (4, 8), (8, 16), (16, 32), (32, 63))):
        raise MeasureError("the window does not rise with the code")
    return {"window": window, "v_l_dac": v_l_all[0]}


def mdc_value(log, name):
    """One 'mdc NAME VALUE' line of model_dc's log."""
    found = re.findall(rf"(?m)^mdc {name} (\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"model_dc printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"model_dc: {name} = {found[0]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"model_dc: {name} = {found[0]}")
    return value


def dc_terms(folder, log):
    """From model_dc (its data files and its log): R_T, V_L and, at code 32, the currents at the window's mid
    against the input, their values at 10 and 90% of the window at 200 mV, and the V-to-I loop's error."""
    r_t, v_l, window = mdc_value(log, "r_t"), mdc_value(log, "v_l"), mdc_value(log, "window")
    if not 1e5 < r_t < 1e7:
        raise MeasureError(f"R_T = {r_t:.4g} Ohm")
    if not 0.05 < window < 0.5:
        raise MeasureError(f"the window is {window:.4g} V")
    terms = {"r_t": r_t, "v_l": v_l}
    for name, plan, sign in (("up", DC_UP, 1), ("dn", DC_DN, -1)):
        index, (vc, current, vsr, verr, vhr, vlr, vin) = read_pairs(os.path.join(folder, f"model_dc_{name}.dat"), 7)
        steps = round((len(plan) - 1) / DC_STEP) + 1
        if len(index) != steps or any(abs(x - i * DC_STEP) > 1e-6 for i, x in enumerate(index)):
            raise MeasureError(f"model_dc_{name}.dat: {len(index)} points, expected {steps} at steps of {DC_STEP}")
        for point, x in enumerate(vsr):
            if sign * x < 0.1:
                raise MeasureError(f"model_dc_{name}.dat: the comparator is not "
                                   f"{'charging' if sign > 0 else 'discharging'} at point {point}")
        found = {}
        for whole, (hold, level) in enumerate(plan):
            point = round(whole / DC_STEP)
            expect = v_l + hold * window
            if abs(vin[point] - level) > 1e-4:
                raise MeasureError(f"model_dc_{name}.dat: point {point} is at {vin[point]:g} V in, not {level:g} V")
            if abs(vc[point] - expect) > 1e-3 * window:
                raise MeasureError(f"model_dc_{name}.dat: the node is at {vc[point]:.4g} V, not {expect:.4g} V")
            key = (hold, round(1e3 * level))
            value = (sign * current[point], verr[point])
            # the 200 mV mid is held twice, before and after the hold's excursion to 10 and 90%
            if key in found and abs(value[0] / found[key][0] - 1) > 1e-4:
                raise MeasureError(f"model_dc_{name}.dat: the current at {level:g} V differs after the excursion")
            found.setdefault(key, value)
        terms[f"i_{name}"] = [found[0.5, round(1e3 * vin)][0] for vin in DC_INPUTS]
        terms[f"i_{name}_lo"] = found[0.1, 200][0]
        terms[f"i_{name}_hi"] = found[0.9, 200][0]
        if name == "up":
            terms["verr"] = [found[0.5, round(1e3 * vin)][1] for vin in DC_INPUTS]
    if any(i <= 0 for i in terms["i_up"] + terms["i_dn"]):
        raise MeasureError("a timing current is not positive")
    return terms


def dac_min_step(weights):
    """The least step of k between adjacent codes, k(c + 1) - k(c) for c = 0..62 from the six bit weights (LSB
    first), in units of the mean step (the sum of the weights over 63): (steps, code c where it lies)."""
    if len(weights) != 6:
        raise MeasureError(f"{len(weights)} bit weights, need 6")
    lsb = sum(weights) / 63
    if not lsb > 0:
        raise MeasureError("the bit weights do not add up to a positive range")
    worst = None
    for code in range(63):
        step = sum(w * (((code + 1) >> b & 1) - (code >> b & 1)) for b, w in enumerate(weights)) / lsb
        if worst is None or step < worst[0]:
            worst = (step, code)
    return worst


def mean_between(time, value, start, stop):
    """The mean of a waveform from start to stop (trapezoids, the ends interpolated)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start:.6g} .. {stop:.6g} s lies outside the waveform")
    total = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        lo, hi = max(t0, start), min(t1, stop)
        if hi > lo:
            v0, v1 = value[index - 1], value[index]
            at = [v0 + (v1 - v0) * (t - t0) / (t1 - t0) for t in (lo, hi)]
            total += 0.5 * (at[0] + at[1]) * (hi - lo)
    return total / (stop - start)


def cap_terms(folder, v_l, window):
    """From model_cap: the timing node's capacitance while charging and while discharging, each the mean over
    CAP_SPAN of the window, from one pass up and one down in that state: C = (i_down - i_up) / (S_up + S_down)
    with i the mean held current out of the node over the pass and S the pass's slope. Also the mean dc
    current into the node, (i_up S_down + i_down S_up) / (S_up + S_down), which must be positive while
    charging and negative while discharging."""
    time, (vc, current, vsr) = vfcmeas.read_columns(os.path.join(folder, "model_cap.dat"), 3)
    low, high = (v_l + share * window for share in CAP_SPAN)
    found = {(level, edge): vfcmeas.crossings(time, vc, level, edge)
             for level in (low, high) for edge in ("rise", "fall")}
    counts = tuple(len(found[key]) for key in ((low, "rise"), (high, "rise"), (high, "fall"), (low, "fall")))
    if counts != (3, 3, 2, 2):
        raise MeasureError(f"model_cap.dat: the node crosses the span's ends {counts} times (rise low, rise high, "
                           f"fall high, fall low), not (3, 3, 2, 2)")
    passes = {"ch": ((found[low, "rise"][0], found[high, "rise"][0]), (found[high, "fall"][0], found[low, "fall"][0])),
              "dn": ((found[low, "rise"][2], found[high, "rise"][2]), (found[high, "fall"][1], found[low, "fall"][1]))}
    span = high - low
    terms = {}
    for name, sign in (("ch", 1), ("dn", -1)):
        means, slopes = [], []
        for start, stop in passes[name]:
            if not start < stop:
                raise MeasureError(f"model_cap.dat: a pass ends at {stop:.6g} s before it starts")
            state = [v for t, v in zip(time, vsr) if start <= t <= stop]
            if not state or min(sign * v for v in state) < 0.1:
                raise MeasureError(f"model_cap.dat: the comparator is not "
                                   f"{'charging' if sign > 0 else 'discharging'} on the pass from {start:.6g} s")
            means.append(mean_between(time, current, start, stop))
            slopes.append(span / (stop - start))
        (i_up, i_down), (s_up, s_down) = means, slopes
        terms[f"c_{name}"] = (i_down - i_up) / (s_up + s_down)
        terms[f"i_{name}"] = (i_up * s_down + i_down * s_up) / (s_up + s_down)
        if not terms[f"c_{name}"] > 0 or sign * terms[f"i_{name}"] <= 0:
            raise MeasureError(f"model_cap.dat: C = {terms[f'c_{name}']:.4g} F, dc current {terms[f'i_{name}']:.4g} A "
                               f"while {'charging' if sign > 0 else 'discharging'}")
    return terms


def timing_run_length(window, up, down):
    """(tstep, tstop) of a model_timing run whose ramps rise at `up` and fall at `down` (V/s): it starts 20 mV
    under V_L, turns at V_H, V_L and V_H, and ends three quarters of the window down the next discharge ramp,
    so that the cycle from the first discharge ramp's mid to the next lies inside with the slope fit's samples."""
    period = window / up + window / down
    return period / SAMPLES_PER_PERIOD, 1.04 * ((2 * window + 0.02) / up + 1.8 * window / down)


def timing_terms(folder, level, v_mid, half):
    """From model_timing at one input level: its last whole cycle (ramp_cycle)."""
    time, columns = vfcmeas.read_columns(os.path.join(folder, f"model_timing_{round(1e3 * level)}mv.dat"), 5)
    return ramp_cycle((time, *columns), v_mid, half, time[0], time[-1])


def parameters(dc, cap, timing, condition):
    """The model's parameters (name -> value, SI) and the figures behind them, from model_dc and model_dac
    (dc), model_cap (cap) and model_timing at each of LEVELS (timing)."""
    inputs = DC_INPUTS
    r_t = dc["r_t"]
    i_t = [(vin - err) / r_t for vin, err in zip(inputs, dc["verr"])]
    window = dc["window"]
    w32 = window[32]
    k = {code: w / w32 for code, w in window.items()}
    params = {"vdd": condition[0], "temp": condition[1], "r_t": r_t, "v_l": dc["v_l"], "iref_rth": w32,
              "k_base": k[0]}
    for bit in range(6):
        params[f"k_b{bit}"] = k[1 << bit] - k[0]
    # superposition of the bits against code 63
    dac_err = params["k_base"] + sum(params[f"k_b{b}"] for b in range(6)) - k[63]
    min_step, min_step_code = dac_min_step([params[f"k_b{b}"] for b in range(6)])
    at = {level: inputs.index(level) for level in LEVELS}
    at200 = at[0.2]
    for name in ("up", "dn"):
        # relative change of the current per volt of the node, from 10% to 90% of the window at 200 mV
        params["g_ch" if name == "up" else "g_dn"] = ((dc[f"i_{name}_hi"] - dc[f"i_{name}_lo"])
                                                      / (0.8 * w32 * dc[f"i_{name}"][at200]))
    params["c_ch"], params["c_dn"] = cap["c_ch"], cap["c_dn"]
    low, slow, fast = (timing[level] for level in sorted(LEVELS))
    half = 0.5 * w32
    for side, delay, slope, height in (("h", "delay_h", "up", "high"), ("l", "delay_l", "down", "low")):
        # the comparator's delay from the 200 and 400 mV slopes; what the turn's overshoot leaves beyond
        # S t_d(S) at all three slopes, as a line in S each side of the 200 mV slope
        t0, v_od = fit_delay(slow[slope], slow[delay], fast[slope], fast[delay])
        rest = {level: one[height] - half - one[slope] * (t0 + v_od / one[slope]) for level, one in timing.items()}
        v_e, t_st = fit_edge(slow[slope], rest[0.2], fast[slope], rest[0.4])
        v_e_lo, t_st_lo = fit_edge(low[slope], rest[min(LEVELS)], slow[slope], rest[0.2])
        params.update({f"t0_{side}": t0, f"vod_{side}": v_od, f"tst_{side}": t_st, f"ve_{side}": v_e,
                       f"tst_{side}_lo": t_st_lo, f"ve_{side}_lo": v_e_lo, f"s_{side}_mid": slow[slope]})
    params["n_grid"] = len(inputs)
    for index, vin in enumerate(inputs):
        params[f"grid_vin_{index}"] = vin
        params[f"grid_verr_{index}"] = dc["verr"][index]
        params[f"grid_ach_{index}"] = dc["i_up"][index] / i_t[index]
        params[f"grid_adn_{index}"] = dc["i_dn"][index] / i_t[index]
    figures = {
        "window_v": w32,
        "v_l_v": dc["v_l"],
        "r_t_kohm": r_t / 1e3,
        "it_na": 1e9 * i_t[at200],
        "ich_na": 1e9 * dc["i_up"][at200],
        "idn_na": 1e9 * dc["i_dn"][at200],
        "c_ch_pf": 1e12 * params["c_ch"],
        "c_dn_pf": 1e12 * params["c_dn"],
    }
    # the timing bench's own C: model_dc's current at the window's mid over the ramp's slope there
    for level in sorted(LEVELS, reverse=True):
        one, mv = timing[level], round(1e3 * level)
        for name, current, slope in (("ch", "i_up", "up"), ("dn", "i_dn", "down")):
            ramp = dc[current][at[level]] / one[slope]
            figures[f"c_{name}_ramp_{mv}mv_err_pct"] = 100 * (ramp / params[f"c_{name}"] - 1)
    for level in sorted(LEVELS, reverse=True):
        one, mv = timing[level], round(1e3 * level)
        figures[f"delay_h_{mv}mv_ns"] = 1e9 * one["delay_h"]
        figures[f"delay_l_{mv}mv_ns"] = 1e9 * one["delay_l"]
        figures[f"excursion_{mv}mv_v"] = one["high"] + one["low"]
    figures.update({
        "dac_superposition_err_pct": 100 * dac_err,
        "k_code0": k[0],
        "k_code63": k[63],
        "dac_min_step_lsb": min_step,
        "dac_min_step_code": min_step_code,
        "fout_high_charging": int(slow["fout_high_charging"]),
    })
    if not all(one["fout_high_charging"] for one in timing.values()):
        raise MeasureError("the output is not high while the node charges, as the model assumes")
    for name in ("t0_h", "vod_h", "tst_h", "ve_h", "tst_h_lo", "ve_h_lo",
                 "t0_l", "vod_l", "tst_l", "ve_l", "tst_l_lo", "ve_l_lo"):
        unit, scale = ("ns", 1e9) if name.startswith("t") else ("mv", 1e3)
        figures[f"{name}_{unit}"] = scale * params[name]
    return params, figures


def write_params(path, params, note):
    with open(path, "w") as handle:
        handle.write(f"# pievfc_model parameters: {note}\n")
        handle.write("# written by scripts/model.py from benches/blocks/model_dc.sp, model_dac.sp, model_cap.sp and "
                     "model_timing.sp; SI units\n")
        for name, value in params.items():
            handle.write(f"{name} = {value:.12g}\n")


def read_params(path):
    """A parameter file as the model reads it (the same rules: 'name = value', '#' comments)."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            body = line.split("#", 1)[0].strip()
            if not body:
                continue
            match = re.fullmatch(r"(\S+)\s+=\s+(\S+)", body)
            if not match:
                raise MeasureError(f"{path}:{number}: not 'name = value'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: {match.group(2)} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: not finite")
            found[match.group(1)] = value
    return found


# ---------------------------------------------------------------------------------------------------------
# simulators

def spice_env():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set: run inside a signoff command bench")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def header_at(header, folder, vdd=None, temp=None):
    """The run's header with another supply and/or temperature (None keeps the run's)."""
    text = open(header).read()
    if vdd is None and temp is None:
        return header
    for key, value, pattern in (("vdd", vdd, r"(?m)^\.param\s+vdd\s*=.*$"), ("temp", temp, r"(?m)^\.temp\s.*$")):
        if value is None:
            continue
        if len(re.findall(pattern, text)) != 1:
            raise MeasureError(f"the header sets {key} not exactly once")
        text = re.sub(pattern, f".param vdd={value:g}" if key == "vdd" else f".temp {value:g}", text)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def ngspice(folder, name, header, netlist, body, params="", timeout=TIMEOUT):
    """Run one deck in `folder`: the header, the netlist signoff supplies (its cells come first, so the bench's
    own copies are ignored), the bench, then `params` (.param lines). ngspice's CPU seconds go to stderr."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.abspath(os.path.join(folder, name + ".sp"))
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n.include {header}\n.include {netlist}\n.include {body}\n{params}.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice timed out on {deck}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"ngspice {name}: {cpu:.1f} s cpu", file=sys.stderr)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|no such vector|fatal", log):
        raise MeasureError(f"ngspice failed on {deck}: see {name}.log")
    return log


def spice_params(**values):
    """.param lines for a deck, one a value."""
    return "".join(f".param {name}={value:.9g}\n" for name, value in values.items())


def extract(folder, header, netlist, condition):
    """The block benches in `folder`, each after the ones whose results it takes; writes the parameter file
    there; returns (path, figures, {level: model_timing's cycle})."""
    blocks = os.path.join(ROOT, "benches", "blocks")
    log = ngspice(folder, "model_dc", header, netlist, os.path.join(blocks, "model_dc.sp"))
    dc = dc_terms(folder, log)
    ngspice(folder, "model_dac", header, netlist, os.path.join(blocks, "model_dac.sp"))
    dc.update(dac_terms(folder))
    window, v_l = dc["window"][32], dc["v_l"]
    i_t = {level: (level - dc["verr"][DC_INPUTS.index(level)]) / dc["r_t"] for level in LEVELS}
    at200 = DC_INPUTS.index(0.2)
    ngspice(folder, "model_cap", header, netlist, os.path.join(blocks, "model_cap.sp"),
            spice_params(it=i_t[0.2], vl=v_l, win=window, slope=dc["i_up"][at200] / C_GUESS, tsettle=CAP_SETTLE))
    cap = cap_terms(folder, v_l, window)
    timing = {}
    for level in LEVELS:
        index = DC_INPUTS.index(level)
        tstep, tstop = timing_run_length(window, dc["i_up"][index] / cap["c_ch"], dc["i_dn"][index] / cap["c_dn"])
        name = f"model_timing_{round(1e3 * level)}mv"
        written = os.path.join(folder, "model_timing.dat")
        if os.path.exists(written):
            os.remove(written)
        ngspice(folder, name, header, netlist, os.path.join(blocks, "model_timing.sp"),
                spice_params(it=i_t[level], vl=v_l, tstep=tstep, tstop=tstop))
        if not os.path.exists(written):
            raise MeasureError(f"{name} wrote no waveform")
        os.replace(written, os.path.join(folder, name + ".dat"))
        timing[level] = timing_terms(folder, level, v_l + 0.5 * window, 0.5 * window)
    params, figures = parameters(dc, cap, timing, condition)
    path = os.path.join(folder, PARAMS_NAME)
    write_params(path, params, f"{condition[0]:g} V, {condition[1]:g} C")
    return path, figures, timing


def run_model(params, folder, code=32, vin_lo=0.2, vin_hi=None, points=1, periods=8):
    """The model in Icarus at one code over evenly spaced inputs: [(vin, f_hz), ...]."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "model_sweep.vvp")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    done = subprocess.run(["iverilog", "-g2012", "-o", image, f'-DPIEVFC_PARAMS="{os.path.abspath(params)}"',
                           MODEL, SWEEP_BENCH], capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stdout}{done.stderr}")
    vin_hi = vin_lo if vin_hi is None else vin_hi
    done = subprocess.run(["vvp", "-n", image, f"+code={code}", f"+vin_lo={vin_lo!r}", f"+vin_hi={vin_hi!r}",
                           f"+points={points}", f"+periods={periods}"], capture_output=True, text=True, timeout=600)
    return parse_model_output(done.returncode, done.stdout + done.stderr, code, points)


def parse_model_output(returncode, text, code, points):
    """The sweep bench's 'point VIN CODE FREQ' lines; anything else from it, a fatal or a count short fails."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "point" and len(words) == 4:
            try:
                vin, at, freq = float(words[1]), int(words[2]), float(words[3])
            except ValueError:
                raise MeasureError(f"model: unparsed line: {line}") from None
            if at != code or not math.isfinite(freq) or freq <= 0:
                raise MeasureError(f"model: bad point: {line}")
            found.append((vin, freq))
        elif "$finish called" in line:
            continue
        else:
            raise MeasureError(f"model: {line}")
    if returncode != 0:
        raise MeasureError(f"model: vvp exited with {returncode}")
    if len(found) != points:
        raise MeasureError(f"model: {len(found)} points, expected {points}")
    return found


def transistor_f200(folder, header, netlist):
    """The whole converter at 200 mV, code 32: the conv bench, measured as its post script does."""
    ngspice(folder, "conv", header, netlist, os.path.join(ROOT, "benches", "conv.sp"))
    return vfcmeas.conv_frequency(os.path.join(folder, "fout.dat"))


def error_pct(model, spice):
    if spice <= 0:
        raise MeasureError("the transistor frequency is not positive")
    return 100 * (model - spice) / spice


# ---------------------------------------------------------------------------------------------------------
# commands

def bench():
    header, netlist, folder = spice_env()
    condition = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    path, figures, timing = extract(folder, header, netlist, condition)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # the model at each level against the timing bench's own cycle there (its C from model_cap)
    for level in sorted(LEVELS, reverse=True):
        f_level = run_model(path, folder, vin_lo=level)[0][1]
        print(f"f_model_vs_timing_{round(1e3 * level)}mv_pct = {error_pct(f_level, 1 / timing[level]['period']):.4g}")
    f_model = run_model(path, folder)[0][1]
    f_spice = transistor_f200(folder, header, netlist)
    print(f"f_model_khz = {f_model / 1e3:.6g}")
    print(f"f_spice_khz = {f_spice / 1e3:.6g}")
    print(f"f_err_pct = {error_pct(f_model, f_spice):.4g}")


def view_of(run):
    """Which netlist the run simulated, from the netlist files signoff wrote: schematic or extracted."""
    folder = os.path.join(run, "netlists")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such folder")
    names = [name for name in os.listdir(folder) if name.endswith(".spice")]
    if not names:
        raise MeasureError(f"{folder}: no netlists")
    return "schematic" if all(name.endswith(".schematic.spice") for name in names) else "extracted"


def sweep_temperature(args):
    """One temperature of the sweep (a worker): parameters from the block benches, then the model."""
    temp, base, header, netlist, vdd, params = args
    work = os.path.join(base, f"t{temp:g}".replace("-", "m"))
    os.makedirs(work, exist_ok=True)
    if params is None:
        params, _, _ = extract(work, header_at(header, work, None, temp), netlist, (vdd, temp))
    points = run_model(params, work, vin_lo=0.025, vin_hi=0.4, points=SWEEP_POINTS)
    f200 = run_model(params, work, vin_lo=0.2)[0][1]
    return temp, points, f200


def sweep(argv):
    parser = argparse.ArgumentParser(prog="model.py sweep")
    parser.add_argument("run", help="build/signoff/NAME.sim.model, from signoff sim ... model --corner CORNER")
    parser.add_argument("corner")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "sweep"))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= 2:
        raise MeasureError("at most 2 jobs")
    run = os.path.abspath(options.run)
    folder = os.path.join(run, "spec", "model", options.corner)
    header, netlist = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
    own = os.path.join(folder, PARAMS_NAME)
    for path in (header, netlist, own, os.path.join(run, "spice", ".spiceinit")):
        if not os.path.exists(path):
            raise MeasureError(f"{path}: no such file; run signoff sim CONFIG model --corner {options.corner} first")
    os.environ["SPICE_USERINIT_DIR"] = os.path.join(run, "spice")
    view = view_of(run)
    mine = read_params(own)
    vdd, here = mine["vdd"], mine["temp"]
    base = os.path.join(options.out, options.corner)
    os.makedirs(base, exist_ok=True)
    jobs = [(temp, base, header, netlist, vdd, own if temp == here else None) for temp in SWEEP_TEMPS]
    if here not in SWEEP_TEMPS:
        raise MeasureError(f"the corner's temperature {here:g} C is not among the sweep's")
    with concurrent.futures.ProcessPoolExecutor(max_workers=options.jobs) as pool:
        results = sorted(pool.map(sweep_temperature, jobs))
    netlist = "the drawn core extracted, other blocks schematic" if view == "extracted" else "every block schematic"
    label = f"model, parameters from block benches ({netlist}) at {options.corner}"
    rows, nl, f200 = [], {}, {}
    for temp, points, freq in results:
        nl[temp] = vfcmeas.nonlinearity_pct_fs([p[0] for p in points], [p[1] for p in points])
        f200[temp] = freq
        offset, slope = vfcmeas.fit_line([p[0] for p in points], [p[1] for p in points])
        full = offset + slope * 0.4
        for vin, freq_hz in points:
            rows.append({"source": "model", "params_from": view, "corner": options.corner, "vdd_v": vdd,
                         "temp_c": temp, "code": 32, "vin_v": f"{vin:.6g}", "f_hz": f"{freq_hz:.9g}",
                         "lsq_err_pct_fs": f"{100 * (freq_hz - offset - slope * vin) / full:.5g}"})
    if 27.0 not in f200:
        raise MeasureError("no point at 27 C for the drift's reference")
    drift = vfcmeas.box_drift_ppm(list(f200), list(f200.values()), f200[27.0])
    path = os.path.join(options.out, f"model_{options.corner}.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"# {label}; {vdd:g} V; code 32; {SWEEP_POINTS} inputs 25..400 mV; {len(SWEEP_TEMPS)} temperatures")
    for temp in sorted(f200):
        print(f"{temp:6g} C: f_200mv_khz = {f200[temp] / 1e3:.6g}  nl_pct_fs = {nl[temp]:.4g}")
    print(f"model nl_pct_fs = {nl[here]:.4g}  (at {here:g} C, the corner's temperature)")
    print(f"model nl_worst_pct_fs = {max(nl.values()):.4g}  (at {max(nl, key=nl.get):g} C)")
    print(f"model drift_ppm_c = {drift:.4g}  (box, 200 mV, code 32, reference f at 27 C)")
    print(f"points: {path}")


def staircase(path):
    """The nl bench's printed frequencies (post.log): {input in V: f in Hz}; a line it can not read fails."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            match = re.fullmatch(r"f_(\d+)mv_khz", words[0])
            if match and len(words) == 3 and words[1] == "=":
                try:
                    freq = float(words[2])
                except ValueError:
                    raise MeasureError(f"{path}: unparsed line: {line.strip()}") from None
                if not math.isfinite(freq) or freq <= 0:
                    raise MeasureError(f"{path}: not a frequency: {line.strip()}")
                found[int(match.group(1)) / 1e3] = 1e3 * freq
            elif words[0] != "nl_pct_fs":
                raise MeasureError(f"{path}: unparsed line: {line.strip()}")
    if len(found) < 3:
        raise MeasureError(f"{path}: {len(found)} input levels, expected the staircase")
    return found


def against(argv):
    if len(argv) != 1:
        raise SystemExit("usage: model.py against RUN")
    run = os.path.abspath(argv[0])
    print(f"# the model (parameters from the model bench) against the transistors' nl staircase, code 32; "
          f"run {run}")
    worst = None
    for corner in ("tt", "ss", "ff"):
        params = os.path.join(run, "spec", "model", corner, PARAMS_NAME)
        if not os.path.exists(params):
            raise MeasureError(f"{params}: no such file")
        spice = staircase(os.path.join(run, "spec", "nl", corner, "post.log"))
        points = []
        for vin in sorted(spice):
            (_, freq), = run_model(params, os.path.join(ROOT, "build", "against", corner, f"{vin:g}"), vin_lo=vin)
            err = error_pct(freq, spice[vin])
            taken = "taken" if any(abs(vin - level) < 1e-9 for level in LEVELS) else "not taken"
            print(f"{corner} {1e3 * vin:5.0f} mV: f_model_khz = {freq / 1e3:.6g}  f_spice_khz = "
                  f"{spice[vin] / 1e3:.6g}  err_pct = {err:+.3f}  (timing terms {taken} here)")
            if taken == "not taken" and (worst is None or abs(err) > abs(worst[0])):
                worst = (err, corner, vin)
            points.append((vin, freq))
        inputs = [vin for vin, _ in points]
        print(f"{corner} nl_pct_fs: model = {vfcmeas.nonlinearity_pct_fs(inputs, [f for _, f in points]):.4g}  "
              f"transistors = {vfcmeas.nonlinearity_pct_fs(inputs, [spice[vin] for vin in inputs]):.4g}")
    print(f"worst err_pct at an input the terms were not taken at = {worst[0]:+.3f} "
          f"({worst[1]}, {1e3 * worst[2]:g} mV)")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("bench", "sweep", "against"):
        raise SystemExit(__doc__)
    if argv[1] == "bench":
        if len(argv) != 2:
            raise SystemExit("usage: model.py bench")
        bench()
    elif argv[1] == "against":
        against(argv[2:])
    else:
        sweep(argv[2:])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(1)
