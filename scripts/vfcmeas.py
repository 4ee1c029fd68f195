"""Figures of the converter from simulated waveforms: frequency, duty, nonlinearity, drift, trim."""

import math
import os
import sys


class MeasureError(Exception):
    pass


def read_columns(path, count, sweep=False):
    """Read an ngspice wrdata file: pairs of (x, value) columns, x repeated for each vector; returns
    (x, [column, ...]). A transient's time must not run backwards and needs three rows; a dc sweep's
    x may restart (nested sweeps) and one row will do."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * count:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * count}")
            try:
                row = [float(word) for word in words[1::2]] + [float(words[0])]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if any(not math.isfinite(value) for value in row):
                raise MeasureError(f"{path}:{number}: not finite")
            rows.append(row)
    if len(rows) < (1 if sweep else 3):
        raise MeasureError(f"{path}: {len(rows)} rows")
    time = [row[-1] for row in rows]
    if not sweep and any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [[row[index] for row in rows] for index in range(count)]


def crossings(time, value, level, edge):
    """Times where value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        if edge == "rise" and before < 0 <= after or edge == "fall" and before >= 0 > after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def frequency(rises, skip=1, least=2):
    """Mean frequency over whole periods, after dropping the first `skip` rising edges."""
    kept = rises[skip:]
    if len(kept) < least + 1:
        raise MeasureError(f"{len(kept)} rising edges after skipping {skip}, need {least + 1}")
    return (len(kept) - 1) / (kept[-1] - kept[0])


def duty(rises, falls, skip=1, least=2):
    """Mean share of the period spent high, over the periods that start at kept rising edges."""
    kept = rises[skip:]
    highs = []
    for start, end in zip(kept, kept[1:]):
        fall = next((time for time in falls if start < time < end), None)
        if fall is None:
            raise MeasureError(f"no falling edge between {start:g} and {end:g}")
        highs.append((fall - start) / (end - start))
    if len(highs) < least:
        raise MeasureError(f"{len(highs)} whole periods, need {least}")
    return sum(highs) / len(highs)


def plateaus(time, level, step=1e-3, shortest=0.0):
    """(value, start, end) of each stretch, longer than `shortest`, where the stimulus holds within `step` of one value.

    The value is the stretch's median sample, so a sample caught on a step's edge does not count."""
    found, start = [], 0
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(level[index] - level[start]) > step:
            held = sorted(level[start:index])
            found.append((held[len(held) // 2], time[start], time[index - 1]))
            start = index
    return [one for one in found if one[2] - one[1] > shortest and one[2] > one[1]]


def frequency_per_plateau(time, stimulus, output, threshold, skip=1, least=2, step=1e-3, shortest=1e-6, start=0.0):
    """Frequency of the output on each plateau of the stimulus, dropping the first `skip` edges of each
    and every edge before `start` (the start-up)."""
    rises = later_than(crossings(time, output, threshold, "rise"), start)
    results = []
    for value, start, end in plateaus(time, stimulus, step, shortest):
        inside = [edge for edge in rises if start <= edge <= end]
        results.append((value, frequency(inside, skip, least)))
    return results


def fit_line(xs, ys):
    """Least-squares line y = offset + slope * x."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise MeasureError(f"{len(xs)} points to fit, need 3")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("all inputs equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def nonlinearity_pct_fs(inputs, freqs):
    """Largest deviation from the least-squares line, in percent of the fitted frequency at the largest input."""
    offset, slope = fit_line(inputs, freqs)
    full_scale = offset + slope * max(inputs)
    if full_scale <= 0:
        raise MeasureError("fitted full scale is not positive")
    return 100 * max(abs(f - offset - slope * x) for x, f in zip(inputs, freqs)) / full_scale


def box_drift_ppm(temps, freqs, reference):
    """Box method: (fmax - fmin) / (f_ref * (Tmax - Tmin)), in ppm per degree."""
    if len(temps) != len(freqs) or len(temps) < 2:
        raise MeasureError("need a frequency at two temperatures or more")
    span = max(temps) - min(temps)
    if span <= 0 or reference <= 0:
        raise MeasureError("no temperature span or no reference frequency")
    return 1e6 * (max(freqs) - min(freqs)) / (reference * span)


def trim_gain(code):
    """Relative window of the DAC, k(code) = (70 + code) / 102: 70 fixed unit fingers and 63 binary-weighted,
    of which code 32 turns on 32."""
    if not 0 <= code <= 63 or code != int(code):
        raise ValueError(code)
    return (70 + code) / 102


def trim_reach(gain, nominal, mismatch_pct=0.0):
    """Margin in percent by which the trim codes 0..63 reach the nominal gain from a part whose gain at code 32 is `gain`,
    after a mismatch of `mismatch_pct` either way: the smaller of the two ends' margins; negative when out of reach.

    The gain goes as 1/k, so code 0 raises it by k(32)/k(0) and code 63 lowers it by k(32)/k(63)."""
    if not all(map(math.isfinite, (gain, nominal, mismatch_pct))) or gain <= 0 or nominal <= 0 or mismatch_pct < 0:
        raise MeasureError("gains must be positive and the mismatch not negative")
    highest = gain * (1 - mismatch_pct / 100) * trim_gain(32) / trim_gain(0)
    lowest = gain * (1 + mismatch_pct / 100) * trim_gain(32) / trim_gain(63)
    return 100 * min(highest / nominal - 1, 1 - lowest / nominal)


def predict_code(measured, at_code, target):
    """The code whose window brings a frequency measured at `at_code` nearest the target (f ~ 1/k)."""
    if measured <= 0 or target <= 0:
        raise MeasureError("frequencies must be positive")
    return min(range(64), key=lambda code: abs(measured * trim_gain(at_code) / trim_gain(code) - target))


def error_pct(value, target):
    return 100 * (value - target) / target


SETTLE = 20e-6
NOMINAL_GAIN = 833.333e3


def later_than(edges, start):
    return [edge for edge in edges if edge > start]


def startup(run, reference, bottom=1.08, tolerance=0.01, threshold=None, settle=30e-6):
    """Time from the start signal crossing `bottom` to the second output edge, once the state it reaches is shown right.

    run is (time, fout, start, fb): the start signal (supply ramp or late reference) and the reference
    loop's feedback node. Three periods after the start must agree within `tolerance` with the last
    three of the run, which must end at least `settle` after the start, and fb must end within
    `tolerance` of the reference voltage."""
    time, fout, begin, feedback = run
    starts = crossings(time, begin, bottom, "rise")
    if not starts:
        raise MeasureError(f"the start signal never crosses {bottom} V")
    origin = starts[0]
    if time[-1] - origin < settle:
        raise MeasureError(f"the run ends {1e6 * (time[-1] - origin):.3g} us after the start")
    level = threshold if threshold is not None else max(begin) / 2
    rises = [edge for edge in crossings(time, fout, level, "rise") if edge > origin]
    edges = sorted(rises + [edge for edge in crossings(time, fout, level, "fall") if edge > origin])
    if len(edges) < 2:
        raise MeasureError("fewer than two output edges after the start")
    early = frequency(rises[:5], skip=1, least=3)
    late = [edge for edge in rises if edge > origin + settle]
    if len(late) < 4:
        raise MeasureError(f"{len(late)} rising edges more than {1e6 * settle:.3g} us after the start, need 4")
    settled = frequency(late[-4:], skip=0, least=3)
    if abs(early / settled - 1) > tolerance:
        raise MeasureError(f"after start the frequency is {early:.6g} Hz, settled {settled:.6g} Hz")
    if reference <= 0 or abs(feedback[-1] / reference - 1) > tolerance:
        raise MeasureError(f"the reference loop ends at {feedback[-1]:.6g} V, not {reference:.6g} V")
    return edges[1] - origin, early / settled - 1, feedback[-1] / reference - 1


def recovery(time, stimulus, output, threshold, quiet=20e-6):
    """Edges while the input is held at zero (after `quiet`), and the frequency before and after."""
    stretches = plateaus(time, stimulus, shortest=1e-6)
    zero = [index for index, (value, _, _) in enumerate(stretches) if abs(value) < 1e-3]
    if len(stretches) != 3 or zero != [1]:
        raise MeasureError("the input must step from a level to zero and back")
    rises = crossings(time, output, threshold, "rise")
    (_, begin, end), (_, off, on), (_, back, stop) = stretches
    stray = [edge for edge in rises if off + quiet < edge <= on]
    before = frequency([edge for edge in rises if begin <= edge <= end], skip=2, least=2)
    after = frequency([edge for edge in rises if back <= edge <= stop], skip=2, least=2)
    return len(stray), before, after


ZERO_INPUTS = (0.0, 0.025)


def zero_row(columns, target, where, width, sign):
    """The one point of a zero_dc sweep at input `target` with the node within 1% of the window of `where`,
    the comparator charging (sign 1) or discharging (sign -1): VS - VR beyond 0.1 V of that sign."""
    node, _, decision, _, _, vin = columns
    state = "charging" if sign > 0 else "discharging"
    rows = [index for index in range(len(vin)) if abs(vin[index] - target) < 1e-4 and abs(node[index] - where) < 0.01 * width]
    if len(rows) != 1:
        raise MeasureError(f"{len(rows)} {state} points at {where:.4g} V on the node, {1e3 * target:g} mV in")
    if sign * decision[rows[0]] < 0.1:
        raise MeasureError(f"the comparator is not {state} at {where:.4g} V on the node, {1e3 * target:g} mV in")
    return rows[0]


def zero_currents(up, down, hold=0.5):
    """The timing currents with the node held at `hold` of the window, at 0 V and 25 mV input:
    {"ch": (I_CH at 0, at 25 mV), "dn": (I_DN at 0, at 25 mV)}.

    up and down are the charging and discharging sweeps of benches/blocks/zero_dc.sp, each the columns
    (node, hold current, VS - VR, V_H, V_L, input). The window comes from the charging sweep, since the
    discharging one pulls V_H under V_L. The hold source reads I_CH while charging and -I_DN while
    discharging. Each current at 25 mV must be positive."""
    found = {"ch": [], "dn": []}
    for target in ZERO_INPUTS:
        _, _, _, high, low, vin = up
        first = next((index for index in range(len(vin)) if abs(vin[index] - target) < 1e-4), None)
        if first is None or high[first] <= low[first]:
            raise MeasureError(f"no charging point with a window at {1e3 * target:g} mV in")
        width = high[first] - low[first]
        where = low[first] + hold * width
        found["ch"].append(up[1][zero_row(up, target, where, width, 1)])
        found["dn"].append(-down[1][zero_row(down, target, where, width, -1)])
    for name, (_, reference) in found.items():
        if reference <= 0:
            raise MeasureError(f"I_{name.upper()} at 25 mV is {reference:.4g} A, not positive")
    return {name: tuple(values) for name, values in found.items()}


def zero_shares(currents):
    """Each timing current at 0 V as a share of its value at 25 mV (signed), the larger of the two with a
    current that does not move the node towards its threshold counted as 0, and the frequency at 0 V as a
    share of that at 25 mV from the two ramps' times (window over current; the decision delays left out),
    0 when either current does not move the node."""
    charge, discharge = (currents[name][0] / currents[name][1] for name in ("ch", "dn"))
    worst = max(charge, discharge, 0.0)
    if charge <= 0 or discharge <= 0:
        return charge, discharge, worst, 0.0
    (ch0, ch25), (dn0, dn25) = currents["ch"], currents["dn"]
    return charge, discharge, worst, (1 / ch25 + 1 / dn25) / (1 / ch0 + 1 / dn0)


def code_stretches(time, trim, high, shortest=1e-6):
    """(code, start, end) of each stretch where the trim pins hold one code.

    trim is the pins weighted by their bits (32 t5 + ... + t0) and high the pins' high level, so trim/high
    is the code; samples on a step's edge form short stretches, which are dropped."""
    if high <= 0:
        raise MeasureError("the trim pins' high level is not positive")
    found = []
    for value, start, end in plateaus(time, [level / high for level in trim], step=0.05, shortest=shortest):
        code = round(value)
        if abs(value - code) > 0.05 or not 0 <= code <= 63:
            raise MeasureError(f"the trim pins read {value:.3f} from {1e6 * start:.4g} us: not a code")
        if found and found[-1][0] == code:
            found[-1] = (code, found[-1][1], end)
        else:
            found.append((code, start, end))
    if len(found) < 2:
        raise MeasureError("the trim code never steps")
    return found


def code_steps(rises, stretches, tolerance=0.005, judged=3, steady=2):
    """Settling of the output period after each step of the trim code; one dict per step.

    rises are the output's rising edges once the supply is up; stretches come from code_stretches.
    A step is taken at the last sample of the old code. Its whole periods run between rising edges
    after it and before the next step; there must be `judged` + `steady` of them. The new code's
    steady period is the mean of the last `steady`; settle is the number of the first whole period
    after the step (1 for the first) from which every later period is within `tolerance` of it,
    one more than their count if the last is not. err is the worst error of the first `judged`,
    with its sign. The step period runs from the last rising edge before the step to the first
    after it; gap is it over the longer of the old and new steady periods, above 1 for a lost cycle.
    The old steady period comes from the previous step, or from the last two whole periods (at
    least one) of the first stretch. dac is the error of the new over the old steady period against
    the DAC's k(new)/k(old), which shows a code that did not take."""
    results = []
    old_period = None
    for index in range(1, len(stretches)):
        (old, begin, step), (new, _, until) = stretches[index - 1], stretches[index]
        name = f"{old} to {new} at {1e6 * step:.4g} us"
        before = [edge for edge in rises if begin <= edge <= step]
        if old_period is None:
            periods = [later - earlier for earlier, later in zip(before, before[1:])][-steady:]
            if not periods:
                raise MeasureError(f"no whole period at code {old} before the step {name}")
            old_period = sum(periods) / len(periods)
        if not before:
            raise MeasureError(f"no rising edge at code {old} before the step {name}")
        after = [edge for edge in rises if step < edge <= until]
        periods = [later - earlier for earlier, later in zip(after, after[1:])]
        if len(periods) < judged + steady:
            raise MeasureError(f"{len(periods)} whole periods after the step {name}, need {judged + steady}")
        reference = sum(periods[-steady:]) / steady
        errors = [period / reference - 1 for period in periods]
        settle = len(periods) + 1
        while settle > 1 and abs(errors[settle - 2]) <= tolerance:
            settle -= 1
        results.append({
            "old": old, "new": new, "time": step,
            "phase": (step - before[-1]) / old_period,
            "settle": settle,
            "err": max(errors[:judged], key=abs),
            "gap": (after[0] - before[-1]) / max(old_period, reference),
            "dac": reference / old_period / (trim_gain(new) / trim_gain(old)) - 1,
            "period": reference,
        })
        old_period = reference
    return results


SUPPLY_LEVELS = (1.08, 1.2, 1.32)


def supply_frequencies(time, fout, vdd, levels=SUPPLY_LEVELS):
    """Frequency at each supply level of a run that starts at the first level and steps to the others:
    {level: f}. The first level counts whole periods after SETTLE, as the conv bench; each later one drops
    its first rising edge (the step) and needs two whole periods."""
    stretches = plateaus(time, vdd, step=1e-3, shortest=5e-6)
    found = [value for value, _, _ in stretches]
    if len(found) != len(levels) or any(abs(value - level) > 1e-3 for value, level in zip(found, levels)):
        raise MeasureError(f"the supply holds {', '.join(f'{value:.4g}' for value in found)} V, "
                           f"not {', '.join(f'{level:g}' for level in levels)} V in that order")
    freqs = {}
    for index, (level, (_, start, end)) in enumerate(zip(levels, stretches)):
        rises = [edge for edge in crossings(time, fout, level / 2, "rise") if start <= edge <= end]
        if index == 0:
            freqs[level] = frequency(later_than(rises, SETTLE), skip=0, least=3)
        else:
            freqs[level] = frequency(rises, skip=1, least=2)
    return freqs


def conv_frequency(path):
    """Frequency after start-up of a conv-bench waveform file (fout, vdd): every whole period after SETTLE."""
    time, (fout, vdd) = read_columns(path, 2)
    rises = later_than(crossings(time, fout, max(vdd) / 2, "rise"), SETTLE)
    return frequency(rises, skip=0, least=3)


def code_step_run(path):
    """The steps of a code_step waveform file (fout, vdd, trim pin), as code_steps finds them."""
    time, (fout, vdd, trim) = read_columns(path, 3)
    high = max(vdd)
    up = next((t for t, level in zip(time, vdd) if level >= 0.99 * high), None)
    if up is None or high <= 0:
        raise MeasureError(f"{path}: the supply never comes up")
    rises = later_than(crossings(time, fout, high / 2, "rise"), up)
    return code_steps(rises, code_stretches(time, trim, high))


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: vfcmeas.py conv|nl|gain|supply|startup|vref_late|recover|zero|code_step FOLDER")
    kind, folder = argv[1], argv[2]
    if kind == "supply":
        time, (fout, vdd) = read_columns(os.path.join(folder, "supply.dat"), 2)
        freqs = supply_frequencies(time, fout, vdd)
        for volts, freq in freqs.items():
            name = f"{volts:.2f}".replace(".", "v")
            print(f"f_{name}_khz = {freq / 1e3:.6g}")
        print(f"f_change_pct = {100 * (max(freqs.values()) - min(freqs.values())) / freqs[1.2]:.4g}")
    elif kind == "startup":
        time, (fout, vdd, feedback, vref) = read_columns(os.path.join(folder, "ramp.dat"), 4)
        delay, freq_error, ref_error = startup((time, fout, vdd, feedback), vref[-1])
        print(f"startup_freq_err_pct = {100 * freq_error:.3g}")
        print(f"startup_ref_err_pct = {100 * ref_error:.3g}")
        print(f"startup_us = {delay * 1e6:.4g}")
    elif kind == "vref_late":
        time, (fout, vref, feedback, vdd) = read_columns(os.path.join(folder, "late.dat"), 4)
        delay, freq_error, ref_error = startup((time, fout, vref, feedback), vref[-1], bottom=0.9 * max(vref),
                                               threshold=max(vdd) / 2)
        print(f"late_freq_err_pct = {100 * freq_error:.3g}")
        print(f"late_ref_err_pct = {100 * ref_error:.3g}")
        print(f"vref_late_start_us = {delay * 1e6:.4g}")
    elif kind == "recover":
        time, (fout, vdd, vin) = read_columns(os.path.join(folder, "fout.dat"), 3)
        stray, first, last = recovery(time, vin, fout, max(vdd) / 2)
        print(f"edges_at_zero = {stray}")
        print(f"f_before_khz = {first / 1e3:.6g}")
        print(f"f_after_khz = {last / 1e3:.6g}")
        print(f"recover_err_pct = {error_pct(last, first):.3g}")
    elif kind == "zero":
        sweeps = [read_columns(os.path.join(folder, f"zero_{name}.dat"), 6, sweep=True)[1] for name in ("up", "dn")]
        currents = zero_currents(*sweeps)
        for name in ("ch", "dn"):
            print(f"i{name}_0v_na = {1e9 * currents[name][0]:.4g}")
            print(f"i{name}_25mv_na = {1e9 * currents[name][1]:.4g}")
        charge, discharge, worst, freq = zero_shares(currents)
        print(f"ich_zero_pct = {100 * charge:.4g}")
        print(f"idn_zero_pct = {100 * discharge:.4g}")
        print(f"i_t_zero_pct = {100 * worst:.4g}")
        print(f"f_zero_est_pct = {100 * freq:.4g}")
    elif kind == "code_step":
        steps = code_step_run(os.path.join(folder, "steps.dat"))
        seen, freqs = {}, {}
        for step in steps:
            name = f"{step['old']}_{step['new']}"
            seen[name] = seen.get(name, 0) + 1
            name += f"_{seen[name]}" if seen[name] > 1 else ""
            print(f"code_step_phase_{name} = {step['phase']:.3f}")
            print(f"code_step_settle_{name} = {step['settle']}")
            print(f"code_step_err_pct_{name} = {100 * step['err']:.4g}")
            print(f"code_step_gap_{name} = {step['gap']:.4f}")
            freqs[step["new"]] = 1 / step["period"]
        for code, freq in sorted(freqs.items()):
            print(f"f_code{code}_khz = {freq / 1e3:.6g}")
        print(f"code_step_settle_periods = {max(step['settle'] for step in steps)}")
        print(f"code_step_worst_err_pct = {100 * max((step['err'] for step in steps), key=abs):.4g}")
        print(f"code_step_gap_ratio = {max(step['gap'] for step in steps):.4f}")
        print(f"code_step_dac_err_pct = {100 * max((step['dac'] for step in steps), key=abs):.4g}")
    elif kind == "conv":
        time, (fout, vdd) = read_columns(os.path.join(folder, "fout.dat"), 2)
        rises = later_than(crossings(time, fout, max(vdd) / 2, "rise"), SETTLE)
        falls = later_than(crossings(time, fout, max(vdd) / 2, "fall"), SETTLE)
        print(f"f_khz = {conv_frequency(os.path.join(folder, 'fout.dat')) / 1e3:.5g}")
        print(f"duty_pct = {100 * duty(rises, falls, skip=0, least=3):.4g}")
    elif kind in ("nl", "gain"):
        time, (fout, vdd, vin) = read_columns(os.path.join(folder, "fout.dat"), 3)
        points = frequency_per_plateau(time, vin, fout, max(vdd) / 2, skip=1, least=1, start=SETTLE)
        for value, freq in points:
            print(f"f_{round(value * 1e3)}mv_khz = {freq / 1e3:.6g}")
        inputs, freqs = [p[0] for p in points], [p[1] for p in points]
        if kind == "nl":
            print(f"nl_pct_fs = {nonlinearity_pct_fs(inputs, freqs):.4g}")
        else:
            if len(points) != 2:
                raise MeasureError(f"gain needs two input plateaus, found {len(points)}")
            gain = (freqs[1] - freqs[0]) / (inputs[1] - inputs[0])
            print(f"gain_khz_v = {gain / 1e3:.6g}")
            print(f"trim_margin_pct = {trim_reach(gain, NOMINAL_GAIN):.4g}")
    else:
        raise SystemExit(f"unknown figure set {kind}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(1)
