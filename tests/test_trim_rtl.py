import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_rtl as t  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "trim_rtl.py")

GOOD = """plant x, set full
case search
  got code 30, FAIL 0, read-out 0111100
case stuck
MISS stuck: FAIL = 0, expected 1 (t = 3.000 us)
cases = 2
failures = 1
end of bench
"""


def test_bench_log_known_answer():
    failures, cases, misses = t.read_bench_log(GOOD)
    assert (failures, cases) == (1, 2)
    assert misses == ["MISS stuck: FAIL = 0, expected 1 (t = 3.000 us)"]


def test_bench_log_without_end_is_an_error():
    with pytest.raises(t.BenchError, match="end"):
        t.read_bench_log(GOOD.replace("end of bench\n", ""))


def test_bench_log_miss_lines_must_agree():
    with pytest.raises(t.BenchError, match="MISS lines"):
        t.read_bench_log(GOOD.replace("failures = 1", "failures = 0"))


def test_bench_log_without_figure_is_an_error():
    with pytest.raises(t.BenchError, match="failures"):
        t.read_bench_log(GOOD.replace("failures = 1\n", ""))


def test_figure_printed_twice_is_an_error():
    with pytest.raises(t.BenchError, match="2 times"):
        t.figure("failures = 0\nfailures = 3\n", "failures")


def test_bench_log_with_no_case_is_an_error():
    text = "cases = 0\nfailures = 0\nend of bench\n"
    with pytest.raises(t.BenchError, match="no case"):
        t.read_bench_log(text)


def test_reset_log():
    assert t.read_reset_log("samples = 10\nunknown_outputs = 3\nend of bench\n") == 3
    with pytest.raises(t.BenchError, match="no sample"):
        t.read_reset_log("samples = 0\nunknown_outputs = 0\nend of bench\n")
    with pytest.raises(t.BenchError, match="end"):
        t.read_reset_log("samples = 10\nunknown_outputs = 0\n")


def test_missing_model_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--dir", str(tmp_path), "--model", str(tmp_path / "none.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "missing source" in done.stderr
    assert "failures =" not in done.stdout


def test_no_work_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr


def test_rtl_lints_clean():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", t.RTL], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_reset_bench_has_no_unknown_output(tmp_path):
    assert t.reset_bench(str(tmp_path)) == 0


def test_bench_compiles_with_the_model(tmp_path):
    params = os.path.join(t.CASES, "tt.params")
    image = t.compile_bench(str(tmp_path), "tb", [t.RTL, t.MODEL, t.BENCH], [f'-DPLANT="{params}"'])
    assert os.path.isfile(image)


def test_plants_exist():
    for plant, _ in t.RUNS:
        assert os.path.isfile(os.path.join(t.CASES, plant + ".params"))
