"""The datasheet's curves and its table of figures, from one sign-off run of pievfc.

usage:
    python3 scripts/plot_datasheet.py RUN [OUTDIR] [--no-model]
        draws transfer.png, drift.png, code.png and startup.png into OUTDIR (default doc/)
    python3 scripts/plot_datasheet.py --table RUN
        prints a markdown table of min / typ / max over the corners of the main figures

RUN is build/signoff/pievfc after `signoff run signoff/pievfc.toml`. Every point is measured again from the
benches' waveforms with the functions the benches use (scripts/vfcmeas.py), and checked against the figure
the bench printed in its log; a missing file, a garbled waveform or a disagreement stops the script with a
message and exit 1, and no figure is drawn from partial data. code.png draws the real-number model's line
(model/pievfc_model.sv in Icarus, through scripts/model.py, on the model bench's tt parameter file) unless
--no-model is given. Which netlist each bench simulated is read from its cells.spice and printed in the
figure's caption.
"""

import json
import os
import re
import sys
import tempfile
import time as clock
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vfcmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "pievfc.limits.toml")
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
IDEAL = 833.333e3          # Hz/V, the specification's gain
TARGET = 166.667e3         # Hz at 200 mV after trim
TRIM_BAND = 1.5            # %, the trimmed_f200 row
BOTTOM = 1.08              # V, the start-up row times from VDD crossing this
AGREE = 1e-3               # relative: a log prints 4 to 6 digits
DPI = 100


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------------------------------------
# the run folder

def bench_runs(run, bench):
    """The corner folders of one bench: [(corner, {qualifier: value}, folder)], in the order tt, ss, ff.

    signoff names them CORNER or CORNER_KEY_VALUE[_KEY_VALUE...] (tt, tt_temp_27_vdd_1.2, tt_tramp_1e-06)."""
    base = os.path.join(run, "spec", bench)
    if not os.path.isdir(base):
        raise PlotError(f"{base}: no such folder; is {run} a complete sign-off run?")
    found = []
    for name in sorted(os.listdir(base)):
        folder = os.path.join(base, name)
        if not os.path.isdir(folder):
            continue
        words = name.split("_")
        if words[0] not in CORNERS or len(words) % 2 != 1:
            raise PlotError(f"{folder}: not a corner folder (CORNER or CORNER_KEY_VALUE...)")
        try:
            qualifiers = {key: float(value) for key, value in zip(words[1::2], words[2::2])}
        except ValueError:
            raise PlotError(f"{folder}: a qualifier is not a number") from None
        found.append((words[0], qualifiers, folder))
    if not found:
        raise PlotError(f"{base}: no corner folders")
    return sorted(found, key=lambda one: (CORNERS.index(one[0]), sorted(one[1].items())))


def corner_folders(run, bench, corners=CORNERS):
    """One folder for each corner, for benches run once a corner; all of `corners` must be there."""
    runs = bench_runs(run, bench)
    folders = {}
    for corner, _, folder in runs:
        if corner in folders:
            raise PlotError(f"{bench}: more than one run at {corner}")
        folders[corner] = folder
    missing = [corner for corner in corners if corner not in folders]
    if missing:
        raise PlotError(f"{bench}: no run at {', '.join(missing)} in {os.path.join(run, 'spec', bench)}")
    return {corner: folders[corner] for corner in corners}


def printed(folder, names=("post.log", "command.log", "run.log")):
    """The 'name = value' figures a bench printed: its post script's log, its command's log, or the ngspice log
    (a deck with no post script echoes its figures there). The first of these files that exists is read."""
    for name in names:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            figures = {}
            with open(path) as handle:
                for line in handle:
                    match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
                    if match:
                        figures[match.group(1)] = match.group(2)
            return figures, path
    raise PlotError(f"{folder}: none of {', '.join(names)}")


def printed_value(figures, path, name):
    if name not in figures:
        raise PlotError(f"{path}: the bench printed no {name}")
    try:
        return float(figures[name])
    except ValueError:
        raise PlotError(f"{path}: {name} = {figures[name]} is not a number") from None


def agree(measured, figures, path, name, scale=1.0):
    """The figure measured here against the one the bench printed (in the bench's unit: measured * scale)."""
    logged = printed_value(figures, path, name)
    if abs(measured * scale - logged) > AGREE * max(abs(logged), 1e-12) + 1e-9:
        raise PlotError(f"{path}: {name} = {logged:g}, measured here {measured * scale:.6g}; "
                        "the waveform and the log are not of one run")


def netlist_of(folder):
    """What the bench simulated, from the cells.spice signoff wrote for it ('* CELL, extracted by ...')."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        raise PlotError(f"{path}: no such file, so the netlist the bench simulated is unknown")
    with open(path) as handle:
        text = handle.read()
    extracted = sorted(set(re.findall(r"(?m)^\*\s*(\w+), extracted\b", text)))
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)} core, other cells schematic"


def one_netlist(folders):
    labels = sorted({netlist_of(folder) for folder in folders})
    return "; ".join(labels)


def condition(folder):
    """(vdd, temp) the run's deck or header sets."""
    for name in ("run.sp", "header.spice"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            text = open(path).read()
            vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
            temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
            if vdd and temp:
                return float(vdd.group(1)), float(temp.group(1))
    raise PlotError(f"{folder}: neither run.sp nor header.spice sets vdd and .temp")


def run_name(run):
    """The run as a caption names it: its folder (from the project's root where it lies inside it) and when
    its report.json was written."""
    report = os.path.join(run, "report.json")
    if not os.path.exists(report):
        raise PlotError(f"{report}: no such file; is {run} a sign-off run?")
    stamp = clock.strftime("%Y-%m-%d %H:%M", clock.localtime(os.path.getmtime(report)))
    folder = os.path.abspath(run)
    commit = run_commit(folder)
    if folder.startswith(ROOT + os.sep):
        folder = os.path.relpath(folder, ROOT)
    return f"sign-off run {folder}{commit} (report.json of {stamp})"


def run_commit(folder):
    """', commit X' where the run lies in a git checkout (build/signoff/NAME in its root), else ''; a
    checkout with uncommitted changes to tracked files says so."""
    root = os.path.dirname(os.path.dirname(os.path.dirname(folder)))
    if not os.path.isdir(os.path.join(root, ".git")):
        return ""
    import subprocess
    head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return ""
    dirty = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    changed = " with uncommitted changes" if dirty.returncode != 0 or dirty.stdout.strip() else ""
    return f", commit {head.stdout.strip()}{changed}"


# ---------------------------------------------------------------------------------------------------------
# measurements: compositions of vfcmeas's functions, as the benches' post scripts use them

def transfer(folder):
    """The nl bench at one corner: [(vin_v, f_hz)], the least-squares line (offset, slope) and the
    nonlinearity in % FS, measured as `vfcmeas.py nl` does."""
    time, (fout, vdd, vin) = vfcmeas.read_columns(os.path.join(folder, "fout.dat"), 3)
    points = sorted(vfcmeas.frequency_per_plateau(time, vin, fout, max(vdd) / 2, skip=1, least=1,
                                                  start=vfcmeas.SETTLE))
    inputs, freqs = [p[0] for p in points], [p[1] for p in points]
    line = vfcmeas.fit_line(inputs, freqs)
    return points, line, vfcmeas.nonlinearity_pct_fs(inputs, freqs)


def residual_pct_fs(points, line):
    """Each point's deviation from the line, in % of the line at the largest input (nonlinearity's scale)."""
    offset, slope = line
    full = offset + slope * max(p[0] for p in points)
    if full <= 0:
        raise PlotError("the fitted full scale is not positive")
    return [100 * (f - offset - slope * x) / full for x, f in points]


CODE_FILE = re.compile(r"code(\d+)(?:_(-?\d+(?:\.\d+)?)C)?\.dat")


def code_files(folder):
    """{(code, temp or None): path} of the conv-bench waveforms scripts/trim.py leaves (codeNN.dat at the
    run's temperature, codeNN_TC.dat at another)."""
    found = {}
    for name in os.listdir(folder):
        match = CODE_FILE.fullmatch(name)
        if match:
            code = int(match.group(1))
            if not 0 <= code <= 63:
                raise PlotError(f"{os.path.join(folder, name)}: code {code} is not a trim code")
            temp = float(match.group(2)) if match.group(2) is not None else None
            found[(code, temp)] = os.path.join(folder, name)
    return found


def trim_points(folder):
    """{code: f_hz} of the trim bench at one corner, checked against its printed f_code32_khz and f_khz."""
    files = code_files(folder)
    here = {code: path for (code, temp), path in files.items() if temp is None}
    if not here:
        raise PlotError(f"{folder}: no codeNN.dat")
    freqs = {code: vfcmeas.conv_frequency(path) for code, path in sorted(here.items())}
    figures, log = printed(folder, ("command.log",))
    if "f_code32_khz" in figures:
        if 32 not in freqs:
            raise PlotError(f"{log}: prints f_code32_khz, but there is no code32.dat")
        agree(freqs[32], figures, log, "f_code32_khz", 1e-3)
    if "code" in figures:
        code = int(printed_value(figures, log, "code"))
        if code not in freqs:
            raise PlotError(f"{log}: code = {code}, but there is no code{code}.dat")
        agree(freqs[code], figures, log, "f_khz", 1e-3)
    return freqs


def drift(folder, at_temp):
    """The drift bench at one corner: (code, {temp: f_hz}, drift_ppm_c). The trimmed code is the one with
    waveforms at other temperatures; the one the bench printed (code = N) must be it."""
    files = code_files(folder)
    codes = sorted({code for code, temp in files if temp is not None})
    if len(codes) != 1:
        raise PlotError(f"{folder}: waveforms at other temperatures for codes {codes}, expected one trimmed code")
    code = codes[0]
    if (code, None) not in files:
        raise PlotError(f"{folder}: no code{code}.dat at the run's own temperature")
    figures, log = printed(folder, ("command.log",))
    if "code" in figures and int(printed_value(figures, log, "code")) != code:
        raise PlotError(f"{log}: code = {figures['code']}, but the temperature runs are at code {code}")
    freqs = {at_temp: vfcmeas.conv_frequency(files[(code, None)])}
    for (one, temp), path in files.items():
        if one == code and temp is not None:
            if temp in freqs:
                raise PlotError(f"{path}: a second run at {temp:g} C")
            freqs[temp] = vfcmeas.conv_frequency(path)
    if len(freqs) < 2:
        raise PlotError(f"{folder}: one temperature only")
    ppm = vfcmeas.box_drift_ppm(list(freqs), list(freqs.values()), freqs[at_temp])
    agree(ppm, figures, log, "drift_ppm_c")
    return code, dict(sorted(freqs.items())), ppm


def code_step_points(folder):
    """[(code, f_hz)] of the steady periods after each step of the code_step bench, as `vfcmeas.py
    code_step` finds them, checked against its printed f_codeN_khz (the last steady period at each code)."""
    steps = vfcmeas.code_step_run(os.path.join(folder, "steps.dat"))
    points = [(step["new"], 1 / step["period"]) for step in steps]
    figures, log = printed(folder, ("post.log",))
    for code, freq in dict(points).items():
        agree(freq, figures, log, f"f_code{code}_khz", 1e-3)
    return points


def startup(folder):
    """The startup bench at one corner and ramp: (time from VDD crossing BOTTOM, vdd, fout, fb, delay), the
    delay measured by vfcmeas.startup as the bench's post script does, and checked against its log."""
    time, (fout, vdd, feedback, vref) = vfcmeas.read_columns(os.path.join(folder, "ramp.dat"), 4)
    delay, _, _ = vfcmeas.startup((time, fout, vdd, feedback), vref[-1], bottom=BOTTOM)
    origin = vfcmeas.crossings(time, vdd, BOTTOM, "rise")[0]
    figures, log = printed(folder, ("post.log",))
    agree(delay, figures, log, "startup_us", 1e6)
    return [t - origin for t in time], vdd, fout, feedback, delay


def model_line(params, codes=range(64), vin=0.2):
    """[(code, f_hz)] of the real-number model at `vin` over the codes: scripts/model.py runs
    model/pievfc_model.sv in Icarus on the parameter file (the model's equations are not repeated here)."""
    import model  # scripts/model.py; imported here so that --no-model and --table need no Icarus
    with tempfile.TemporaryDirectory(prefix="plot_datasheet_") as work:
        return [(code, model.run_model(params, work, code=code, vin_lo=vin)[0][1]) for code in codes]


# ---------------------------------------------------------------------------------------------------------
# figures

def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7.5, ha="left", va="bottom", wrap=True, color="0.25")


def save(figure, outdir, name):
    path = os.path.join(outdir, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def corner_label(corner, folder):
    vdd, temp = condition(folder)
    return f"{corner} ({vdd:g} V, {temp:g} C)"


def plot_transfer(run, outdir):
    folders = corner_folders(run, "nl")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 7.0), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot([0, 400], [0, IDEAL * 0.4 / 1e3], "k--", linewidth=0.9, label="ideal, 833.3 kHz/V")
    for corner, folder in folders.items():
        points, line, nl = transfer(folder)
        figures, log = printed(folder, ("post.log",))
        agree(nl, figures, log, "nl_pct_fs")
        mv, khz = [1e3 * p[0] for p in points], [p[1] / 1e3 for p in points]
        label = f"{corner_label(corner, folder)}: {line[1] / 1e3:.1f} kHz/V, NL {nl:.2f} % FS"
        top.plot(mv, khz, "o-", color=COLOURS[corner], markersize=4, label=label)
        bottom.plot(mv, residual_pct_fs(points, line), "o-", color=COLOURS[corner], markersize=4, label=corner)
    top.set_ylabel("output frequency (kHz)")
    top.set_title("pievfc transfer at trim code 32 (before trim)")
    top.legend(fontsize=8, loc="upper left")
    top.grid(True, alpha=0.3)
    top.set_xlim(0, 410)
    top.set_ylim(bottom=0)
    bottom.axhline(0, color="k", linewidth=0.6)
    bottom.set_xlabel("input voltage VIN (mV)")
    bottom.set_ylabel("deviation from each corner's\nleast-squares line (% FS)")
    bottom.legend(fontsize=8, ncol=3)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, f"Transistor-level simulation ({one_netlist(folders.values())}), nl bench, one steady plateau "
                    f"per input; FS = the fitted line at 400 mV. From {run_name(run)}.")
    save(figure, outdir, "transfer.png")


def plot_drift(run, outdir):
    runs = bench_runs(run, "drift")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 6.5), sharex=True)
    for corner, qualifiers, folder in runs:
        if "temp" not in qualifiers:
            raise PlotError(f"{folder}: the drift run names no temperature (CORNER_temp_T...)")
        code, freqs, ppm = drift(folder, qualifiers["temp"])
        temps = list(freqs)
        vdd, _ = condition(folder)
        label = f"{corner} process, {vdd:g} V, trimmed at {qualifiers['temp']:g} C to code {code}: {ppm:.1f} ppm/C"
        top.plot(temps, [f / 1e3 for f in freqs.values()], "o-", color=COLOURS[corner], markersize=4, label=label)
        reference = freqs[qualifiers["temp"]]
        bottom.plot(temps, [1e6 * (f / reference - 1) for f in freqs.values()], "o-", color=COLOURS[corner],
                    markersize=4, label=corner)
    top.axhline(TARGET / 1e3, color="k", linestyle="--", linewidth=0.9, label="target 166.67 kHz")
    top.set_ylabel("output frequency at 200 mV (kHz)")
    top.set_title("pievfc frequency against temperature after trim")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.axhline(0, color="k", linewidth=0.6)
    bottom.set_xlabel("temperature (C)")
    bottom.set_ylabel("change from the trim\ntemperature (ppm)")
    bottom.legend(fontsize=8, ncol=3)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, f"Transistor-level simulation ({one_netlist(f for _, _, f in runs)}), drift bench: code found "
                    f"at the trim temperature, then held; drift by the box method. From {run_name(run)}.")
    save(figure, outdir, "drift.png")


def plot_code(run, outdir, with_model=True):
    step_folder = corner_folders(run, "code_step", ("tt",))["tt"]
    steps = code_step_points(step_folder)
    trims = [(corner, folder, trim_points(folder)) for corner, _, folder in bench_runs(run, "trim")]
    figure, axes = plt.subplots(figsize=(7.5, 5.6))
    axes.axhspan(TARGET * (1 - TRIM_BAND / 100) / 1e3, TARGET * (1 + TRIM_BAND / 100) / 1e3, color="0.9",
                 label="166.67 kHz +-1.5 % (trimmed)")
    if with_model:
        params = os.path.join(run, "spec", "model", "tt", "model_params.txt")
        if not os.path.exists(params):
            raise PlotError(f"{params}: no such file (the model bench failed at tt?); use --no-model to draw "
                            "code.png from the transistor benches alone")
        import model
        settings = model.read_params(params)
        line = model_line(params)
        axes.plot([p[0] for p in line], [p[1] / 1e3 for p in line], "-", color="0.3", linewidth=1.2,
                  label=f"model, tt, {settings['vdd']:g} V, {settings['temp']:g} C (model bench's parameters)")
    vdd, temp = condition(step_folder)
    axes.plot([p[0] for p in steps], [p[1] / 1e3 for p in steps], "s", color=COLOURS["tt"], markersize=8,
              markerfacecolor="none", markeredgewidth=1.5,
              label=f"transistors, tt, {vdd:g} V, {temp:g} C: code_step bench (steady periods)")
    for corner, folder, freqs in trims:
        vdd, temp = condition(folder)
        axes.plot(list(freqs), [f / 1e3 for f in freqs.values()], "o", color=COLOURS[corner], markersize=5,
                  label=f"transistors, {corner} process, {vdd:g} V, {temp:g} C: trim bench")
    axes.set_xlabel("trim code TRIM[5:0]")
    axes.set_ylabel("output frequency at 200 mV (kHz)")
    axes.set_xlim(-2, 65)
    axes.set_xticks(range(0, 64, 8))
    axes.set_title("pievfc frequency against trim code")
    axes.legend(fontsize=7.5, loc="upper right")
    axes.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    nets = one_netlist([step_folder] + [one[1] for one in trims])
    text = f"Points: transistor-level simulation ({nets}). "
    if with_model:
        text += "Line: the real-number model (model/pievfc_model.sv in Icarus) on the parameters the model bench " \
                "measured from block benches at tt. "
    else:
        text += "No model line (--no-model). "
    caption(figure, text + f"From {run_name(run)}.")
    save(figure, outdir, "code.png")


def plot_startup(run, outdir):
    runs = bench_runs(run, "startup")
    ramps = sorted({qualifiers.get("tramp") for _, qualifiers, _ in runs}, key=lambda t: (t is None, t))
    if None in ramps:
        raise PlotError(f"{os.path.join(run, 'spec', 'startup')}: a run names no ramp time (CORNER_tramp_T)")
    table = {(corner, qualifiers["tramp"]): folder for corner, qualifiers, folder in runs}
    missing = [f"{corner} at {ramp:g} s" for corner in CORNERS for ramp in ramps if (corner, ramp) not in table]
    if missing:
        raise PlotError(f"startup: no run for {', '.join(missing)}")
    results = {key: startup(folder) for key, folder in table.items()}
    figure, axes = plt.subplots(len(CORNERS), len(ramps), figsize=(9.0, 8.0), sharex="col", sharey=True,
                                squeeze=False)
    for column, ramp in enumerate(ramps):
        longest = max(results[(corner, ramp)][4] for corner in CORNERS)
        for row, corner in enumerate(CORNERS):
            ax = axes[row][column]
            time, vdd, fout, feedback, delay = results[(corner, ramp)]
            us = [1e6 * t for t in time]
            ax.plot(us, fout, color=COLOURS[corner], linewidth=0.8, label="FOUT")
            ax.plot(us, vdd, color="k", linewidth=1.2, label="VDD")
            ax.plot(us, feedback, color="0.55", linewidth=0.9, linestyle="--",
                    label="reference loop feedback FBR (held at VREF)")
            ax.axvline(0, color="k", linestyle=":", linewidth=0.9)
            ax.axvline(1e6 * delay, color=COLOURS[corner], linestyle="-.", linewidth=1.0)
            ax.annotate(f"{1e6 * delay:.1f} us", xy=(1e6 * delay, 0.62), xytext=(4, 0), textcoords="offset points",
                        fontsize=8, color=COLOURS[corner], fontweight="bold")
            ax.set_xlim(-min(1e6 * ramp, 20.0), 1e6 * longest + 12)
            ax.grid(True, alpha=0.3)
            vdd_end, temp = condition(table[(corner, ramp)])
            ax.set_title(f"{corner} ({vdd_end:g} V, {temp:g} C), ramp 0 to VDD in {1e6 * ramp:g} us", fontsize=9)
            if column == 0:
                ax.set_ylabel("voltage (V)")
            if row == len(CORNERS) - 1:
                ax.set_xlabel("time from VDD crossing 1.08 V (us)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", bbox_to_anchor=(0.5, 0.965), ncol=3, fontsize=8,
                  frameon=False)
    figure.suptitle("pievfc start-up at 200 mV: time from VDD crossing 1.08 V to the second output edge",
                    fontsize=11)
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    nets = one_netlist(table.values())
    caption(figure, f"Transistor-level simulation ({nets}), startup bench; dotted line: VDD crosses 1.08 V; "
                    f"dash-dot: second output edge. From {run_name(run)}.")
    save(figure, outdir, "startup.png")


# ---------------------------------------------------------------------------------------------------------
# the table

# (label, bench, figure the bench prints, unit, the spec row that judges it at every corner it names, other rows
# of the same figure whose limits stand beside it: the typical-corner centring and the stretch goals)
TABLE_ROWS = (
    ("frequency at 200 mV, code 32, before trim", "conv", "f_khz", "kHz", "function", ("function_typ",)),
    ("output duty cycle at 200 mV", "conv", "duty_pct", "%", "duty", ()),
    ("nonlinearity, 25 to 400 mV, code 32", "nl", "nl_pct_fs", "% FS", "nonlinearity", ("nonlinearity_stretch",)),
    ("frequency error at 200 mV after trim", "trim", "f_err_pct", "%", "trimmed_f200", ()),
    ("drift after trim, -20 to 85 C, box method", "drift", "drift_ppm_c", "ppm/C", "drift", ("drift_stretch",)),
    ("supply sensitivity, (fmax - fmin)/f(1.2 V) over 1.08, 1.2 and 1.32 V, at 200 mV", "supply", "f_change_pct",
     "%", "supply", ()),
    ("supply power at 400 mV input", "power", "power_uw", "uW", "power", ()),
    ("start-up time from VDD = 1.08 V to the second output edge at 200 mV", "startup", "startup_us", "us",
     "startup", ()),
)


def read_report(run):
    """report.json: (figures, {spec item name: item}, notes of the spec check)."""
    path = os.path.join(run, "report.json")
    if not os.path.exists(path):
        raise PlotError(f"{path}: no such file")
    try:
        with open(path) as handle:
            report = json.load(handle)
        figures = report["figures"]
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
    except (ValueError, KeyError, TypeError) as error:
        raise PlotError(f"{path}: not a sign-off report ({error!r})") from None
    return figures, items, notes


def read_limits(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    rows = {row["name"]: row for row in limits.get("spec", [])}
    return corners, rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    text = f"{low:g} to {high:g}" if low is not None and high is not None else \
        f"at least {low:g}" if low is not None else f"at most {high:g}"
    if row.get("stretch"):
        text = "goal " + text
    if row.get("corners") and list(row["corners"]) != list(CORNERS):
        text += f" at {', '.join(row['corners'])}"
    return text


def status_of(name, spec_rows, items, notes):
    """A row's status: the spec item's, or for a stretch goal, the word signoff's note gives it."""
    if spec_rows[name].get("stretch"):
        for note in notes:
            match = re.match(rf"stretch row {re.escape(name)}, (\w+)", note)
            if match:
                return f"goal {match.group(1)}"
        raise PlotError(f"report.json: no note on the stretch row {name}")
    if name not in items:
        raise PlotError(f"report.json: no spec item {name}")
    return items[name]["status"]


def qualifier_text(qualifiers):
    order = ("vdd", "temp", "tramp", "vin")
    words = []
    for key, value in sorted(qualifiers.items(), key=lambda one: (order.index(one[0]) if one[0] in order else 9, one)):
        words.append({"vdd": f"{value:g} V", "temp": f"{value:g} C", "tramp": f"ramp {1e6 * value:g} us",
                      "vin": f"VIN {1e3 * value:g} mV"}.get(key, f"{key} {value:g}"))
    return ", ".join(words)


def table_values(run, bench, name, expected):
    """The figure `name` each run of a bench printed: {qualifiers: {corner: (value, text, log name)}}, and the
    netlists simulated. Every group of qualifiers must hold every expected corner."""
    groups, nets = {}, set()
    for corner, qualifiers, folder in bench_runs(run, bench):
        figures, log = printed(folder)
        value = printed_value(figures, log, name)
        key = tuple(sorted(qualifiers.items()))
        if corner in groups.setdefault(key, {}):
            raise PlotError(f"{bench}: two runs at {corner} {qualifier_text(qualifiers)}")
        groups[key][corner] = (value, figures[name], os.path.basename(log))
        nets.add(netlist_of(folder))
    for key, values in groups.items():
        missing = [corner for corner in expected if corner not in values]
        if missing:
            raise PlotError(f"{bench}: no {name} at {', '.join(missing)} {qualifier_text(dict(key))}".rstrip())
    return dict(sorted(groups.items())), nets


def table(run, command):
    figures, items, notes = read_report(run)
    corner_set, spec_rows = read_limits()
    lines = [f"Generated by `{command}` from the figures and row status in report.json and from the bench logs "
             f"of {run_name(run)}; not edited by hand.", "",
             "| Parameter | Min | Typ | Max | Unit | Limit | Status | Bench |",
             "|---|---|---|---|---|---|---|---|"]
    nets = {}
    for label, bench, name, unit, main, others in TABLE_ROWS:
        for row in (main,) + others:
            if row not in spec_rows:
                raise PlotError(f"{LIMITS}: no [[spec]] row {row}")
        groups, nets[bench] = table_values(run, bench, name, list(spec_rows[main].get("corners", CORNERS)))
        # the report's figure is the worst of the row's values; it must be one the logs hold
        reported = figures.get(f"spec.{main}")
        if not isinstance(reported, (int, float)):
            raise PlotError(f"report.json: no figure spec.{main}")
        every = [one[0] for group in groups.values() for one in group.values()]
        if not any(abs(value - reported) <= AGREE * max(abs(reported), 1e-12) + 1e-9 for value in every):
            raise PlotError(f"report.json: spec.{main} = {reported:g} is none of the {bench} bench's {name} "
                            f"({', '.join(f'{v:g}' for v in every)}): the report and the logs are not of one run")
        limits = "; ".join(limit_text(spec_rows[row]) for row in (main,) + others)
        status = ", ".join(status_of(row, spec_rows, items, notes) for row in (main,) + others)
        for key, values in groups.items():
            logs = ", ".join(sorted({one[2] for one in values.values()}))
            where = f" ({qualifier_text(dict(key))})" if key else ""
            low = min(values, key=lambda corner: values[corner][0])
            high = max(values, key=lambda corner: values[corner][0])
            spread = len(values) > 1
            least = f"{values[low][1]} ({low})" if spread else "-"
            most = f"{values[high][1]} ({high})" if spread else "-"
            typ = values["tt"][1] if "tt" in values else "-"
            lines.append(f"| {label}{where} | {least} | {typ} | {most} | {unit} | {limits} | {status} "
                         f"| {bench} ({logs}) |")
    lines.append("")
    described = []
    for corner in CORNERS:
        if corner in corner_set:
            one = corner_set[corner]
            described.append(f"{corner} = {one.get('process', corner)} process, {one['vdd']:g} V, {one['temp']:g} C")
    lines.append("Corners: " + "; ".join(described) + ". Typ is tt; min and max are over the corners, with the "
                 "corner in brackets. A condition in brackets after the parameter replaces the corner's supply "
                 "and temperature (trim and drift at each process); the supply bench sweeps the supply at each "
                 "corner's process and temperature.")
    labels = sorted({label for one in nets.values() for label in one})
    if len(labels) == 1:
        lines.append(f"Every bench above simulated the whole converter on transistors: {labels[0]}.")
    else:
        lines.append("Netlists: " + "; ".join(f"{bench}: {', '.join(sorted(one))}" for bench, one in nets.items())
                     + ".")
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------------------

def main(argv):
    args = [one for one in argv[1:] if one != "--no-model"]
    with_model = "--no-model" not in argv[1:]
    if args and args[0] == "--table":
        if len(args) != 2 or not with_model:
            raise SystemExit(__doc__)
        print(table(args[1], "python3 scripts/plot_datasheet.py --table " + args[1]))
        return
    if not 1 <= len(args) <= 2 or args[0].startswith("-"):
        raise SystemExit(__doc__)
    run = args[0]
    outdir = args[1] if len(args) == 2 else os.path.join(ROOT, "doc")
    if not os.path.isdir(run):
        raise PlotError(f"{run}: no such folder")
    run_name(run)
    os.makedirs(outdir, exist_ok=True)
    # drawn into a scratch folder and moved in together, so a failure leaves no mix of old and new figures
    scratch = tempfile.mkdtemp(prefix=".plot_datasheet_", dir=outdir)
    try:
        plot_transfer(run, scratch)
        plot_drift(run, scratch)
        plot_code(run, scratch, with_model)
        plot_startup(run, scratch)
        for name in sorted(os.listdir(scratch)):
            os.replace(os.path.join(scratch, name), os.path.join(outdir, name))
            print(f"wrote {os.path.join(outdir, name)}")
    finally:
        for name in os.listdir(scratch):
            os.remove(os.path.join(scratch, name))
        os.rmdir(scratch)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PlotError, vfcmeas.MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
