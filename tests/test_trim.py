"""Tests of the trim and drift benches' own code (scripts/trim.py): the search on the model in Icarus with a
known answer at both ends of the range, its log's parsing, and the transfer after trim; inputs that must fail."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import trim as t  # noqa: E402
from vfcmeas import MeasureError  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "trim.py")

# an ideal converter: I_T = VIN / R_T, C = 4 pF both ways, window 0.2 V * (75 + code) / 107, no delays, so
# f = S / (2 * 0.2 V * k) with S = 0.3 uA / 4 pF = 75 kV/s: 187.5 kHz at code 32, and 166.667 kHz at
# k = 1.125, between code 45 (167.19 kHz, count 3062.5) and code 46 (165.81 kHz, count 3088.0)
IDEAL = {
    "r_t": 666666.667, "c_ch": 4e-12, "c_dn": 4e-12, "g_ch": 0, "g_dn": 0, "v_l": 0.45, "iref_rth": 0.2,
    "k_base": 75 / 107, **{f"k_b{b}": (1 << b) / 107 for b in range(6)},
    "t0_h": 0, "vod_h": 0, "tst_h": 0, "ve_h": 0, "tst_h_lo": 0, "ve_h_lo": 0, "s_h_mid": 75e3,
    "t0_l": 0, "vod_l": 0, "tst_l": 0, "ve_l": 0, "tst_l_lo": 0, "ve_l_lo": 0, "s_l_mid": 75e3,
    "n_grid": 2, "grid_vin_0": 0.025, "grid_vin_1": 0.4, "grid_verr_0": 0, "grid_verr_1": 0,
    "grid_ach_0": 1, "grid_ach_1": 1, "grid_adn_0": 1, "grid_adn_1": 1,
}

LOG = """trial 32 2731
trial 48 3203
trial 40 2949
trial 44 3036
trial 46 3088
trial 45 3062
trial 46 3088
search_cycles = 23000
trim_done = 1
code = 45
readout_code = 45
fail = 0
end of bench
benches/rtl/tb_pievfc_trim_search.sv:78: $finish called at 735906250 (1ps)
"""


def plant(tmp_path, **change):
    path = tmp_path / "plant.params"
    with open(path, "w") as handle:
        for name, value in {**IDEAL, **change}.items():
            handle.write(f"{name} = {value!r}\n")
    return str(path)


# ---- the search on the model, in Icarus ----------------------------------------------------------------

def test_search_known_answer(tmp_path):
    found = t.search_on_model(plant(tmp_path), str(tmp_path))
    assert (found["code"], found["fail"], found["trim_done"]) == (45, 0, 1)
    # SAR from 32: too fast at 32 keeps bit 5, so the codes rise
    assert [code for code, _ in found["trials"][:2]] == [32, 48]
    assert found["trials"][0][1] == pytest.approx(16 * 32e6 / 187.5e3, abs=1.5)


@pytest.mark.parametrize("c_pf, code", [(2.0, 63), (8.0, 0)])
def test_search_beyond_either_end_sets_fail(tmp_path, c_pf, code):
    # 2 pF: 375 kHz at code 32, 290.8 kHz at 63, too fast; 8 pF: 93.75 kHz at 32, 133.7 kHz at 0, too slow
    found = t.search_on_model(plant(tmp_path, c_ch=c_pf * 1e-12, c_dn=c_pf * 1e-12), str(tmp_path))
    assert (found["code"], found["fail"], found["trim_done"]) == (code, 1, 1)


def test_search_on_a_garbled_plant_fails(tmp_path):
    path = plant(tmp_path)
    with open(path, "a") as handle:
        handle.write("c_ch = four\n")
    with pytest.raises(MeasureError):
        t.search_on_model(path, str(tmp_path))


def test_search_on_a_missing_plant_fails(tmp_path):
    with pytest.raises(MeasureError):
        t.search_on_model(str(tmp_path / "none.params"), str(tmp_path))


# ---- the search log ----------------------------------------------------------------------------------

def test_parse_search_known_answer():
    found = t.parse_search(LOG)
    assert (found["code"], found["fail"], found["trim_done"], found["search_cycles"]) == (45, 0, 1, 23000)
    assert found["trials"][0] == (32, 2731) and found["trials"][-1] == (46, 3088) and len(found["trials"]) == 7


@pytest.mark.parametrize("change, message", [
    (("end of bench\n", ""), "end"),
    (("trim_done = 1", "trim_done = 0"), "did not rise"),
    (("readout_code = 45", "readout_code = 44"), "read-out"),
    (("code = 45\n", "code = x\n"), "whole number"),
    (("fail = 0", "fail = 0\nfail = 1"), "twice"),
    (("fail = 0", "fail = 2"), "0 or 1"),
    (("fail = 0\n", ""), "no fail"),
    (("trial 45 3062\n", "trial 45 3062\nwarning: something\n"), "unparsed"),
    (("trial 45 3062\n", ""), "among them"),
    (("code = 45\nreadout_code = 45", "code = 47\nreadout_code = 47"), "among them"),
])
def test_parse_search_garbled_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        t.parse_search(LOG.replace(*change))


# ---- the transfer after trim -------------------------------------------------------------------------

LINE = [(vin, 1e3 + 800e3 * vin) for vin in (0.4, 0.35, 0.3, 0.25, 0.2, 0.15, 0.1, 0.05, 0.025)]


def test_transfer_known_answer_both_orders():
    for points in (LINE, LINE[::-1]):
        slope, offset, errors = t.transfer(points)
        assert slope == pytest.approx(800e3) and offset == pytest.approx(1e3)
        # 0.2 V: 161 kHz against 166.667 kHz, -3.4%; 25 mV: 21 kHz against 20.833 kHz, +0.8%
        assert errors[0.2] == pytest.approx(100 * (161e3 / 166666.7 - 1), abs=1e-3)
        assert errors[0.025] == pytest.approx(100 * (21e3 / 20833.33 - 1), abs=1e-3)
        assert errors[0.4] == pytest.approx(100 * (321e3 / 333333.3 - 1), abs=1e-3)


def test_transfer_ideal_line_has_no_error():
    slope, offset, errors = t.transfer([(vin, 833.333e3 * vin) for vin, _ in LINE])
    assert slope == pytest.approx(833.333e3) and offset == pytest.approx(0, abs=1e-6)
    assert all(abs(error) < 1e-9 for error in errors.values())


def test_transfer_needs_each_point_once():
    with pytest.raises(MeasureError, match="25 mV"):
        t.transfer(LINE[:-1])
    with pytest.raises(MeasureError, match="200 mV"):
        t.transfer(LINE + [(0.2005, 161e3)])


# ---- the command --------------------------------------------------------------------------------------

def test_command_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT, "trim"], capture_output=True, text=True, env=env)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr and "f_err_pct" not in done.stdout


def test_search_only_at_the_trim_condition(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError, match="trim condition"):
        t.find_code(str(tmp_path), "header.spice", "cells.spice")
