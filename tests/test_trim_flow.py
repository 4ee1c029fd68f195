import json
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_flow as t  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "trim_flow.py")
CASES = os.path.join(os.path.dirname(__file__), "cases", "trim_flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ---- the detailed router's report and log ----

def test_drc_report_known_answer():
    # the first three markers of a real report (detailed_route stopped after iteration 1)
    assert t.read_drc_report(case("drc_3.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert t.read_drc_report("") == 0


def test_drc_report_with_unknown_line_is_an_error():
    lines = case("drc_3.rpt").splitlines()
    lines[3] = "3 violations follow"
    with pytest.raises(t.BenchError, match="line 4"):
        t.read_drc_report("\n".join(lines))


def test_drc_detail_before_any_violation_is_an_error():
    with pytest.raises(t.BenchError, match="line 1"):
        t.read_drc_report("\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2\n")


def test_drc_report_cut_in_a_bbox_is_an_error():
    with pytest.raises(t.BenchError, match="not understood"):
        t.read_drc_report(case("drc_3.rpt") + "violation type: Short\n\tbbox = (1.0, 2.0) - (3.0\n")


def test_route_log_known_answer():
    # 201 after the first iteration, 0 at the end
    assert t.read_route_log(case("route_clean.log")) == 0


def test_route_log_without_count_is_an_error():
    text = "\n".join(line for line in case("route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(t.BenchError, match="Number of violations"):
        t.read_route_log(text)


def test_route_log_cut_short_is_an_error():
    with pytest.raises(t.BenchError, match="Complete detail routing"):
        t.read_route_log(case("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.", ""))


def test_report_and_log_must_agree():
    assert t.route_violations("", case("route_clean.log")) == 0
    with pytest.raises(t.BenchError, match="lists 3 violations, its log says 0"):
        t.route_violations(case("drc_3.rpt"), case("route_clean.log"))
    ended_at_3 = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert t.route_violations(case("drc_3.rpt"), ended_at_3) == 3


# ---- the flow's metrics ----

def test_metrics_known_answer():
    found = t.read_metrics(case("6_report.json"))
    assert found["cells"] == 760
    assert found["cell_area_um2"] == pytest.approx(10198.7, abs=0.1)
    assert found["die_area_um2"] == pytest.approx(23344.7, abs=0.1)
    assert found["filler_cells"] > 0


def test_metrics_without_a_key_is_an_error():
    data = json.loads(case("6_report.json"))
    del data["finish__design__instance__count__stdcell"]
    with pytest.raises(t.BenchError, match="instance__count__stdcell"):
        t.read_metrics(json.dumps(data))


def test_metrics_with_a_word_for_a_number_is_an_error():
    data = json.loads(case("6_report.json"))
    data["finish__design__die__area"] = "N/A"
    with pytest.raises(t.BenchError, match="die__area"):
        t.read_metrics(json.dumps(data))


def test_garbled_metrics_are_an_error():
    with pytest.raises(t.BenchError, match="not JSON"):
        t.read_metrics(case("6_report.json")[:200])


# ---- OpenSTA ----

def test_sta_known_answer():
    values = t.read_sta_output(case("sta_fast.log"), "fast")
    assert values["setup_slack_ns"] == pytest.approx(4.8519)
    assert values["hold_slack_ns"] == pytest.approx(0.0984)
    assert values["cells"] == 760
    assert values["max_fanout_violations"] == 0


def test_sta_cut_short_is_an_error():
    with pytest.raises(t.BenchError, match="end"):
        t.read_sta_output(case("sta_fast.log").replace("TRIM_STA end\n", ""), "fast")


def test_sta_without_a_figure_is_an_error():
    with pytest.raises(t.BenchError, match="hold_slack_ns"):
        t.read_sta_output(case("sta_fast.log").replace("TRIM_STA hold_slack_ns 0.0984\n", ""), "fast")


def test_sta_at_another_corner_is_an_error():
    with pytest.raises(t.BenchError, match="another corner"):
        t.read_sta_output(case("sta_fast.log"), "slow")


def test_sta_figure_twice_is_an_error():
    text = case("sta_fast.log").replace("TRIM_STA end", "TRIM_STA setup_slack_ns 9.0\nTRIM_STA end")
    with pytest.raises(t.BenchError, match="twice"):
        t.read_sta_output(text, "fast")


def test_sta_without_any_path_is_an_error():
    text = case("sta_fast.log").replace("hold_slack_ns 0.0984", "hold_slack_ns 1000000000000000019884624838656.0000")
    with pytest.raises(t.BenchError, match="no path"):
        t.read_sta_output(text, "fast")


def test_sta_word_for_a_number_is_an_error():
    text = case("sta_fast.log").replace("setup_slack_ns 4.8519", "setup_slack_ns unknown")
    with pytest.raises(t.BenchError, match="not a number"):
        t.read_sta_output(text, "fast")
    with pytest.raises(t.BenchError, match="is INF"):
        t.read_sta_output(text.replace("unknown", "INF"), "fast")


def test_unclean_check_setup_is_an_error():
    text = case("sta_fast.log").replace("TRIM_STA check_setup_ends",
                                        "Warning: There are 2 unconstrained endpoints.\nTRIM_STA check_setup_ends")
    with pytest.raises(t.BenchError, match="unconstrained endpoints"):
        t.read_sta_output(text, "fast")


def test_unannotated_loaded_driver_is_an_error():
    text = case("sta_fast.log").replace("unannotated_drivers 0", "unannotated_drivers 2")
    with pytest.raises(t.BenchError, match="no routed parasitics"):
        t.read_sta_output(text, "fast")


# ---- figures and the command ----

def test_figures_take_the_worst_corner():
    slow = t.read_sta_output(case("sta_fast.log").replace("corner fast", "corner slow")
                             .replace("setup_slack_ns 4.8519", "setup_slack_ns 1.2500")
                             .replace("hold_slack_ns 0.0984", "hold_slack_ns 0.3000"), "slow")
    fast = t.read_sta_output(case("sta_fast.log"), "fast")
    metrics = t.read_metrics(case("6_report.json"))
    lines = dict(t.figures(10.0, 20.0, 0, metrics, {"slow": slow, "fast": fast}))
    assert lines["setup_slack_ns"] == "1.2500"
    assert lines["hold_slack_ns"] == "0.0984"
    assert lines["route_violations"] == "0"
    assert lines["cells"] == "760"


def test_failing_flow_is_an_error(tmp_path, monkeypatch):
    fake = tmp_path / "run.sh"
    fake.write_text("#!/bin/sh\necho flow broke\nexit 2\n")
    fake.chmod(0o755)
    monkeypatch.setattr(t, "RUN", str(fake))
    with pytest.raises(t.BenchError, match="exited with 2"):
        t.bench(str(tmp_path / "work"), str(tmp_path), "/nonexistent")


def test_flow_that_leaves_nothing_is_an_error(tmp_path, monkeypatch):
    fake = tmp_path / "run.sh"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setattr(t, "RUN", str(fake))
    with pytest.raises(t.BenchError, match="left no 6_final.v"):
        t.bench(str(tmp_path / "work"), str(tmp_path), "/nonexistent")


def test_command_without_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout


def test_command_without_flow_home_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run([sys.executable, SCRIPT, "--dir", str(tmp_path)], env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "FLOW_HOME" in done.stderr
