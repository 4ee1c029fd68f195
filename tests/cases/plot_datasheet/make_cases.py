"""Generator of the synthetic sign-off run in tests/cases/plot_datasheet/run/, read by tests/test_plot_datasheet.py.

    python3 tests/cases/plot_datasheet/make_cases.py

It writes the files scripts/plot_datasheet.py reads, in the layout signoff leaves (spec/BENCH/CORNER[_KEY_VALUE]),
with square waves whose edges are placed exactly, so every figure has an answer known by hand:
  nl: f = G x + d (1, -1, -1, 1) at x = 0.1 .. 0.4 V; (1, -1, -1, 1) is orthogonal to 1 and x, so the
      least-squares line is G x and the nonlinearity is 100 |d| / (0.4 G) % FS, its sign that of d at 400 mV
  drift: the trimmed code has runs at -20, 0 and 85 C beside its 27 C run; box drift = 1e6 (fmax - fmin) /
      (f(27 C) 105); ff's command.log prints no 'code =' line, so its code (41) comes from the file names
  code_step: codes 32, 0, 32, 63 at steady periods of 1/160, 1/230, 1/160 and 1/128 kHz
  startup: VDD ramps in 1 us to the corner's supply; the first rising edge of FOUT comes `lead` after VDD
      crosses 1.08 V, so the second edge (a falling one) comes lead + period / 2 after it
The logs carry the figures those answers give, and report.json the worst of them, as signoff would.
"""

import json
import os
import shutil

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
RUN = os.path.join(HERE, "run")
EDGE = 1e-9          # half the width of a synthetic edge: the 50 % crossing falls exactly on the edge time
SETTLE = 20e-6       # scripts/vfcmeas.py SETTLE: edges before it are start-up

CORNERS = {"tt": (1.2, 27.0), "ss": (1.08, -20.0), "ff": (1.32, 85.0)}
# nl: gain G (Hz/V) and bow d (Hz) at each corner; nonlinearity 100 |d| / (0.4 G)
NL = {"tt": (800e3, 1000.0), "ss": (650e3, -500.0), "ff": (980e3, 2000.0)}
NL_INPUTS = (0.1, 0.2, 0.3, 0.4)
NL_BOW = (1, -1, -1, 1)
# drift: the trimmed code and its frequency (Hz) at each temperature; code 32 at 27 C beside it
DRIFT = {
    "tt": (30, {27.0: 166.0e3, -20.0: 166.1e3, 0.0: 166.05e3, 85.0: 165.9e3}),
    "ss": (10, {27.0: 167.2e3, -20.0: 167.0e3, 0.0: 167.1e3, 85.0: 167.5e3}),
    "ff": (41, {27.0: 166.5e3, -20.0: 166.6e3, 0.0: 166.5e3, 85.0: 166.55e3}),
}
UNTRIMMED = {"tt": 163.0e3, "ss": 134.0e3, "ff": 204.0e3}
CODE_STEPS = ((32, 160e3), (0, 230e3), (32, 160e3), (63, 128e3))
# startup: (lead from VDD crossing 1.08 V to the first rising edge, frequency)
STARTUP = {"tt": (4e-6, 1 / 6e-6), "ss": (10e-6, 1 / 8e-6), "ff": (2e-6, 1 / 5e-6)}
# the other benches' printed figures: duty unequal in another order than f, so min and max are not by corner
CONV = {"tt": ("163.57", "50.5"), "ss": ("134.23", "49.9"), "ff": ("203.91", "49.1")}
SUPPLY = {"tt": "0.004", "ss": "0.05", "ff": "0.001"}


def write_dat(path, breakpoints, end):
    """An ngspice wrdata file: each vector is piecewise linear through its (time, value) breakpoints and
    sampled at the union of all of them, as (time, value) pairs side by side."""
    times = sorted({t for points in breakpoints for t, _ in points if 0 <= t <= end} | {0.0, end})
    columns = [np.interp(times, [t for t, _ in points], [v for _, v in points]) for points in breakpoints]
    with open(path, "w") as handle:
        for index, t in enumerate(times):
            handle.write("".join(f" {t:.10e}  {column[index]:.10e} " for column in columns).rstrip() + "\n")


def square(rises, period, high, low_before=0.0):
    """Breakpoints of a square wave: high from each rise for half the period."""
    points = [(0.0, low_before)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise - EDGE, 0.0), (rise + EDGE, high), (fall - EDGE, high), (fall + EDGE, 0.0)]
    return points


def folder(*parts, vdd=None, temp=None, deck="run.sp"):
    path = os.path.join(RUN, "spec", *parts)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "cells.spice"), "w") as handle:
        handle.write(f"* The cells of bench {parts[0]} (synthetic)\n* wincomp, extracted by Magic\n"
                     ".subckt wincomp VDD VSS\n.ends\n* ota\n.subckt ota VDD VSS\n.ends\n")
    if vdd is not None:
        with open(os.path.join(path, deck), "w") as handle:
            handle.write(f"* synthetic\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    return path


def log(path, name, figures):
    with open(os.path.join(path, name), "w") as handle:
        handle.writelines(f"{key} = {value}\n" for key, value in figures)


def conv_run(path, name, freq, vdd):
    """A conv-bench waveform (fout, vdd): five rising edges after SETTLE, four whole periods."""
    period = 1 / freq
    rises = [SETTLE + 1e-6 + n * period for n in range(5)]
    end = rises[-1] + period
    write_dat(os.path.join(path, name), [square(rises, period, vdd), [(0.0, vdd), (end, vdd)]], end)


def nl():
    figures = {}
    for corner, (gain, bow) in NL.items():
        vdd, temp = CORNERS[corner]
        path = folder("nl", corner, vdd=vdd, temp=temp)
        fout, vin, start = [(0.0, 0.0)], [], 0.0
        for x, sign in zip(NL_INPUTS, NL_BOW):
            freq = gain * x + bow * sign
            period = 1 / freq
            first = max(start, SETTLE) + 0.3 * period
            rises = [first + n * period for n in range(5)]
            stop = rises[-1] + 0.7 * period
            fout += square(rises, period, vdd)[1:]
            vin += [(start + 10e-9, x), (stop, x)]
            start = stop
        figures[corner] = 100 * abs(bow) / (0.4 * gain)
        write_dat(os.path.join(path, "fout.dat"), [fout, [(0.0, vdd), (start, vdd)], [(0.0, NL_INPUTS[0])] + vin],
                  start)
        log(path, "post.log", [(f"f_{round(1e3 * x)}mv_khz", f"{(gain * x + bow * s) / 1e3:.6g}")
                               for x, s in zip(NL_INPUTS, NL_BOW)] + [("nl_pct_fs", f"{figures[corner]:.4g}")])
    return figures


def drift_and_trim():
    drifts, errors = {}, {}
    for corner, (code, freqs) in DRIFT.items():
        for bench in ("trim", "drift"):
            path = folder(bench, f"{corner}_temp_27_vdd_1.2", vdd=1.2, temp=27.0, deck="header.spice")
            conv_run(path, "code32.dat", UNTRIMMED[corner], 1.2)
            conv_run(path, f"code{code}.dat", freqs[27.0], 1.2)
            figures = [("f_code32_khz", f"{UNTRIMMED[corner] / 1e3:.6g}")]
            if corner != "ff":
                figures.append(("code", code))
            figures.append(("f_khz", f"{freqs[27.0] / 1e3:.6g}"))
            if bench == "trim":
                errors[corner] = 100 * (freqs[27.0] - 166.667e3) / 166.667e3
                figures.append(("f_err_pct", f"{errors[corner]:.4g}"))
            else:
                for temp, freq in freqs.items():
                    if temp != 27.0:
                        conv_run(path, f"code{code}_{temp:g}C.dat", freq, 1.2)
                    figures.append((f"f_{temp:g}c_khz".replace("-", "m"), f"{freq / 1e3:.6g}"))
                drifts[corner] = 1e6 * (max(freqs.values()) - min(freqs.values())) / (freqs[27.0] * 105)
                figures.append(("drift_ppm_c", f"{drifts[corner]:.4g}"))
            log(path, "command.log", figures)
    return drifts, errors


def code_step():
    vdd = 1.2
    path = folder("code_step", "tt", vdd=vdd, temp=27.0)
    fout, trim, start = [(0.0, 0.0)], [], 0.0
    for index, (code, freq) in enumerate(CODE_STEPS):
        period = 1 / freq
        rises = [start + 0.5 * period + n * period for n in range(7 if index else 4)]
        stop = rises[-1] + 0.6 * period
        fout += square(rises, period, vdd)[1:]
        trim += [(start + 10e-9 if index else 0.0, code * vdd), (stop, code * vdd)]
        start = stop
    write_dat(os.path.join(path, "steps.dat"), [fout, [(0.0, vdd), (start, vdd)], trim], start)
    figures = [(f"f_code{code}_khz", f"{freq / 1e3:.6g}") for code, freq in sorted(dict(CODE_STEPS[1:]).items())]
    log(path, "post.log", [("code_step_settle_periods", 1)] + figures)


def startup():
    delays = {}
    for corner, (lead, freq) in STARTUP.items():
        vdd, temp = CORNERS[corner]
        path = folder("startup", f"{corner}_tramp_1e-06", vdd=vdd, temp=temp)
        origin = 1e-6 * 1.08 / vdd
        period = 1 / freq
        rises = [origin + lead + n * period for n in range(int(58e-6 / period))]
        end = origin + 60e-6
        write_dat(os.path.join(path, "ramp.dat"),
                  [square(rises, period, vdd), [(0.0, 0.0), (1e-6, vdd), (end, vdd)],
                   [(0.0, 0.0), (3e-6, 0.4), (end, 0.4)], [(0.0, 0.4), (end, 0.4)]], end)
        delays[corner] = lead + period / 2
        log(path, "post.log", [("startup_us", f"{1e6 * delays[corner]:.4g}")])
    return delays


def others():
    for corner, (freq, duty) in CONV.items():
        vdd, temp = CORNERS[corner]
        log(folder("conv", corner, vdd=vdd, temp=temp), "post.log", [("f_khz", freq), ("duty_pct", duty)])
        log(folder("supply", corner, vdd=vdd, temp=temp), "post.log", [("f_change_pct", SUPPLY[corner])])
    log(folder("power", "tt", vdd=1.2, temp=27.0), "run.log",
        [("idd", "-1e-05 from= 2e-05 to= 4e-05"), ("power_uw", "13.05")])


def report(nls, drifts, errors, delays):
    worst = {
        "function": 203.91, "function_typ": 163.57, "duty": 49.1, "nonlinearity": max(nls.values()),
        "trimmed_f200": max(errors.values(), key=abs), "drift": max(drifts.values()), "supply": 0.05,
        "power": 13.05, "startup": max(delays.values()) * 1e6,
    }
    figures = {f"spec.{name}": float(f"{value:.4g}") for name, value in worst.items()}
    items = [{"name": name, "status": "pass", "text": "synthetic"} for name in worst]
    notes = ["stretch row drift_stretch, met on the schematic: synthetic",
             "stretch row nonlinearity_stretch, missed on the schematic: synthetic"]
    body = {"version": "synthetic", "name": "pievfc", "verdict": "PASS", "figures": figures,
            "checks": {"spec": {"status": "pass", "items": items, "figures": {}, "notes": notes}}}
    with open(os.path.join(RUN, "report.json"), "w") as handle:
        json.dump(body, handle, indent=1)


def main():
    if os.path.isdir(RUN):
        shutil.rmtree(RUN)
    os.makedirs(RUN)
    nls = nl()
    drifts, errors = drift_and_trim()
    code_step()
    delays = startup()
    others()
    report(nls, drifts, errors, delays)


if __name__ == "__main__":
    main()
