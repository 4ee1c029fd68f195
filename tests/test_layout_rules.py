import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")
GENERATOR = os.path.join(HERE, "cases", "make_rule_cases.py")
CASES = os.path.join(HERE, "cases", "rules")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import layout_rules  # noqa: E402
import make_rule_cases  # noqa: E402

# reference parts each case carries: LU.b 4 um, Metal1 margin 0.78 um
LUB_REFERENCE = 4.0
METAL_REFERENCE = 0.78

# case: (wide_space_margin_um, wide_space_violations, worst layer)
WIDE = {
    "m1_inside": (0.010, 0, "Metal1"),
    "m1_outside": (-0.010, 1, "Metal1"),
    "m1_two_wide_outside": (-0.010, 1, "Metal1"),
    "m2_inside": (0.010, 0, "Metal2"),
    "m2_outside": (-0.010, 1, "Metal2"),
    "m3_inside": (0.010, 0, "Metal3"),
    "m3_outside": (-0.010, 1, "Metal3"),
    "m4_inside": (0.010, 0, "Metal4"),
    "m4_outside": (-0.010, 1, "Metal4"),
    "m5_inside": (0.010, 0, "Metal5"),
    "m5_outside": (-0.010, 1, "Metal5"),
    "m1_width_limit": (METAL_REFERENCE, 0, "Metal1"),
    "m1_width_over": (-0.020, 1, "Metal1"),
    "m2_width_limit": (METAL_REFERENCE, 0, "Metal1"),
    "m2_width_over": (-0.020, 1, "Metal2"),
    "m1_run_limit": (METAL_REFERENCE, 0, "Metal1"),
    "m1_run_over": (-0.020, 1, "Metal1"),
    "m1_stub_short": (METAL_REFERENCE, 0, "Metal1"),
    "m1_stub_long": (-0.020, 1, "Metal1"),
    "m1_shielded": (0.280, 0, "Metal1"),
    "m1_ten_inside": (0.010, 0, "Metal1"),
    "m1_ten_outside": (-0.010, 1, "Metal1"),
    "m3_ten_inside": (0.010, 0, "Metal3"),
    "m3_ten_outside": (-0.010, 1, "Metal3"),
    "m3_ten_width_limit": (0.350, 0, "Metal3"),
    "m3_ten_run_limit": (0.350, 0, "Metal3"),
    "tm2_inside": (0.010, 0, "TopMetal2"),
    "tm2_outside": (-0.010, 1, "TopMetal2"),
    "tm2_width_limit": (METAL_REFERENCE, 0, "Metal1"),
    "tm2_run_limit": (METAL_REFERENCE, 0, "Metal1"),
}

# case: (lub_worst_um, lub_violations, lub_areas)
LUB = {
    "lub_diagonal_inside": (19.990, 0, 1),
    "lub_diagonal_outside": (20.010, 1, 1),
    "lub_straight_inside": (19.990, 0, 1),
    "lub_straight_outside": (20.010, 1, 1),
    "lub_ring_inside": (19.990, 0, 1),
    "lub_ring_outside": (20.010, 1, 1),
    "lub_wells": (12.000, 0, 2),
}

FAILING = ["missing", "garbled", "truncated", "no_cell", "two_tops", "no_nplus", "no_metal", "lub_no_tie"]


@pytest.fixture(scope="session", autouse=True)
def cases():
    subprocess.run([sys.executable, GENERATOR], check=True)


def run(name, *extra, env=None):
    path = os.path.join(CASES, name + ".gds")
    return subprocess.run(
        [sys.executable, SCRIPT, path, *extra], capture_output=True, text=True, env=env
    )


def figures(name, *extra):
    result = run(name, *extra)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
        elif ":" in line:
            key, _, text = line.partition(":")
            found[key] = text.strip()
    return found


@pytest.mark.parametrize("name", sorted(WIDE))
def test_wide_spacing(name):
    margin, violations, layer = WIDE[name]
    found = figures(name)
    assert found["wide_space_margin_um"] == pytest.approx(margin, abs=0.0005)
    assert found["wide_space_violations"] == violations
    assert found["wide_space_worst"].split()[0] == layer
    assert found["lub_worst_um"] == pytest.approx(LUB_REFERENCE, abs=0.002)


@pytest.mark.parametrize("name", sorted(LUB))
def test_latchup(name):
    worst, violations, areas = LUB[name]
    found = figures(name)
    assert found["lub_worst_um"] == pytest.approx(worst, abs=0.002)
    assert found["lub_violations"] == violations
    assert found["lub_areas"] == areas
    assert found["wide_space_margin_um"] == pytest.approx(METAL_REFERENCE, abs=0.0005)


def place(text):
    match = re.search(r"x (\S+) y (\S+) um", text)
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize(
    "name, layer, x",
    [
        ("order_small_first", "Metal1", 10.59),
        ("order_large_first", "Metal1", 0.59),
        ("layers_metal4_worse", "Metal4", 10.60),
        ("layers_metal1_worse", "Metal1", 0.59),
    ],
)
def test_wide_worst_either_order(name, layer, x):
    found = figures(name)
    assert found["wide_space_margin_um"] == pytest.approx(-0.040, abs=0.0005)
    assert found["wide_space_violations"] == 2
    assert found["wide_space_worst"].split()[0] == layer
    assert place(found["wide_space_worst"])[0] == pytest.approx(x, abs=0.01)


@pytest.mark.parametrize("name, x", [("lub_order_right_worse", 25.0), ("lub_order_left_worse", -24.0)])
def test_latchup_worst_either_order(name, x):
    found = figures(name)
    assert found["lub_worst_um"] == pytest.approx(24.0, abs=0.002)
    assert found["lub_violations"] == 2
    assert place(found["lub_worst_place"])[0] == pytest.approx(x, abs=0.01)


def test_ring_worst_inside_area():
    found = figures("lub_ring_outside")
    assert place(found["lub_worst_place"]) == pytest.approx((0.0, 0.0), abs=0.01)


def test_no_wide_line_reports_window():
    found = figures("no_wide")
    assert found["wide_space_pairs"] == 0
    assert found["wide_space_lines"] == 0
    assert found["wide_space_margin_um"] == pytest.approx(layout_rules.SEARCH_WINDOW)
    assert "lower bound" in found["wide_space_worst"]


@pytest.mark.parametrize("name, lines, pairs", [("m1_inside", 1, 1), ("m1_two_wide_outside", 2, 1),
                                                ("tm2_inside", 2, 1)])
def test_wide_lines_and_pairs_counted(name, lines, pairs):
    found = figures(name)
    assert found["wide_space_lines"] == lines
    assert found["wide_space_pairs"] == pairs


@pytest.mark.parametrize("name", FAILING)
def test_cannot_measure_fails(name):
    result = run(name)
    assert result.returncode != 0
    assert "layout_rules:" in result.stderr
    assert "lub_worst_um" not in result.stdout


def test_named_top_cell():
    assert run("two_tops", "--top", "nosuch").returncode != 0
    found = figures("two_tops", "--top", "top")
    assert found["lub_worst_um"] == pytest.approx(LUB_REFERENCE, abs=0.002)


def test_wrong_kit_fails():
    env = dict(os.environ, PDK_ROOT="/tmp/nokit")
    result = run("m1_inside", env=env)
    assert result.returncode != 0
    assert "layer map" in result.stderr


def test_layer_map_from_kit():
    layers = layout_rules.layer_map()
    for name, source in make_rule_cases.LAYERS.items():
        assert layers[name] == source
