"""Trim at 200 mV: the code found by the trim controller on the real-number model, confirmed on transistors;
and the drift of the trimmed converter over temperature.

    python3 scripts/trim.py trim|drift

The signoff command benches trim and drift (rows trimmed_f200 and drift, at 1.2 V, 27 C at the corner's
process). Each, in SIGNOFF_DIR:
  1. the model's parameters from the block benches at the bench's own header (scripts/model.py's extract,
     in model/);
  2. rtl/pievfc_trim.sv around the model in Icarus (benches/rtl/tb_pievfc_trim_search.sv): one search at
     200 mV, as on the tester; the code, TRIM_DONE and the read-out fail bit;
  3. the whole converter at that code on transistors at 200 mV (benches/conv.sp): f_err_pct against
     166.667 kHz, and the model at that code against it.
trim then runs the input staircase of benches/nl.sp at that code on transistors and prints the best-fit
line after trim and the error against the ideal 833.3 kHz/V line at 25, 200 and 400 mV (datasheet
figures, no rows); drift runs the code at four more temperatures (box method)."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import trim_rtl  # noqa: E402
import vfcmeas  # noqa: E402
from vfcmeas import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEARCH_BENCH = os.path.join(ROOT, "benches", "rtl", "tb_pievfc_trim_search.sv")
TARGET = 166.667e3
# the trim condition: the tester's supply and temperature
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
# five points, since the frequency of a trimmed part can bow over temperature (lowest near 50 C at ff)
TEMPS = (-20.0, 0.0, 27.0, 50.0, 85.0)
# the inputs at which the transfer after trim is compared with the ideal line
TRANSFER_AT = (0.025, 0.2, 0.4)


# ---------------------------------------------------------------------------------------------------------
# the search on the model

def parse_search(text):
    """The search bench's log: {trials: [(code, count)], search_cycles, trim_done, code, readout_code, fail}.

    Every line must be one the bench prints; each figure once; the bench must reach its end. A search that
    ended must have measured 7 or 8 codes, among them the code it chose, and read out that code."""
    found, trials, end = {}, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or "$finish called" in line:
            continue
        if line.strip() == "end of bench":
            end = True
        elif words[0] == "trial" and len(words) == 3 and all(w.isdigit() for w in words[1:]):
            trials.append((int(words[1]), int(words[2])))
        elif len(words) == 3 and words[1] == "=" and words[0] in (
                "search_cycles", "trim_done", "code", "readout_code", "fail"):
            if not re.fullmatch(r"\d+", words[2]):
                raise MeasureError(f"search: {words[0]} = {words[2]} is not a whole number")
            if words[0] in found:
                raise MeasureError(f"search: {words[0]} printed twice")
            found[words[0]] = int(words[2])
        else:
            raise MeasureError(f"search: unparsed line: {line}")
    if not end:
        raise MeasureError("search: the bench did not reach its end")
    for name in ("search_cycles", "trim_done", "code", "readout_code", "fail"):
        if name not in found:
            raise MeasureError(f"search: no {name}")
    if found["trim_done"] not in (0, 1) or found["fail"] not in (0, 1):
        raise MeasureError("search: trim_done and fail must be 0 or 1")
    if found["trim_done"] != 1:
        raise MeasureError(f"search: TRIM_DONE did not rise within {found['search_cycles']} cycles")
    if not 0 <= found["code"] <= 63 or found["readout_code"] != found["code"]:
        raise MeasureError(f"search: read-out code {found['readout_code']}, TRIM {found['code']}")
    if not 7 <= len(trials) <= 8 or found["code"] not in [code for code, _ in trials]:
        raise MeasureError(f"search: {len(trials)} measurements, chosen code {found['code']} among them or not")
    found["trials"] = trials
    return found


def search_on_model(params, folder):
    """The trim controller around the model with `params`, in Icarus: parse_search's dict."""
    try:
        image = trim_rtl.compile_bench(folder, "tb_trim_search", [trim_rtl.RTL, model.MODEL, SEARCH_BENCH],
                                       [f'-DPLANT="{os.path.abspath(params)}"'])
        text = trim_rtl.run(["vvp", "-n", image], folder, "tb_trim_search.log")
    except trim_rtl.BenchError as error:
        raise MeasureError(f"search: {error}") from None
    return parse_search(text)


def find_code(folder, header, netlist):
    """Extract the model at the bench's header, search on it: (search, f_model at the code, model figures)."""
    condition = (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    if condition != (TRIM_VDD, TRIM_TEMP):
        raise MeasureError(f"the trim condition is {TRIM_VDD:g} V, {TRIM_TEMP:g} C; this run is at "
                           f"{condition[0]:g} V, {condition[1]:g} C")
    work = os.path.join(folder, "model")
    os.makedirs(work, exist_ok=True)
    params, figures, _ = model.extract(work, header, netlist, condition)
    found = search_on_model(params, work)
    f_model = model.run_model(params, work, code=found["code"])[0][1]
    return found, f_model, figures


# ---------------------------------------------------------------------------------------------------------
# transistors

def header_at(temp):
    text = open(os.environ["SIGNOFF_HEADER"]).read()
    if temp is None:
        return os.environ["SIGNOFF_HEADER"]
    if not re.search(r"(?m)^\.temp\s", text):
        raise MeasureError("the header sets no temperature")
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"header_{temp:g}C.spice")
    with open(path, "w") as handle:
        handle.write(re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text))
    return path


def simulate(bench, code, name, temp=None):
    """One deck of benches/ at a trim code (set after it) on the whole converter, run by model.ngspice; its
    fout.dat, renamed."""
    folder = os.environ["SIGNOFF_DIR"]
    written = os.path.join(folder, "fout.dat")
    if os.path.exists(written):
        os.remove(written)
    model.ngspice(folder, name, header_at(temp), os.environ["SIGNOFF_NETLIST"], os.path.join(ROOT, "benches", bench),
                  params=f".param code={code}\n", timeout=3600)
    if not os.path.exists(written):
        raise MeasureError(f"{name} wrote no waveform")
    path = os.path.join(folder, name + ".dat")
    os.replace(written, path)
    return path


def frequency(code, temp=None):
    """Frequency at 200 mV at one trim code: the conv bench."""
    name = f"code{code}" + (f"_{temp:g}C" if temp is not None else "")
    return vfcmeas.conv_frequency(simulate("conv.sp", code, name, temp))


def staircase(code):
    """The input staircase of the nl bench at one trim code: [(vin, f), ...], measured as the nl bench does."""
    time, (fout, vdd, vin) = vfcmeas.read_columns(simulate("nl.sp", code, f"nl_code{code}"), 3)
    return vfcmeas.frequency_per_plateau(time, vin, fout, max(vdd) / 2, skip=1, least=1, start=vfcmeas.SETTLE)


def transfer(points, at=TRANSFER_AT, gain=vfcmeas.NOMINAL_GAIN):
    """The transfer after trim: (slope Hz/V, offset Hz) of the least-squares line, and the error of the
    measured frequency against the ideal line f = gain * VIN, in percent of the ideal, at each input of `at`
    (each must be a plateau of the staircase, once)."""
    offset_slope = vfcmeas.fit_line([p[0] for p in points], [p[1] for p in points])
    errors = {}
    for vin in at:
        match = [freq for level, freq in points if abs(level - vin) < 1e-3]
        if len(match) != 1:
            raise MeasureError(f"{len(match)} plateaus at {1e3 * vin:g} mV, need one")
        errors[vin] = vfcmeas.error_pct(match[0], gain * vin)
    return offset_slope[1], offset_slope[0], errors


# ---------------------------------------------------------------------------------------------------------

def main(kind):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set: run inside a signoff command bench")
    folder = os.environ["SIGNOFF_DIR"]
    found, f_model, figures = find_code(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    code = found["code"]
    print("search on the model, code:count of each measurement: " +
          " ".join(f"{c}:{n}" for c, n in found["trials"]), file=sys.stderr)
    print(f"model_window_v = {figures['window_v']:.6g}")
    print(f"search_measurements = {len(found['trials'])}")
    print(f"search_cycles = {found['search_cycles']}")
    print(f"trim_done = {found['trim_done']}")
    print(f"trim_fail = {found['fail']}")
    print(f"code = {code}")
    print(f"f_model_khz = {f_model / 1e3:.6g}")
    print(f"f_model_err_pct = {vfcmeas.error_pct(f_model, TARGET):.4g}")
    f_trim = frequency(code)
    print(f"f_khz = {f_trim / 1e3:.6g}")
    print(f"model_vs_spice_pct = {model.error_pct(f_model, f_trim):.4g}")
    if kind == "trim":
        print(f"f_err_pct = {vfcmeas.error_pct(f_trim, TARGET):.4g}")
        points = staircase(code)
        for vin, freq in points:
            print(f"trimmed_f_{round(vin * 1e3)}mv_khz = {freq / 1e3:.6g}")
        slope, offset, errors = transfer(points)
        print(f"trimmed_gain_khz_v = {slope / 1e3:.6g}")
        print(f"trimmed_offset_khz = {offset / 1e3:.4g}")
        print(f"trimmed_nl_pct_fs = {vfcmeas.nonlinearity_pct_fs([p[0] for p in points], [p[1] for p in points]):.4g}")
        for vin, error in errors.items():
            print(f"trimmed_err_{round(vin * 1e3)}mv_pct = {error:.4g}")
        return
    temps = {TRIM_TEMP: f_trim}
    for temp in TEMPS:
        if temp not in temps:
            temps[temp] = frequency(code, temp)
        name = f"{temp:g}".replace("-", "m")
        print(f"f_{name}c_khz = {temps[temp] / 1e3:.6g}")
    print(f"drift_ppm_c = {vfcmeas.box_drift_ppm(list(temps), list(temps.values()), f_trim):.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("trim", "drift"):
        raise SystemExit("usage: trim.py trim|drift")
    try:
        main(sys.argv[1])
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(1)
