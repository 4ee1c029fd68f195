"""The real-number model (model/pievfc_model.sv): its parameters from block benches, its check against the
transistors, and its sweeps.

    python3 scripts/model.py bench
        the signoff command bench `model`: the block benches at the run's corner give the parameter file
        (SIGNOFF_DIR/model_params.txt); the model in Icarus and the whole converter in ngspice at 200 mV,
        code 32; prints f_err_pct (model against transistors) and the model's own figures
    python3 scripts/model.py params FILE [--vdd V] [--temp T]
        the parameter file at the run's process and another supply or temperature (the trim condition:
        --vdd 1.2 --temp 27), inside a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)
    python3 scripts/model.py against RUN
        RUN is a sign-off run folder (build/signoff/pievfc) holding the model and nl benches: the model,
        with each corner's parameter file, at every input of that corner's nl staircase, against the
        transistors' frequency there; 50, 200 and 400 mV are the levels the timing terms were taken at,
        the other six are not
    python3 scripts/model.py sweep RUN CORNER [--out build/sweep]
        make sweep: RUN is the folder of `signoff sim ... model --corner CORNER`; the model over 25..400 mV
        and -20..85 C at the corner's process and supply, with parameters from the block benches at each
        temperature; prints the nonlinearity and the drift, and writes the points (CSV)

Block benches (benches/blocks/): model_dc.sp holds the timing node and reads the currents and R_T;
model_dac.sp reads the window at code 0, each bit and 63; model_tran.sp lets the converter run at 400, 200
and 50 mV and gives the ramps' slopes, their excursion and the comparator's delays. Every term is measured
as the model's equation uses it. Figures printed here are the model's (f_model_*, and the parameters behind
it, from the block benches on the netlist signoff supplies) or the transistors' (f_spice_khz).
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import simcache  # noqa: E402
import vfcmeas  # noqa: E402
from vfcmeas import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "pievfc_model.sv")
SWEEP_BENCH = os.path.join(ROOT, "model", "pievfc_model_sweep.sv")
PARAMS_NAME = "model_params.txt"

# model_dc.sp: the input grid of its inner sweep, and its holds in units of the window (charging, then
# discharging); model_dac.sp: the code held at each whole index of its sweep (step 0.05)
DC_INPUTS = [0.025 * (index + 1) for index in range(16)]
DC_HOLDS_UP = (-0.3, 0.1, 0.5, 0.9)
DC_HOLDS_DN = (0.9, 0.5, 0.1)
DAC_CODES = (32, 0, 1, 0, 2, 0, 4, 0, 8, 0, 16, 63, 32)
DAC_STEP = 0.05
# model_tran.sp: the input levels, and how far the last two periods of a level may differ
TRAN_LEVELS = (0.4, 0.2, 0.05)
SETTLED = 1e-3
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
    through (next_rise, mid) at slope `next_up` at mid - low. Returns (high, low)."""
    if not rise < fall < next_rise or min(up, down, next_up) <= 0:
        raise MeasureError("the ramps are not in the order charge, discharge, charge, or a slope is not positive")
    high = up * down * (fall - rise) / (up + down)
    low = down * next_up * (next_rise - fall) / (down + next_up)
    return high, low


def ramp_cycle(run, v_mid, half, start, stop):
    """The last whole cycle of the timing node between start and stop: mid-level crossings rising, falling and
    rising again, the slopes there, the turn heights, the decision delays at both thresholds, the period and the
    one before it, and whether the output is high while charging.

    run is (time, vc, vhr, vlr, vsr, fout): the steering decision vsr = VS - VR is positive while charging. A
    delay runs from VC crossing the threshold as the comparator sees it to vsr crossing zero."""
    time, vc, vhr, vlr, vsr, fout = run
    rises = [t for t in level_crossings(time, vc, v_mid, "rise") if start < t < stop]
    falls = [t for t in level_crossings(time, vc, v_mid, "fall") if start < t < stop]
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} charge ramps between {start:.4g} and {stop:.4g} s, need 3")
    rise, next_rise, before = rises[-2], rises[-1], rises[-3]
    inside = [t for t in falls if rise < t < next_rise]
    if len(inside) != 1:
        raise MeasureError(f"{len(inside)} discharge ramps in one cycle")
    fall = inside[0]
    up = slope_at(time, vc, rise, v_mid, SLOPE_SPAN * 2 * half)
    down = -slope_at(time, vc, fall, v_mid, SLOPE_SPAN * 2 * half)
    next_up = slope_at(time, vc, next_rise, v_mid, SLOPE_SPAN * 2 * half)
    high, low = turn_heights(rise, fall, next_rise, up, down, next_up)
    # the delay: how far past the threshold VC has come at the decision, over the ramp's slope; the time from
    # VC passing the threshold (as the ramp would) to the decision, which an offset can make negative, even
    # where VC turns before reaching the threshold at a slow ramp
    turn_h = [t for t in vfcmeas.crossings(time, vsr, 0.0, "fall") if rise < t < fall]
    turn_l = [t for t in vfcmeas.crossings(time, vsr, 0.0, "rise") if fall < t < next_rise]
    if len(turn_h) != 1 or len(turn_l) != 1:
        raise MeasureError(f"{len(turn_h)} and {len(turn_l)} decisions at the thresholds in the cycle from {rise:.6g} s")
    # the thresholds as they stand just before the decision kicks them (by 5 mV within 10 ns after it)
    delay_h = (sample_at(time, vc, turn_h[0]) - sample_at(time, vhr, turn_h[0] - KICK_LEAD)) / up
    delay_l = (sample_at(time, vlr, turn_l[0] - KICK_LEAD) - sample_at(time, vc, turn_l[0])) / down
    for delay, span in ((delay_h, fall - rise), (delay_l, next_rise - fall)):
        if not -0.1 * span < delay < 0.5 * span:
            raise MeasureError(f"a decision {1e9 * delay:.4g} ns from its threshold crossing")
    mid_charge = rise + 0.5 * half / up
    level = 0.5 * max(fout)
    fout_high = sample_at(time, fout, mid_charge) > level
    return {"rise": rise, "fall": fall, "next_rise": next_rise, "up": up, "down": down, "next_up": next_up,
            "high": high, "low": low, "delay_h": delay_h, "delay_l": delay_l, "period": next_rise - rise,
            "period_before": rise - before, "fout_high_charging": fout_high}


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


def on_grid(xs, ys, x):
    """Linear interpolation with the end segments extended (as the model does)."""
    index = 0
    while index < len(xs) - 2 and x > xs[index + 1]:
        index += 1
    x0, x1, y0, y1 = xs[index], xs[index + 1], ys[index], ys[index + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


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
    against the input, their change over the window, and the V-to-I loop's error."""
    r_t, v_l, window = mdc_value(log, "r_t"), mdc_value(log, "v_l"), mdc_value(log, "window")
    if not 1e5 < r_t < 1e7:
        raise MeasureError(f"R_T = {r_t:.4g} Ohm")
    if not 0.05 < window < 0.5:
        raise MeasureError(f"the window is {window:.4g} V")
    count = len(DC_INPUTS)
    terms = {"r_t": r_t, "v_l": v_l}
    for name, holds, sign in (("up", DC_HOLDS_UP, 1), ("dn", DC_HOLDS_DN, -1)):
        # the hold is the inner sweep, the input the outer (rising while charging, falling while
        # discharging): point = input index * len(holds) + hold index
        inputs = DC_INPUTS if sign > 0 else DC_INPUTS[::-1]
        _, (vc, current, vsr, verr, vhr, vlr, vin) = read_pairs(os.path.join(folder, f"model_dc_{name}.dat"), 7)
        if len(vin) != len(holds) * count:
            raise MeasureError(f"model_dc_{name}.dat: {len(vin)} points, expected {len(holds) * count}")
        for index, x in enumerate(vin):
            if abs(x - inputs[index // len(holds)]) > 1e-4:
                raise MeasureError(f"model_dc_{name}.dat: point {index} is at {x:g} V in")
            if sign * vsr[index] < 0.1:
                raise MeasureError(f"model_dc_{name}.dat: the comparator is not "
                                   f"{'charging' if sign > 0 else 'discharging'} at point {index}")
            expect = v_l + holds[index % len(holds)] * window
            if abs(vc[index] - expect) > 1e-3 * window:
                raise MeasureError(f"model_dc_{name}.dat: the node is at {vc[index]:.4g} V, not {expect:.4g} V")

        def at(hold, column):
            """One hold's points in the order of DC_INPUTS."""
            points = column[holds.index(hold)::len(holds)]
            return points if sign > 0 else points[::-1]

        terms[f"i_{name}"] = [sign * i for i in at(0.5, current)]
        terms[f"i_{name}_lo"] = [sign * i for i in at(0.1, current)]
        terms[f"i_{name}_hi"] = [sign * i for i in at(0.9, current)]
        if name == "up":
            terms["verr"] = at(0.5, verr)
    if any(i <= 0 for i in terms["i_up"] + terms["i_dn"]):
        raise MeasureError("a timing current is not positive")
    return terms


def tran_terms(folder, v_mid, half):
    """From model_tran: at each input level the last whole cycle (ramp_cycle)."""
    time, columns = read_pairs(os.path.join(folder, "model_tran.dat"), 6)
    vc, vhr, vlr, vsr, vin, fout = columns
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError("model_tran.dat: time runs backwards")
    stretches = vfcmeas.plateaus(time, vin, step=1e-3, shortest=5e-6)
    found = {}
    for level in TRAN_LEVELS:
        match = [one for one in stretches if abs(one[0] - level) < 2e-3]
        if len(match) != 1:
            raise MeasureError(f"model_tran.dat: no single stretch at {level} V")
        _, start, stop = match[0]
        cycle = ramp_cycle((time, vc, vhr, vlr, vsr, fout), v_mid, half, start, stop)
        if abs(cycle["period"] / cycle["period_before"] - 1) > SETTLED:
            raise MeasureError(f"at {level} V the last two periods differ by "
                               f"{100 * (cycle['period'] / cycle['period_before'] - 1):.3g}%: not settled")
        found[level] = cycle
    return found


def parameters(dc, tran, condition):
    """The model's parameters (name -> value, SI) and the figures behind them."""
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
    at200 = inputs.index(0.2)
    for name in ("up", "dn"):
        # relative change of the current per volt of the node, from 10% to 90% of the window at 200 mV
        params["g_ch" if name == "up" else "g_dn"] = ((dc[f"i_{name}_hi"][at200] - dc[f"i_{name}_lo"][at200])
                                                      / (0.8 * w32 * dc[f"i_{name}"][at200]))
    low, slow, fast = tran[0.05], tran[0.2], tran[0.4]
    # effective capacitance: the current at the window's mid over the ramp's slope there, at 200 mV
    params["c_ch"] = dc["i_up"][at200] / slow["up"]
    params["c_dn"] = dc["i_dn"][at200] / slow["down"]
    half = 0.5 * w32
    for side, delay, slope, height in (("h", "delay_h", "up", "high"), ("l", "delay_l", "down", "low")):
        # the comparator's delay from the 200 and 400 mV slopes; what the turn's overshoot leaves beyond
        # S t_d(S) at all three slopes, as a line in S each side of the 200 mV slope
        t0, v_od = fit_delay(slow[slope], slow[delay], fast[slope], fast[delay])
        rest = {level: one[height] - half - one[slope] * (t0 + v_od / one[slope])
                for level, one in tran.items()}
        v_e, t_st = fit_edge(slow[slope], rest[0.2], fast[slope], rest[0.4])
        v_e_lo, t_st_lo = fit_edge(low[slope], rest[0.05], slow[slope], rest[0.2])
        params.update({f"t0_{side}": t0, f"vod_{side}": v_od, f"tst_{side}": t_st, f"ve_{side}": v_e,
                       f"tst_{side}_lo": t_st_lo, f"ve_{side}_lo": v_e_lo, f"s_{side}_mid": slow[slope]})
    params["n_grid"] = len(inputs)
    for index, vin in enumerate(inputs):
        params[f"grid_vin_{index}"] = vin
        params[f"grid_verr_{index}"] = dc["verr"][index]
        params[f"grid_ach_{index}"] = dc["i_up"][index] / i_t[index]
        params[f"grid_adn_{index}"] = dc["i_dn"][index] / i_t[index]
    at400, at50 = inputs.index(0.4), inputs.index(0.05)
    figures = {
        "window_v": w32,
        "v_l_v": dc["v_l"],
        "r_t_kohm": r_t / 1e3,
        "it_na": 1e9 * i_t[at200],
        "ich_na": 1e9 * dc["i_up"][at200],
        "idn_na": 1e9 * dc["i_dn"][at200],
        "c_eff_pf": 1e12 * params["c_ch"],
        "c_eff_dn_pf": 1e12 * params["c_dn"],
        "c_eff_400_err_pct": 100 * ((dc["i_up"][at400] / fast["up"]) / params["c_ch"] - 1),
        "c_eff_dn_400_err_pct": 100 * ((dc["i_dn"][at400] / fast["down"]) / params["c_dn"] - 1),
        "c_eff_50_err_pct": 100 * ((dc["i_up"][at50] / low["up"]) / params["c_ch"] - 1),
        "c_eff_dn_50_err_pct": 100 * ((dc["i_dn"][at50] / low["down"]) / params["c_dn"] - 1),
        "delay_h_ns": 1e9 * slow["delay_h"],
        "delay_l_ns": 1e9 * slow["delay_l"],
        "delay_h_400_ns": 1e9 * fast["delay_h"],
        "delay_l_400_ns": 1e9 * fast["delay_l"],
        "delay_h_50_ns": 1e9 * low["delay_h"],
        "delay_l_50_ns": 1e9 * low["delay_l"],
        "excursion_v": slow["high"] + slow["low"],
        "excursion_400_v": fast["high"] + fast["low"],
        "excursion_50_v": low["high"] + low["low"],
        "dac_superposition_err_pct": 100 * dac_err,
        "k_code0": k[0],
        "k_code63": k[63],
        "fout_high_charging": int(slow["fout_high_charging"]),
    }
    if not all(one["fout_high_charging"] for one in tran.values()):
        raise MeasureError("the output is not high while the node charges, as the model assumes")
    for name in ("t0_h", "vod_h", "tst_h", "ve_h", "tst_h_lo", "ve_h_lo",
                 "t0_l", "vod_l", "tst_l", "ve_l", "tst_l_lo", "ve_l_lo"):
        unit, scale = ("ns", 1e9) if name.startswith("t") else ("mv", 1e3)
        figures[f"{name}_{unit}"] = scale * params[name]
    return params, figures


def write_params(path, params, note):
    with open(path, "w") as handle:
        handle.write(f"# pievfc_model parameters: {note}\n")
        handle.write("# written by scripts/model.py from benches/blocks/model_dc.sp and model_tran.sp; SI units\n")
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
    """Run one deck: the header, the netlist signoff supplies (its cells come first, so the bench's own
    copies are ignored), then the bench. A deck already simulated with the same text and includes (the
    trim and drift benches at one process, the model bench's fault run) is taken from scripts/simcache.py's
    store."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n.include {header}\n.include {netlist}\n.include {body}\n{params}.end\n")
    try:
        returncode, log, _ = simcache.run(deck, folder, timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice timed out on {deck}") from None
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|no such vector|fatal", log):
        raise MeasureError(f"ngspice failed on {deck}: see {name}.log")
    return log


def extract(folder, header, netlist, condition):
    """Both block benches in `folder`; writes the parameter file there; returns (path, figures)."""
    log = ngspice(folder, "model_dc", header, netlist, os.path.join(ROOT, "benches", "blocks", "model_dc.sp"))
    dc = dc_terms(folder, log)
    ngspice(folder, "model_dac", header, netlist, os.path.join(ROOT, "benches", "blocks", "model_dac.sp"))
    dc.update(dac_terms(folder))
    half = 0.5 * dc["window"][32]
    ngspice(folder, "model_tran", header, netlist, os.path.join(ROOT, "benches", "blocks", "model_tran.sp"))
    tran = tran_terms(folder, dc["v_l"] + half, half)
    params, figures = parameters(dc, tran, condition)
    path = os.path.join(folder, PARAMS_NAME)
    write_params(path, params, f"{condition[0]:g} V, {condition[1]:g} C")
    return path, figures, tran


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
    path, figures, tran = extract(folder, header, netlist, condition)
    f_model = run_model(path, folder)[0][1]
    f_model_400 = run_model(path, folder, vin_lo=0.4)[0][1]
    f_spice = transistor_f200(folder, header, netlist)
    # the model at the block bench's own 400 mV cycle: a check of the slopes there (C from 200 mV)
    print(f"f_model_400_err_pct = {error_pct(f_model_400, 1 / tran[0.4]['period']):.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"f_model_khz = {f_model / 1e3:.6g}")
    print(f"f_spice_khz = {f_spice / 1e3:.6g}")
    print(f"f_err_pct = {error_pct(f_model, f_spice):.4g}")


def params_command(argv):
    parser = argparse.ArgumentParser(prog="model.py params")
    parser.add_argument("out")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    options = parser.parse_args(argv)
    header, netlist, folder = spice_env()
    name = "params" + (f"_{options.vdd:g}v" if options.vdd is not None else "") + \
        (f"_{options.temp:g}c" if options.temp is not None else "")
    work = os.path.join(folder, name.replace("-", "m"))
    os.makedirs(work, exist_ok=True)
    condition = (options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"]),
                 options.temp if options.temp is not None else float(os.environ["SIGNOFF_TEMP"]))
    path, figures, _ = extract(work, header_at(header, work, options.vdd, options.temp), netlist, condition)
    shutil.copyfile(path, options.out)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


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
            taken = "taken" if any(abs(vin - level) < 1e-9 for level in TRAN_LEVELS) else "not taken"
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
    if len(argv) < 2 or argv[1] not in ("bench", "params", "sweep", "against"):
        raise SystemExit(__doc__)
    if argv[1] == "bench":
        if len(argv) != 2:
            raise SystemExit("usage: model.py bench")
        bench()
    elif argv[1] == "params":
        params_command(argv[2:])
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
