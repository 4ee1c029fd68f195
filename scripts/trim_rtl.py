"""Logic bench of the trim controller (rtl/pievfc_trim.sv): the command bench trim_rtl.

Compiles and runs two Icarus benches in $SIGNOFF_DIR (or --dir) and prints two figures:
  failures         failed checks of benches/rtl/tb_pievfc_trim.sv around the real-number model,
                   summed over the tt, ss and ff plants (tests/cases/trim_rtl/*.params)
  unknown_outputs  output bits found X or Z after reset by benches/rtl/tb_pievfc_trim_reset.sv
Each bench's log is kept beside its build. A compile error, a simulation that stops or times out,
or a log without its figures and closing line is an error (exit 1), never a figure."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "pievfc_trim.sv")
MODEL = os.path.join(ROOT, "model", "pievfc_model.sv")
BENCH = os.path.join(ROOT, "benches", "rtl", "tb_pievfc_trim.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "rtl", "tb_pievfc_trim_reset.sv")
CASES = os.path.join(ROOT, "tests", "cases", "trim_rtl")
# plant -> case set: every case on the typical plant, the search cases on the corner plants
RUNS = (("tt", "full"), ("ss", "plant"), ("ff", "plant"))
END = "end of bench"
TIMEOUT_S = 1800


class BenchError(Exception):
    pass


def figure(text, name):
    """The one value printed as 'name = integer' in a bench log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (-?\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the log prints {name} {len(found)} times, not once")
    return int(found[0])


def read_bench_log(text):
    """(failures, cases, misses) of a logic-bench log; the MISS lines must agree with the count."""
    if not re.search(rf"(?m)^{END}$", text):
        raise BenchError("the bench did not reach its end")
    failures = figure(text, "failures")
    cases = figure(text, "cases")
    misses = re.findall(r"(?m)^MISS .*$", text)
    if len(misses) != failures:
        raise BenchError(f"{len(misses)} MISS lines against failures = {failures}")
    if cases < 1:
        raise BenchError("the bench ran no case")
    return failures, cases, misses


def read_reset_log(text):
    """unknown_outputs of a reset-bench log, which must have sampled."""
    if not re.search(rf"(?m)^{END}$", text):
        raise BenchError("the reset bench did not reach its end")
    if figure(text, "samples") < 1:
        raise BenchError("the reset bench took no sample")
    return figure(text, "unknown_outputs")


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{' '.join(command)} timed out after {TIMEOUT_S} s") from error
    text = done.stdout + done.stderr
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(" ".join(command) + "\n" + text)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}: see {log}")
    return text


def compile_bench(folder, name, sources, defines=()):
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"missing source {path}")
    out = os.path.join(folder, name + ".vvp")
    run(["iverilog", "-g2012", "-o", out, *defines, *sources], folder, name + "_compile.log")
    return out


def logic_bench(folder, model):
    total, cases = 0, 0
    for plant, case_set in RUNS:
        params = os.path.join(CASES, plant + ".params")
        if not os.path.isfile(params):
            raise BenchError(f"missing plant {params}")
        image = compile_bench(folder, f"tb_trim_{plant}", [RTL, model, BENCH], [f'-DPLANT="{params}"'])
        text = run(["vvp", "-n", image, f"+set={case_set}"], folder, f"tb_trim_{plant}.log")
        failures, count, misses = read_bench_log(text)
        for line in misses:
            print(f"{plant}: {line}", file=sys.stderr)
        print(f"plant {plant}: {count} cases, {failures} failed checks")
        total += failures
        cases += count
    return total, cases


def reset_bench(folder):
    image = compile_bench(folder, "tb_trim_reset", [RTL, RESET_BENCH])
    return read_reset_log(run(["vvp", "-n", image], folder, "tb_trim_reset.log"))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--model", default=MODEL, help="the converter model (default model/pievfc_model.sv)")
    args = parser.parse_args(argv)
    if not args.dir:
        raise BenchError("no work folder: set SIGNOFF_DIR or give --dir")
    os.makedirs(args.dir, exist_ok=True)
    folder = os.path.abspath(args.dir)
    failures, cases = logic_bench(folder, os.path.abspath(args.model))
    unknown = reset_bench(folder)
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"trim_rtl failed: {error}", file=sys.stderr)
        sys.exit(1)
