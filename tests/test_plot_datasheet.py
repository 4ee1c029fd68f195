"""scripts/plot_datasheet.py on the synthetic run of tests/cases/plot_datasheet/ (make_cases.py writes it;
its docstring gives each known answer)."""

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import plot_datasheet as p  # noqa: E402
import vfcmeas  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "plot_datasheet.py")
RUN = os.path.join(HERE, "cases", "plot_datasheet", "run")
SPEC = os.path.join(RUN, "spec")


def copy_run(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(RUN, target)
    return str(target)


def replace_in(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))


def cli(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, timeout=120)


# ---- measurements with known answers

@pytest.mark.parametrize("corner, gain, nl", [("tt", 800e3, 0.3125), ("ss", 650e3, 0.192308), ("ff", 980e3, 0.510204)])
def test_transfer_gain_and_nonlinearity(corner, gain, nl):
    points, (offset, slope), measured = p.transfer(os.path.join(SPEC, "nl", corner))
    assert [x for x, _ in points] == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert slope == pytest.approx(gain, rel=1e-6)
    assert offset == pytest.approx(0, abs=1e-3)
    assert measured == pytest.approx(nl, rel=1e-5)


def test_residual_sign_follows_the_bow():
    # tt bows up at the ends (d = +1 kHz), ss down (d = -0.5 kHz)
    tt = p.residual_pct_fs(*p.transfer(os.path.join(SPEC, "nl", "tt"))[:2])
    ss = p.residual_pct_fs(*p.transfer(os.path.join(SPEC, "nl", "ss"))[:2])
    assert tt == pytest.approx([0.3125, -0.3125, -0.3125, 0.3125], rel=1e-5)
    assert ss == pytest.approx([-0.192308, 0.192308, 0.192308, -0.192308], rel=1e-5)


@pytest.mark.parametrize("corner, code, ppm", [("tt", 30, 11.474469), ("ss", 10, 28.480292), ("ff", 41, 5.720006)])
def test_drift_code_and_box(corner, code, ppm):
    found, freqs, drift = p.drift(os.path.join(SPEC, "drift", f"{corner}_temp_27_vdd_1.2"), 27.0)
    assert found == code
    assert list(freqs) == [-20.0, 0.0, 27.0, 85.0]
    assert drift == pytest.approx(ppm, rel=1e-5)


def test_drift_reads_each_temperature_not_swapped():
    _, freqs, _ = p.drift(os.path.join(SPEC, "drift", "ss_temp_27_vdd_1.2"), 27.0)
    assert freqs[-20.0] == pytest.approx(167.0e3, rel=1e-7)
    assert freqs[85.0] == pytest.approx(167.5e3, rel=1e-7)


def test_drift_log_naming_another_code_fails(tmp_path):
    run = copy_run(tmp_path)
    folder = os.path.join(run, "spec", "drift", "tt_temp_27_vdd_1.2")
    replace_in(os.path.join(folder, "command.log"), "code = 30", "code = 31")
    with pytest.raises(p.PlotError, match="code"):
        p.drift(folder, 27.0)


def test_drift_two_codes_over_temperature_fails(tmp_path):
    run = copy_run(tmp_path)
    folder = os.path.join(run, "spec", "drift", "tt_temp_27_vdd_1.2")
    shutil.copy(os.path.join(folder, "code30_85C.dat"), os.path.join(folder, "code12_85C.dat"))
    with pytest.raises(p.PlotError, match="one trimmed code"):
        p.drift(folder, 27.0)


def test_drift_disagreeing_with_its_log_fails(tmp_path):
    run = copy_run(tmp_path)
    folder = os.path.join(run, "spec", "drift", "ss_temp_27_vdd_1.2")
    replace_in(os.path.join(folder, "command.log"), "drift_ppm_c = 28.48", "drift_ppm_c = 14.24")
    with pytest.raises(p.PlotError, match="drift_ppm_c"):
        p.drift(folder, 27.0)


def test_code_step_steady_frequencies():
    points = p.code_step_points(os.path.join(SPEC, "code_step", "tt"))
    assert [code for code, _ in points] == [0, 32, 63]
    assert [f for _, f in points] == pytest.approx([230e3, 160e3, 128e3], rel=1e-6)


def test_trim_points():
    freqs = p.trim_points(os.path.join(SPEC, "trim", "ss_temp_27_vdd_1.2"))
    assert freqs == pytest.approx({10: 167.2e3, 32: 134.0e3}, rel=1e-6)


@pytest.mark.parametrize("corner, delay", [("tt", 7e-6), ("ss", 14e-6), ("ff", 4.5e-6)])
def test_startup_to_the_second_edge(corner, delay):
    # the second edge is the first falling one: lead + period / 2 (a second rising edge would be lead + period)
    time, vdd, _, _, measured = p.startup(os.path.join(SPEC, "startup", f"{corner}_tramp_1e-06"))
    assert measured == pytest.approx(delay, rel=1e-6)
    # time counts from VDD crossing 1.08 V
    assert vfcmeas.crossings(time, vdd, 1.08, "rise")[0] == pytest.approx(0, abs=1e-12)


def test_garbled_waveform_fails(tmp_path):
    run = copy_run(tmp_path)
    path = os.path.join(run, "spec", "startup", "tt_tramp_1e-06", "ramp.dat")
    with open(path) as handle:
        lines = handle.readlines()
    lines[10] = lines[10].replace("e-0", "x-0", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(vfcmeas.MeasureError, match="not a number"):
        p.startup(os.path.dirname(path))


def test_netlist_label():
    assert p.netlist_of(os.path.join(SPEC, "nl", "tt")) == "extracted wincomp core, other cells schematic"


def test_folders_sorted_by_corner():
    assert [corner for corner, _, _ in p.bench_runs(RUN, "startup")] == ["tt", "ss", "ff"]


# ---- the table

def table_line(text, start):
    found = [line for line in text.splitlines() if line.startswith("| " + start)]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_table_min_typ_max_in_both_orders():
    text = p.table(RUN, "python3 scripts/plot_datasheet.py --table RUN")
    assert text.splitlines()[0].startswith("Generated by `python3 scripts/plot_datasheet.py --table RUN`")
    # f rises ss < tt < ff; duty falls tt > ss > ff: min and max must follow the values, not the corners
    assert table_line(text, "frequency at 200 mV")[1:4] == ["134.23 (ss)", "163.57", "203.91 (ff)"]
    assert table_line(text, "output duty")[1:4] == ["49.1 (ff)", "50.5", "50.5 (tt)"]
    assert table_line(text, "drift")[1:4] == ["5.72 (ff)", "11.47", "28.48 (ss)"]
    assert table_line(text, "frequency error")[0] == "frequency error at 200 mV after trim (1.2 V, 27 C)"
    assert table_line(text, "nonlinearity")[6] == "pass, goal missed"
    assert table_line(text, "supply power")[1:4] == ["-", "13.05", "-"]
    assert table_line(text, "start-up")[1:4] == ["4.5 (ff)", "7", "14 (ss)"]
    assert table_line(text, "start-up")[7] == "startup (post.log)"


def test_table_report_not_of_the_logs_fails(tmp_path):
    run = copy_run(tmp_path)
    replace_in(os.path.join(run, "report.json"), '"spec.drift": 28.48', '"spec.drift": 14.24')
    with pytest.raises(p.PlotError, match="not of one run"):
        p.table(run, "test")


def test_table_missing_corner_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(os.path.join(run, "spec", "conv", "ss"))
    with pytest.raises(p.PlotError, match="no f_khz at ss"):
        p.table(run, "test")


def test_table_garbled_report_fails(tmp_path):
    run = copy_run(tmp_path)
    with open(os.path.join(run, "report.json"), "w") as handle:
        handle.write("{not json")
    with pytest.raises(p.PlotError, match="not a sign-off report"):
        p.table(run, "test")


# ---- the command

def test_command_draws_four_pngs(tmp_path):
    done = cli(RUN, str(tmp_path), "--no-model")
    assert done.returncode == 0, done.stderr
    from PIL import Image
    for name in ("transfer.png", "drift.png", "code.png", "startup.png"):
        width, _ = Image.open(tmp_path / name).size
        assert 600 <= width <= 900
    assert sorted(os.listdir(tmp_path)) == ["code.png", "drift.png", "startup.png", "transfer.png"]


def test_command_missing_waveform_fails_and_draws_nothing(tmp_path):
    run = copy_run(tmp_path)
    os.remove(os.path.join(run, "spec", "nl", "ss", "fout.dat"))
    out = tmp_path / "out"
    done = cli(run, str(out), "--no-model")
    assert done.returncode == 1
    assert "fout.dat: no such file" in done.stderr
    assert os.listdir(out) == []


def test_command_without_model_parameters_fails(tmp_path):
    out = tmp_path / "out"
    done = cli(RUN, str(out))
    assert done.returncode == 1
    assert "model_params.txt" in done.stderr and "--no-model" in done.stderr


def test_model_line_asks_the_model_for_every_code(monkeypatch):
    import model
    asked = []

    def fake(params, folder, code=32, vin_lo=0.2, **_):
        asked.append((params, code, vin_lo))
        return [(vin_lo, 1e6 / (75 + code))]

    monkeypatch.setattr(model, "run_model", fake)
    line = p.model_line("params.txt")
    assert [code for code, _ in line] == list(range(64))
    assert line[0][1] == pytest.approx(1e6 / 75) and line[63][1] == pytest.approx(1e6 / 138)
    assert {(one[0], one[2]) for one in asked} == {("params.txt", 0.2)}


def test_run_commit_names_the_checkout(tmp_path):
    folder = tmp_path / "clone" / "build" / "signoff" / "pievfc"
    folder.mkdir(parents=True)
    # no checkout: nothing is claimed
    assert p.run_commit(str(folder)) == ""
    root = str(tmp_path / "clone")
    git = ["git", "-C", root, "-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(git + ["init", "-q"], check=True)
    (tmp_path / "clone" / "a.txt").write_text("one\n")
    subprocess.run(git + ["add", "a.txt"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "one"], check=True)
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    assert p.run_commit(str(folder)) == f", commit {head}"
    # a tracked file changed after the commit
    (tmp_path / "clone" / "a.txt").write_text("two\n")
    assert p.run_commit(str(folder)) == f", commit {head} with uncommitted changes"
