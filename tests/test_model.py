"""Tests of the real-number model's measurement code (scripts/model.py) and of the model itself in Icarus
(model/pievfc_model.sv): known answers, both orders where a worst or a side is picked, and inputs that must fail."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model as m  # noqa: E402
from vfcmeas import MeasureError  # noqa: E402

# round numbers: I_T = VIN / R_T, C = 4 pF both ways, window 0.2 V at code 32 with the ideal DAC
ROUND = {
    "r_t": 666666.667, "c_ch": 4e-12, "c_dn": 4e-12, "g_ch": 0, "g_dn": 0, "v_l": 0.45, "iref_rth": 0.2,
    "k_base": 75 / 107, **{f"k_b{b}": (1 << b) / 107 for b in range(6)},
    "t0_h": 0, "vod_h": 0, "tst_h": 0, "ve_h": 0, "tst_h_lo": 0, "ve_h_lo": 0, "s_h_mid": 75e3,
    "t0_l": 0, "vod_l": 0, "tst_l": 0, "ve_l": 0, "tst_l_lo": 0, "ve_l_lo": 0, "s_l_mid": 75e3,
    "n_grid": 2, "grid_vin_0": 0.025, "grid_vin_1": 0.4, "grid_verr_0": 0, "grid_verr_1": 0,
    "grid_ach_0": 1, "grid_ach_1": 1, "grid_adn_0": 1, "grid_adn_1": 1,
}


def write(path, params, extra=""):
    with open(path, "w") as handle:
        handle.write("# test parameters\n")
        for name, value in params.items():
            handle.write(f"{name} = {value!r}\n")
        handle.write(extra)
    return str(path)


def model_f(tmp_path, params, code=32, vin=0.2, points=1, vin_hi=None):
    return m.run_model(write(tmp_path / "p.txt", params), str(tmp_path), code=code, vin_lo=vin, vin_hi=vin_hi,
                       points=points)


def expected_f(params, vin, code=32):
    """The model's equation by hand: straight ramps, turns past each threshold."""
    i_t = vin / params["r_t"]
    up = params["grid_ach_0"] * i_t / params["c_ch"]
    down = params["grid_adn_0"] * i_t / params["c_dn"]
    k = params["k_base"] + sum(params[f"k_b{b}"] for b in range(6) if code >> b & 1)
    high = "" if up >= params["s_h_mid"] else "_lo"
    low = "" if down >= params["s_l_mid"] else "_lo"
    excursion = (k * params["iref_rth"] + params["ve_h" + high] + params["ve_l" + low]
                 + up * (params["t0_h"] + params["tst_h" + high]) + params["vod_h"]
                 + down * (params["t0_l"] + params["tst_l" + low]) + params["vod_l"])
    return 1 / (excursion / up + excursion / down)


# ---- the model in Icarus ----------------------------------------------------------------------------------

def test_model_known_answer(tmp_path):
    found = model_f(tmp_path, ROUND, vin=0.025, vin_hi=0.4, points=3)
    # T = 2 C dV R_T / VIN: f = VIN * 937.5 kHz/V
    for vin, freq in found:
        assert freq == pytest.approx(vin * 937500, rel=2e-5)


def test_model_code_and_delays_not_swapped(tmp_path):
    # unequal charge and discharge, and unequal terms at the two thresholds
    params = dict(ROUND, c_dn=3e-12, t0_h=30e-9, vod_h=1e-3, tst_h=5e-9, ve_h=2e-3, tst_h_lo=8e-9, ve_h_lo=1e-3,
                  t0_l=10e-9, vod_l=-0.5e-3, tst_l=1e-9, ve_l=0.5e-3, tst_l_lo=3e-9, ve_l_lo=0.2e-3)
    # 300 mV lies above both mid slopes (75 kV/s), 50 mV below them: each side's edge terms
    for code, vin in ((0, 0.3), (10, 0.3), (63, 0.3), (32, 0.05)):
        (_, freq), = model_f(tmp_path, params, code=code, vin=vin)
        assert freq == pytest.approx(expected_f(params, vin, code), rel=2e-5)
    # the mid slopes between the charge (75 kV/s at 200 mV) and discharge (100 kV/s) slopes: one side each
    params.update(s_h_mid=80e3, s_l_mid=80e3)
    (_, freq), = model_f(tmp_path, params, vin=0.2)
    assert freq == pytest.approx(expected_f(params, 0.2), rel=2e-5)
    # larger code, larger window, lower frequency
    assert model_f(tmp_path, params, code=63)[0][1] < model_f(tmp_path, params, code=0)[0][1]


def test_model_loop_error_and_ratios(tmp_path):
    # a +1 mV loop error lowers I_T; a_ch = 1.01 raises the charge current
    params = dict(ROUND, grid_verr_0=1e-3, grid_verr_1=1e-3, grid_ach_0=1.01, grid_ach_1=1.01)
    (_, freq), = model_f(tmp_path, params, vin=0.2)
    i_t = 0.199 / ROUND["r_t"]
    period = 4e-12 * 0.2 / (1.01 * i_t) + 4e-12 * 0.2 / i_t
    assert freq == pytest.approx(1 / period, rel=2e-5)


BENCH = """`timescale 1ns/1ps
module tb;
  reg [5:0] trim = 32;
  wire fout;
  real t[0:9];
  integer n;
  pievfc_model #(.PARAMS(`PIEVFC_PARAMS)) dut (.TRIM(trim), .FOUT(fout));
  initial begin
    dut.vin = 0.2;
    #1;
    repeat (3) @(posedge fout);
    // code 0 part-way up a charge ramp that has passed code 0's V_H: the turn comes at once
    #(STEP) trim = 0;
    for (n = 0; n < 10; n = n + 1) begin @(posedge fout); t[n] = $realtime; end
    $display("first %.6f", t[0]);
    $display("late %.6f", t[9] - t[8]);
    $finish;
  end
endmodule
"""


def run_bench(tmp_path, params, step_ns):
    path = write(tmp_path / "p.txt", params)
    bench = tmp_path / "tb.sv"
    bench.write_text(BENCH.replace("STEP", str(step_ns)))
    image = str(tmp_path / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, f'-DPIEVFC_PARAMS="{path}"', m.MODEL, str(bench)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True)
    return {line.split()[0]: float(line.split()[1]) for line in done.stdout.splitlines()
            if line.split() and line.split()[0] in ("first", "late")}


def test_model_trim_acts_at_once(tmp_path):
    # 4 pF, 200 mV: 0.075 V/us both ways; code 32 period 5.333 us, code 0 3.738 us
    params = dict(ROUND)
    up = 0.2 / ROUND["r_t"] / 4e-12 * 1e-9           # V/ns
    # the charge ramp starts at V_L at the third rising edge; after 2.5 us VC = V_L + 0.1875 V,
    # above code 0's window (0.140 V): the comparator decides at once (t0 = tst = 0)
    found = run_bench(tmp_path, params, 2500)
    window0 = 75 / 107 * 0.2
    late = 2 * window0 / up
    assert found["late"] == pytest.approx(late, rel=1e-4)
    # VC stays continuous: it falls from V_L + 0.1875 V to V_L, where the next charge (FOUT rising) starts
    start = 3 * 2 * 0.2 / up
    assert found["first"] == pytest.approx(start + 2500 + 0.1875 / up, rel=1e-4)
    # before code 0's V_H: the ramp carries on to the new threshold
    found = run_bench(tmp_path, params, 1000)
    assert found["first"] == pytest.approx(start + window0 / up + window0 / up, rel=1e-4)


@pytest.mark.parametrize("change", [
    ("drop", "c_ch"),
    ("set", "c_ch", "abc"),
    ("set", "c_ch", "4e-12 junk"),
    ("raw", "c_dn=4e-12\n"),
    ("raw", "unknown_term = 1\n"),
    ("drop", "grid_adn_1"),
    ("raw", "grid_vin_2 = 0.5\n"),
    ("set", "n_grid", "2.5"),
])
def test_model_bad_parameters_fail(tmp_path, change):
    params = {name: repr(value) for name, value in ROUND.items()}
    extra = ""
    if change[0] == "drop":
        del params[change[1]]
    elif change[0] == "set":
        params[change[1]] = change[2]
    else:
        if "c_dn" in change[1]:
            del params["c_dn"]
        extra = change[1]
    path = tmp_path / "p.txt"
    path.write_text("".join(f"{n} = {v}\n" for n, v in params.items()) + extra)
    with pytest.raises(MeasureError):
        m.run_model(str(path), str(tmp_path))


def test_model_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        m.run_model(str(tmp_path / "absent.txt"), str(tmp_path))


def test_model_output_parsing():
    assert m.parse_model_output(0, "point 0.2 32 1000\n$finish called at 5\n", 32, 1) == [(0.2, 1000.0)]
    with pytest.raises(MeasureError):
        m.parse_model_output(0, "point 0.2 32 1000\n", 32, 2)
    with pytest.raises(MeasureError):
        m.parse_model_output(1, "point 0.2 32 1000\n", 32, 1)
    with pytest.raises(MeasureError):
        m.parse_model_output(0, "FATAL: no edge\npoint 0.2 32 1000\n", 32, 1)
    with pytest.raises(MeasureError):
        m.parse_model_output(0, "point 0.2 31 1000\n", 32, 1)


# ---- measurements on waveforms ----------------------------------------------------------------------------

def triangle(up, down, v_l, v_h, delay_h, delay_l, rest_h, rest_l, cycles=5, step=1e-9):
    """A timing node that turns rest + S * delay past each threshold, with the steering decision vsr crossing
    zero `delay` after VC crosses the threshold (vsr > 0 while charging), and FOUT high while charging.
    Returns the run (time, vc, vhr, vlr, vsr, fout) and the period."""
    top = v_h + rest_h + up * delay_h
    bottom = v_l - rest_l - down * delay_l
    rise_time, fall_time = (top - bottom) / up, (top - bottom) / down
    period = rise_time + fall_time
    time, vc, vsr, fout = [], [], [], []
    count = int(cycles * period / step)
    cross_h = (v_h - bottom) / up
    cross_l = rise_time + (top - v_l) / down
    for index in range(count):
        t = index * step
        phase = t % period
        if phase < rise_time:
            value = bottom + up * phase
        else:
            value = top - down * (phase - rise_time)
        vc.append(value)
        time.append(t)
        # the decision swings through zero in 10 ns, so its crossing lies between samples as it would
        down_at, up_at = cross_h + delay_h, cross_l + delay_l
        if phase < 0.5 * (down_at + up_at):
            vsr.append(0.3 * max(-1.0, min(1.0, (down_at - phase) / 10e-9)))
        else:
            vsr.append(0.3 * max(-1.0, min(1.0, (phase - up_at) / 10e-9)))
        fout.append(1.2 if phase < rise_time else 0.0)
    return (time, vc, [v_h] * count, [v_l] * count, vsr, fout), period


def test_ramp_cycle_known_answer():
    # 4.5 cycles end on a charge ramp past its mid (the last cycle starts with a charge ramp), 4.9 cycles on a
    # discharge ramp past its mid (a discharge ramp first): the same figures both ways
    for cycles in (4.5, 4.9):
        run, period = triangle(up=0.07e6, down=0.06e6, v_l=0.45, v_h=0.65, delay_h=30e-9, delay_l=40e-9,
                               rest_h=1e-3, rest_l=2e-3, cycles=cycles)
        cycle = m.ramp_cycle(run, 0.55, 0.1, 0.0, run[0][-1])
        assert (cycle["rise"] < cycle["fall"]) == (cycles == 4.5)
        assert cycle["up"] == pytest.approx(0.07e6, rel=1e-6)
        assert cycle["down"] == pytest.approx(0.06e6, rel=1e-6)
        assert cycle["period"] == pytest.approx(period, rel=1e-6)
        assert cycle["delay_h"] == pytest.approx(30e-9, abs=1e-11)
        assert cycle["delay_l"] == pytest.approx(40e-9, abs=1e-11)
        assert cycle["high"] == pytest.approx(0.1 + 1e-3 + 0.07e6 * 30e-9, rel=1e-6)
        assert cycle["low"] == pytest.approx(0.1 + 2e-3 + 0.06e6 * 40e-9, rel=1e-6)
        assert cycle["fout_high_charging"]


def test_ramp_cycle_decision_before_the_threshold():
    # an offset: the discharge turns 1.3 mV before V_L, the decision 30 ns before VC would pass it
    run, _ = triangle(up=0.07e6, down=0.06e6, v_l=0.45, v_h=0.65, delay_h=20e-9, delay_l=-30e-9,
                      rest_h=1e-3, rest_l=0.5e-3)
    assert min(run[1]) > 0.45
    cycle = m.ramp_cycle(run, 0.55, 0.1, 0.0, run[0][-1])
    assert cycle["delay_l"] == pytest.approx(-30e-9, abs=1e-11)
    assert cycle["delay_h"] == pytest.approx(20e-9, abs=1e-11)
    assert cycle["low"] == pytest.approx(0.1 + 0.5e-3 - 0.06e6 * 30e-9, rel=1e-6)


def test_ramp_cycle_output_polarity():
    run, _ = triangle(0.07e6, 0.06e6, 0.45, 0.65, 30e-9, 40e-9, 0, 0)
    inverted = run[:5] + ([1.2 - v for v in run[5]],)
    assert not m.ramp_cycle(inverted, 0.55, 0.1, 0.0, run[0][-1])["fout_high_charging"]


def test_ramp_cycle_needs_three_ramps():
    run, period = triangle(0.07e6, 0.06e6, 0.45, 0.65, 30e-9, 40e-9, 0, 0, cycles=1.5)
    assert m.ramp_cycle(run, 0.55, 0.1, 0.0, run[0][-1])["period"] == pytest.approx(period, rel=1e-6)
    run, _ = triangle(0.07e6, 0.06e6, 0.45, 0.65, 30e-9, 40e-9, 0, 0, cycles=0.9)
    with pytest.raises(MeasureError):
        m.ramp_cycle(run, 0.55, 0.1, 0.0, run[0][-1])


def test_turn_heights_both_orders():
    high, low = m.turn_heights(0.0, 3e-6, 5e-6, 0.1e6, 0.2e6, 0.1e6)
    assert high == pytest.approx(0.1e6 * 0.2e6 * 3e-6 / 0.3e6)
    assert low == pytest.approx(0.1e6 * 0.2e6 * 2e-6 / 0.3e6)
    swapped = m.turn_heights(0.0, 2e-6, 5e-6, 0.1e6, 0.2e6, 0.1e6)
    assert swapped[0] < swapped[1]
    with pytest.raises(MeasureError):
        m.turn_heights(0.0, 6e-6, 5e-6, 0.1e6, 0.2e6, 0.1e6)
    with pytest.raises(MeasureError):
        m.turn_heights(0.0, 3e-6, 5e-6, -0.1e6, 0.2e6, 0.1e6)


def test_fit_delay_and_edge_known_answer_both_orders():
    t0, v_od = 25e-9, 0.5e-3
    slow, fast = 0.07e6, 0.14e6
    for a, b in ((slow, fast), (fast, slow)):
        got = m.fit_delay(a, t0 + v_od / a, b, t0 + v_od / b)
        assert got[0] == pytest.approx(t0, rel=1e-9) and got[1] == pytest.approx(v_od, rel=1e-9)
        got = m.fit_edge(a, 1e-3 + a * 3e-9, b, 1e-3 + b * 3e-9)
        assert got[0] == pytest.approx(1e-3, rel=1e-9) and got[1] == pytest.approx(3e-9, rel=1e-9)
    with pytest.raises(MeasureError):
        m.fit_delay(slow, 30e-9, slow, 31e-9)
    with pytest.raises(MeasureError):
        m.fit_edge(-slow, 1e-3, fast, 2e-3)


def test_parameters_recover_a_known_circuit(tmp_path):
    """Synthetic block-bench results of a known circuit give back its parameters, and the model then gives
    back its periods at the three slopes."""
    v_l, window, r_t = 0.45, 0.2, 666666.667
    t0_h, vod_h, tst_h, ve_h, tst_h_lo, ve_h_lo = 24e-9, 0.5e-3, 3e-9, 1.4e-3, 6e-9, 1.2e-3
    t0_l, vod_l, tst_l, ve_l, tst_l_lo, ve_l_lo = 29e-9, -0.7e-3, 1e-9, 0.8e-3, 4e-9, 0.5e-3
    c_ch, c_dn = 4.36e-12, 4.34e-12
    inputs = m.DC_INPUTS
    i_up = [0.9988 * vin / r_t for vin in inputs]
    i_dn = [0.97 * vin / r_t for vin in inputs]
    at200 = inputs.index(0.2)
    dc = {"r_t": r_t, "v_l": v_l, "verr": [0.0] * len(inputs),
          "window": {code: window * (70 + code) / 102 for code in (0, 1, 2, 4, 8, 16, 32, 63)},
          "i_up": i_up, "i_dn": i_dn, "i_up_lo": 1.001 * i_up[at200], "i_up_hi": 0.999 * i_up[at200],
          "i_dn_lo": 0.99 * i_dn[at200], "i_dn_hi": 1.01 * i_dn[at200]}
    cap = {"c_ch": c_ch, "c_dn": c_dn}
    timing, periods = {}, {}
    mid_up, mid_down = i_up[at200] / c_ch, i_dn[at200] / c_dn
    # the edges of the low segment meet the high ones at the 200 mV slopes
    ve_h_lo = ve_h + mid_up * (tst_h - tst_h_lo)
    ve_l_lo = ve_l + mid_down * (tst_l - tst_l_lo)
    for level in (0.4, 0.2, 0.025):
        at = inputs.index(level)
        up, down = i_up[at] / c_ch, i_dn[at] / c_dn
        rest_h = ve_h + up * tst_h if level >= 0.2 else ve_h_lo + up * tst_h_lo
        rest_l = ve_l + down * tst_l if level >= 0.2 else ve_l_lo + down * tst_l_lo
        run, periods[level] = triangle(up, down, v_l, v_l + window, t0_h + vod_h / up, t0_l + vod_l / down,
                                       rest_h, rest_l, cycles=2.2, step=2e-10 / level)
        timing[level] = m.ramp_cycle(run, v_l + window / 2, window / 2, 0.0, run[0][-1])
    params, figures = m.parameters(dc, cap, timing, (1.2, 27.0))
    for name, value in (("c_ch", c_ch), ("c_dn", c_dn), ("t0_h", t0_h), ("vod_h", vod_h), ("tst_h", tst_h),
                        ("ve_h", ve_h), ("tst_h_lo", tst_h_lo), ("ve_h_lo", ve_h_lo), ("t0_l", t0_l),
                        ("vod_l", vod_l), ("tst_l", tst_l), ("ve_l", ve_l), ("tst_l_lo", tst_l_lo),
                        ("ve_l_lo", ve_l_lo), ("s_h_mid", mid_up), ("s_l_mid", mid_down)):
        assert params[name] == pytest.approx(value, rel=1e-3, abs=2e-12 if name.startswith("t") else 2e-6), name
    assert params["iref_rth"] == pytest.approx(window)
    assert params["k_base"] == pytest.approx(70 / 102) and params["k_base"] + params["k_b5"] == pytest.approx(1.0)
    # the currents fall 0.2% from 10 to 90% while charging and rise 2% while discharging
    assert params["g_ch"] == pytest.approx(-0.002 / (0.8 * window)) and params["g_dn"] == pytest.approx(0.02 / (0.8 * window))
    assert figures["c_ch_pf"] == pytest.approx(4.36, rel=1e-6) and figures["c_dn_pf"] == pytest.approx(4.34, rel=1e-6)
    assert figures["c_ch_ramp_200mv_err_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["k_code0"] == pytest.approx(70 / 102) and figures["k_code63"] == pytest.approx(133 / 102)
    assert figures["dac_min_step_lsb"] == pytest.approx(1.0)
    assert figures["excursion_200mv_v"] == pytest.approx(timing[0.2]["high"] + timing[0.2]["low"])
    path = tmp_path / "p.txt"
    m.write_params(str(path), params, "synthetic")
    assert m.read_params(str(path))["c_ch"] == pytest.approx(c_ch, rel=1e-9)
    for level in (0.4, 0.2, 0.025):
        (_, freq), = m.run_model(str(path), str(tmp_path), vin_lo=level)
        assert freq == pytest.approx(1 / periods[level], rel=2e-4)


# ---- the DAC's steps ---------------------------------------------------------------------------------------

def test_dac_min_step_known_answer():
    ideal = [1, 2, 4, 8, 16, 32]
    assert m.dac_min_step([w / 102 for w in ideal])[0] == pytest.approx(1.0)
    # one MSB finger on bit 4: 31 against 17 + 8 + 4 + 2 + 1 = 32, -1 finger at the 31/32 carry
    step, code = m.dac_min_step([1, 2, 4, 8, 17, 31])
    assert step == pytest.approx(-1.0) and code == 31
    # the negative step at the 15/16 carry instead, and a worse one there than a lesser one at 31/32
    step, code = m.dac_min_step([1, 2, 4, 9, 15, 32])
    assert step == pytest.approx(-1.0) and code == 15
    step, code = m.dac_min_step([1, 2, 4, 10, 14, 32.5])
    assert code == 15 and step == pytest.approx((14 - 17) / (63.5 / 63))
    step, code = m.dac_min_step([1, 2, 4, 8.4, 16.5, 30.1])
    assert code == 31 and step == pytest.approx((30.1 - 31.9) / (62.0 / 63))
    # a gain error alone leaves the steps at 1 LSB
    assert m.dac_min_step([1.01 * w for w in ideal])[0] == pytest.approx(1.0)


def test_dac_min_step_garbled_fails():
    with pytest.raises(MeasureError):
        m.dac_min_step([1, 2, 4, 8, 16])
    with pytest.raises(MeasureError):
        m.dac_min_step([0] * 6)


# ---- the capacitance bench --------------------------------------------------------------------------------

def write_cap(folder, c_ch, c_dn, i_ch, i_dn, v_l=0.45, window=0.2, slope=7e4, settle=5e-6, step=5e-9, lost=None):
    """model_cap.dat as the deck's hold source makes it: VC on its piecewise-linear path, the current out of
    the node I_dc(V) - C(V) dV/dt and VS - VR (+0.33 V charging, -0.33 V discharging, turning where VC passes
    V_H). c_* and i_* are functions of VC; `lost` = a time at which the state is wrong for 100 ns."""
    start, top, bot, over = v_l - 0.02, v_l + 0.92 * window, v_l + 0.08 * window, v_l + window + 0.03
    corners = [(0.0, start)]
    for target in (top, bot, over):
        corners.append((corners[-1][0] + abs(target - corners[-1][1]) / slope, target))
    corners.append((corners[-1][0] + settle, over))
    for target in (bot, top):
        corners.append((corners[-1][0] + abs(target - corners[-1][1]) / slope, target))
    turned = None
    with open(os.path.join(folder, "model_cap.dat"), "w") as handle:
        t = 0.0
        while t <= corners[-1][0]:
            segment = next(i for i in range(1, len(corners)) if t <= corners[i][0])
            (t0, v0), (t1, v1) = corners[segment - 1], corners[segment]
            rate = (v1 - v0) / (t1 - t0)
            vc = v0 + rate * (t - t0)
            if turned is None and vc > v_l + window:
                turned = t
            charging = turned is None
            current = (i_ch(vc) - c_ch(vc) * rate) if charging else (i_dn(vc) - c_dn(vc) * rate)
            vsr = 0.33 if charging else -0.33
            if lost is not None and lost <= t < lost + 100e-9:
                vsr = -vsr
            handle.write(f"{t:.9e} {vc:.9e} {t:.9e} {current:.9e} {t:.9e} {vsr:.6e}\n")
            t += step
    return corners


def test_cap_terms_known_answer_both_states(tmp_path):
    # C and the dc current vary linearly over the window, so their means over 10..90% are their values at its mid
    mid = 0.55
    for c_ch, c_dn in ((4.36e-12, 4.30e-12), (4.30e-12, 4.36e-12)):
        write_cap(str(tmp_path), lambda v: c_ch * (1 + 0.5 * (v - mid)), lambda v: c_dn * (1 - 0.3 * (v - mid)),
                  lambda v: 300e-9 * (1 - 0.01 * (v - mid)), lambda v: -290e-9 * (1 + 0.04 * (v - mid)))
        terms = m.cap_terms(str(tmp_path), 0.45, 0.2)
        assert terms["c_ch"] == pytest.approx(c_ch, rel=1e-4) and terms["c_dn"] == pytest.approx(c_dn, rel=1e-4)
        assert terms["i_ch"] == pytest.approx(300e-9, rel=1e-4) and terms["i_dn"] == pytest.approx(-290e-9, rel=1e-4)


def test_cap_terms_state_lost_fails(tmp_path):
    args = (lambda v: 4.36e-12, lambda v: 4.3e-12, lambda v: 300e-9, lambda v: -290e-9)
    corners = write_cap(str(tmp_path), *args)
    # inside the charging up pass and inside the discharging down pass
    for lost in (0.5 * (corners[0][0] + corners[1][0]), 0.5 * (corners[4][0] + corners[5][0])):
        write_cap(str(tmp_path), *args, lost=lost)
        with pytest.raises(MeasureError):
            m.cap_terms(str(tmp_path), 0.45, 0.2)


def test_cap_terms_garbled_fails(tmp_path):
    args = (lambda v: 4.36e-12, lambda v: 4.3e-12, lambda v: 300e-9, lambda v: -290e-9)
    write_cap(str(tmp_path), *args)
    path = tmp_path / "model_cap.dat"
    lines = path.read_text().splitlines()
    # the run cut short in the discharging state's last pass
    path.write_text("\n".join(lines[:len(lines) * 3 // 4]) + "\n")
    with pytest.raises(MeasureError):
        m.cap_terms(str(tmp_path), 0.45, 0.2)
    path.write_text("\n".join(lines[:10] + ["1e-6 0.5 1e-6 x 1e-6 0.33"] + lines[10:]) + "\n")
    with pytest.raises(MeasureError):
        m.cap_terms(str(tmp_path), 0.45, 0.2)
    # the window read wrong: the span's ends are not crossed as the deck crosses them
    write_cap(str(tmp_path), *args)
    with pytest.raises(MeasureError):
        m.cap_terms(str(tmp_path), 0.45, 0.3)
    path.unlink()
    with pytest.raises(MeasureError):
        m.cap_terms(str(tmp_path), 0.45, 0.2)


def test_mean_between_known_answer():
    time = [0.0, 1.0, 2.0, 4.0]
    value = [0.0, 2.0, 2.0, 6.0]
    assert m.mean_between(time, value, 0.0, 4.0) == pytest.approx((1 + 2 + 8) / 4)
    assert m.mean_between(time, value, 0.5, 3.0) == pytest.approx((0.75 + 2 + 3) / 2.5)
    with pytest.raises(MeasureError):
        m.mean_between(time, value, 1.0, 5.0)


def test_timing_run_length():
    # 0.2 V at 70 and 66 kV/s: a period of 5.88 us; the run holds two charge ramps and 0.9 of two discharge ramps
    tstep, tstop = m.timing_run_length(0.2, 70e3, 66e3)
    period = 0.2 / 70e3 + 0.2 / 66e3
    assert tstep == pytest.approx(period / m.SAMPLES_PER_PERIOD)
    assert tstop == pytest.approx(1.04 * (0.42 / 70e3 + 0.36 / 66e3))
    # the slopes are not swapped
    assert m.timing_run_length(0.2, 66e3, 70e3)[1] == pytest.approx(1.04 * (0.42 / 66e3 + 0.36 / 70e3))


# ---- files -----------------------------------------------------------------------------------------------

def test_read_pairs(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n 0 5 0 6\n")
    xs, (a, b) = m.read_pairs(str(path), 2)
    assert xs == [0, 1, 0] and a == [1, 3, 5] and b == [2, 4, 6]
    path.write_text(" 0 1 0 2\n 1 3 1\n")
    with pytest.raises(MeasureError):
        m.read_pairs(str(path), 2)
    path.write_text(" 0 1 0 x\n")
    with pytest.raises(MeasureError):
        m.read_pairs(str(path), 2)
    path.write_text("")
    with pytest.raises(MeasureError):
        m.read_pairs(str(path), 2)
    with pytest.raises(MeasureError):
        m.read_pairs(str(tmp_path / "absent.dat"), 2)


def test_read_params_python(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# c\na = 1.5 # x\n\nb = -2e-3\n")
    assert m.read_params(str(path)) == {"a": 1.5, "b": -2e-3}
    for bad in ("a = x\n", "a=1\n", "a = 1 2\n", "a = nan\n"):
        path.write_text(bad)
        with pytest.raises(MeasureError):
            m.read_params(str(path))
    with pytest.raises(MeasureError):
        m.read_params(str(tmp_path / "absent.txt"))


def test_header_at(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n.param vref=0.4\n")
    path = m.header_at(str(header), str(tmp_path), vdd=1.08, temp=-20)
    text = open(path).read()
    assert ".temp -20\n" in text and ".param vdd=1.08\n" in text and ".param vref=0.4" in text
    assert m.header_at(str(header), str(tmp_path)) == str(header)
    header.write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(MeasureError):
        m.header_at(str(header), str(tmp_path), temp=85)


LOG = "mdc r_t 666000\nmdc v_l 0.45\nmdc window 0.2\n"


def write_dc(folder, lost=None, plans=None):
    """model_dc_up.dat and _dn.dat, points at every half index of the plans (DC_UP, DC_DN), with
    I_CH = 1.5 uA/V * VIN and I_DN = 1.45 uA/V * VIN at the window's mid (V_L 0.45 V, window 0.2 V), each
    changing with the hold (I_CH by -5%, I_DN by +10% per window); `lost` = (file, point) puts the comparator
    in the wrong state there."""
    for name, plan, sign, slope in (("up", m.DC_UP, 1, -0.05), ("dn", m.DC_DN, -1, 0.1)):
        plan = plans[name] if plans else plan
        with open(os.path.join(folder, f"model_dc_{name}.dat"), "w") as handle:
            for point in range(2 * len(plan) - 1):
                a, b = plan[point // 2], plan[min(point // 2 + 1, len(plan) - 1)]
                share = 0.5 * (point % 2)
                hold, vin = a[0] + share * (b[0] - a[0]), a[1] + share * (b[1] - a[1])
                current = sign * (1.5e-6 if sign > 0 else 1.45e-6) * vin * (1 + slope * (hold - 0.5))
                vsr = 0.33 * sign
                if lost == (name, point):
                    vsr = -vsr
                vc = 0.45 + 0.2 * hold
                values = (vc, current, vsr, -1e-4 - 1e-3 * vin, 0.65, 0.45, vin)
                x = 0.5 * point
                handle.write(" ".join(f"{x:.6e} {value:.9e}" for value in values) + "\n")


def test_dc_terms_known_answer(tmp_path):
    write_dc(str(tmp_path))
    terms = m.dc_terms(str(tmp_path), LOG)
    at = m.DC_INPUTS.index(0.2)
    assert terms["r_t"] == 666000
    assert terms["i_up"][at] == pytest.approx(0.3e-6) and terms["i_dn"][at] == pytest.approx(0.29e-6)
    assert terms["i_up"][0] == pytest.approx(1.5e-6 * 0.025) and terms["i_dn"][-1] == pytest.approx(1.45e-6 * 0.4)
    # 10% and 90% of the window at 200 mV, each state's own, not swapped
    assert terms["i_up_lo"] == pytest.approx(0.3e-6 * 1.02) and terms["i_up_hi"] == pytest.approx(0.3e-6 * 0.98)
    assert terms["i_dn_lo"] == pytest.approx(0.29e-6 * 0.96) and terms["i_dn_hi"] == pytest.approx(0.29e-6 * 1.04)
    assert terms["v_l"] == pytest.approx(0.45) and terms["verr"][at] == pytest.approx(-3e-4)
    assert terms["verr"][-1] == pytest.approx(-5e-4)


def test_dc_terms_state_lost_fails(tmp_path):
    # a point between the plan's points counts too
    for lost in (("up", 3), ("dn", 38), ("up", 20)):
        write_dc(str(tmp_path), lost)
        with pytest.raises(MeasureError):
            m.dc_terms(str(tmp_path), LOG)


def test_dc_terms_plan_order_fails(tmp_path):
    """Sweeps in another order than the plan's (the input falling while charging) must not read."""
    write_dc(str(tmp_path), plans={"up": [(h, 0.425 - v) for h, v in m.DC_UP], "dn": m.DC_DN})
    with pytest.raises(MeasureError):
        m.dc_terms(str(tmp_path), LOG)
    write_dc(str(tmp_path), plans={"up": m.DC_UP, "dn": [(0.5 if h == 0.1 else h, v) for h, v in m.DC_DN]})
    with pytest.raises(MeasureError):
        m.dc_terms(str(tmp_path), LOG)


def test_dc_terms_garbled_fails(tmp_path):
    write_dc(str(tmp_path))
    (tmp_path / "model_dc_dn.dat").write_text(" 0 0.2 0 0.45 0 38.4\n")
    with pytest.raises(MeasureError):
        m.dc_terms(str(tmp_path), LOG)
    write_dc(str(tmp_path))
    lines = (tmp_path / "model_dc_up.dat").read_text().splitlines()
    (tmp_path / "model_dc_up.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        m.dc_terms(str(tmp_path), LOG)
    write_dc(str(tmp_path))
    for log in ("no r_t here\n", LOG.replace("0.45", "x"), LOG + "mdc v_l 0.46\n"):
        with pytest.raises(MeasureError):
            m.dc_terms(str(tmp_path), log)
    (tmp_path / "model_dac.dat").write_text(" 0 0.2 0 0.45\n")
    with pytest.raises(MeasureError):
        m.dac_terms(str(tmp_path))


def test_dac_terms_known_answer_and_order(tmp_path):
    def write(codes):
        with open(tmp_path / "model_dac.dat", "w") as handle:
            for step in range(round((len(codes) - 1) / m.DAC_STEP) + 1):
                x = step * m.DAC_STEP
                low = min(int(x), len(codes) - 1)
                code = codes[low]     # the pins read the code at whole steps
                handle.write(f"{x:.4f} {0.2 * (70 + code) / 102:.9e} {x:.4f} 0.45 {x:.4f} {1.2 * code:.6e}\n")
    write(m.DAC_CODES)
    terms = m.dac_terms(str(tmp_path))
    assert terms["window"][0] == pytest.approx(0.2 * 70 / 102) and terms["window"][63] == pytest.approx(0.2 * 133 / 102)
    # a sequence that is not the bench's fails
    write((32, 1, 0, 0, 2, 0, 4, 0, 8, 0, 16, 63, 32))
    with pytest.raises(MeasureError):
        m.dac_terms(str(tmp_path))


def test_view_of(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "ota.schematic.spice").write_text("")
    assert m.view_of(str(tmp_path)) == "schematic"
    (tmp_path / "netlists" / "wincomp.extracted.spice").write_text("")
    assert m.view_of(str(tmp_path)) == "extracted"
    with pytest.raises(MeasureError):
        m.view_of(str(tmp_path / "absent"))


# ---- the nl staircase read by `model.py against` ----------------------------------------------------------

def test_staircase_known_answer(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("f_400mv_khz = 318.5\nf_25mv_khz = 21.5\nf_200mv_khz = 162.9\nnl_pct_fs = 0.47\n")
    found = m.staircase(str(path))
    # millivolts to volts and kHz to Hz, each level on its own frequency (not swapped)
    assert found == {0.4: 318.5e3, 0.025: 21.5e3, 0.2: 162.9e3}


@pytest.mark.parametrize("text", [
    "f_400mv_khz = 318.5\nf_25mv_khz = 21.5\nf_200mv_khz = abc\n",
    "f_400mv_khz = 318.5\nf_25mv_khz = 21.5\nf_200mv_khz = -162.9\n",
    "f_400mv_khz = 318.5\nf_25mv_khz = 21.5\nf_200mv_khz = 162.9\nsomething else\n",
    "f_400mv_khz = 318.5\nf_25mv_khz = 21.5\n",
])
def test_staircase_garbled_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        m.staircase(str(path))


def test_staircase_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        m.staircase(str(tmp_path / "none.log"))


# ---- the timing core of the block benches ----------------------------------------------------------------

def subckt_lines(path, name):
    """The element lines of one subcircuit, lower case, blanks collapsed."""
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt" and words[1].lower() == name:
                inside = True
            elif words[0].lower() == ".ends" and inside:
                return lines
            elif inside:
                lines.append(" ".join(words).lower())
    raise AssertionError(f"{path}: no subcircuit {name}")


def test_timing_core_is_the_macro_core_less_the_v_to_i():
    core = subckt_lines(os.path.join(ROOT, "spice", "pievfc.spice"), "pievfc_core")
    bench = subckt_lines(os.path.join(ROOT, "benches", "blocks", "model_core.inc"), "timing_core")
    # the input ota, the second stage, follower and R_T, and the wire loads of the three nets only they touch
    v_to_i = [line for line in core if line.split()[0] in ("xotav", "xvtoi")
              or line.split()[1] in ("av", "gv", "fbv") and line.endswith("cparasitic c=2f")]
    assert len(v_to_i) == 5
    assert sorted(bench) == sorted(line for line in core if line not in v_to_i)
