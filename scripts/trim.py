"""Trim at 200 mV on transistors, and the drift of the trimmed converter over temperature.

Run by signoff as a command bench: reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, runs the
whole converter in ngspice, and prints its figures. Until the real-number model exists, the code is
predicted from the DAC equation and confirmed on transistors."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vfcmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = 166.667e3
# five points, since the frequency of a trimmed part can bow over temperature (lowest near 50 C at ff)
TEMPS = (-20.0, 0.0, 27.0, 50.0, 85.0)
DECK = """* {title}
.include {header}
.include {netlist}
.include {root}/benches/conv.sp
.param code={code}
.end
"""


def header_at(temp):
    text = open(os.environ["SIGNOFF_HEADER"]).read()
    if temp is None:
        return os.environ["SIGNOFF_HEADER"]
    if not re.search(r"(?m)^\.temp\s", text):
        raise vfcmeas.MeasureError("the header sets no temperature")
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"header_{temp:g}C.spice")
    with open(path, "w") as handle:
        handle.write(re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text))
    return path


def run(code, temp=None):
    """Frequency at 200 mV at one trim code: the conv bench, with the code set after it."""
    folder = os.environ["SIGNOFF_DIR"]
    name = f"code{code}" + (f"_{temp:g}C" if temp is not None else "")
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(title=name, header=header_at(temp), netlist=os.environ["SIGNOFF_NETLIST"],
                                 root=ROOT, code=code))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small", done.stdout + done.stderr):
        raise vfcmeas.MeasureError(f"ngspice failed on {name}: see {name}.log")
    if not os.path.exists(os.path.join(folder, "fout.dat")):
        raise vfcmeas.MeasureError(f"{name} wrote no waveform")
    os.replace(os.path.join(folder, "fout.dat"), os.path.join(folder, name + ".dat"))
    time, (fout, vdd) = vfcmeas.read_columns(os.path.join(folder, name + ".dat"), 2)
    rises = vfcmeas.later_than(vfcmeas.crossings(time, fout, max(vdd) / 2, "rise"), vfcmeas.SETTLE)
    return vfcmeas.frequency(rises, skip=0, least=3)


def search():
    """Predict from code 32 by the DAC equation, then correct from each confirmed code; at most three runs."""
    measured = {32: run(32)}
    code = vfcmeas.predict_code(measured[32], 32, TARGET)
    for _ in range(2):
        if code in measured:
            break
        measured[code] = run(code)
        code = vfcmeas.predict_code(measured[code], code, TARGET)
    best = min(measured, key=lambda one: abs(measured[one] - TARGET))
    return best, measured


def main(kind):
    best, measured = search()
    print(f"f_code32_khz = {measured[32] / 1e3:.6g}")
    print(f"code = {best}")
    print(f"f_khz = {measured[best] / 1e3:.6g}")
    if kind == "trim":
        print(f"f_err_pct = {vfcmeas.error_pct(measured[best], TARGET):.4g}")
        return
    here = float(os.environ["SIGNOFF_TEMP"])
    if here != 27.0:
        raise vfcmeas.MeasureError(f"the drift is trimmed at 27 C, and this run is at {here:g} C")
    temps = {here: measured[best]}
    for temp in TEMPS:
        if temp not in temps:
            temps[temp] = run(best, temp)
        name = f"{temp:g}".replace("-", "m")
        print(f"f_{name}c_khz = {temps[temp] / 1e3:.6g}")
    print(f"drift_ppm_c = {vfcmeas.box_drift_ppm(list(temps), list(temps.values()), measured[best]):.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("trim", "drift"):
        raise SystemExit("usage: trim.py trim|drift")
    try:
        main(sys.argv[1])
    except vfcmeas.MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(1)
