import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import vfcmeas as m  # noqa: E402

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "scripts", "vfcmeas.py")


def square(freq, high_share, cycles, points=200, start_low=0.3, vdd=1.2):
    """A square wave sampled with finite edges; its first rising edge after start_low periods."""
    period = 1 / freq
    time, value = [], []
    for index in range(int(cycles * points)):
        t = index * period / points
        phase = (t / period - start_low) % 1.0
        time.append(t)
        value.append(vdd if phase < high_share else 0.0)
    return time, value


def write_pairs(path, time, *vectors):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {vector[index]:.9e}" for vector in vectors) + "\n")


def test_frequency_known_answer():
    time, value = square(100e3, 0.3, 8)
    rises = m.crossings(time, value, 0.6, "rise")
    assert m.frequency(rises) == pytest.approx(100e3, rel=1e-3)


def test_duty_not_swapped():
    time, value = square(100e3, 0.3, 8)
    rises = m.crossings(time, value, 0.6, "rise")
    falls = m.crossings(time, value, 0.6, "fall")
    assert m.duty(rises, falls) == pytest.approx(0.30, abs=0.01)
    assert m.duty(falls, rises) == pytest.approx(0.70, abs=0.01)


def test_crossing_interpolates():
    assert m.crossings([0, 1, 2], [0, 1, 0], 0.25, "rise") == [pytest.approx(0.25)]
    assert m.crossings([0, 1, 2], [0, 1, 0], 0.25, "fall") == [pytest.approx(1.75)]


def test_too_few_edges_fail():
    time, value = square(100e3, 0.5, 2.2)
    rises = m.crossings(time, value, 0.6, "rise")
    with pytest.raises(m.MeasureError):
        m.frequency(rises, skip=1, least=2)
    with pytest.raises(m.MeasureError):
        m.frequency([], skip=0)


def test_nonlinearity_known_answer():
    inputs = [0, 1, 2, 3, 4]
    freqs = [10 * x + bump for x, bump in zip(inputs, [0, 0, 1, 0, 0])]
    assert m.nonlinearity_pct_fs(inputs, freqs) == pytest.approx(100 * 0.8 / 40.2, rel=1e-9)


def test_nonlinearity_of_a_line_is_zero_and_order_free():
    inputs = [0.025, 0.4, 0.1, 0.2]
    freqs = [833.3 * x + 2 for x in inputs]
    assert m.nonlinearity_pct_fs(inputs, freqs) == pytest.approx(0, abs=1e-9)
    bowed = [f * (1 - 0.04 * x / 0.4) for f, x in zip(freqs, inputs)]
    assert m.nonlinearity_pct_fs(inputs, bowed) == pytest.approx(m.nonlinearity_pct_fs(inputs[::-1], bowed[::-1]))


def test_box_drift_both_orders():
    temps, freqs = [-20, 27, 85], [99.9, 100.0, 100.2]
    expected = 1e6 * 0.3 / (100 * 105)
    assert m.box_drift_ppm(temps, freqs, 100.0) == pytest.approx(expected)
    assert m.box_drift_ppm(temps[::-1], freqs[::-1], 100.0) == pytest.approx(expected)
    assert m.box_drift_ppm([85, -20, 27], [100.2, 99.9, 100.0], 100.0) == pytest.approx(expected)


def test_box_drift_rejects_no_span():
    with pytest.raises(m.MeasureError):
        m.box_drift_ppm([27], [100.0], 100.0)


def test_trim_gain_is_the_dac_ratio():
    assert m.trim_gain(32) == pytest.approx(1.0)
    assert m.trim_gain(0) == pytest.approx(75 / 107)
    # the straight line 0.7 + 0.6 code/64 gives 1.2844 here
    assert m.trim_gain(63) == pytest.approx(138 / 107, abs=1e-6)
    assert m.trim_gain(1) - m.trim_gain(0) == pytest.approx(1 / 107)
    for wrong in (64, -1, 2.5):
        with pytest.raises(ValueError):
            m.trim_gain(wrong)


def test_predict_code_both_directions():
    # f goes as 1/k: 162 kHz at code 32 wants k = 0.9718, 104/107 is code 29
    assert m.predict_code(162.0, 32, 166.7) == 29
    assert m.predict_code(150.0, 32, 166.7) == 21
    assert m.predict_code(190.0, 32, 166.7) == 47
    assert m.predict_code(166.7, 10, 166.7) == 10
    # from code 0, k(0) = 75/107: 120 kHz wants 75 * 120/166.7 - 75 = -21, so the end code 0
    assert m.predict_code(120.0, 0, 166.7) == 0
    assert m.predict_code(250.0, 32, 166.7) == 63
    with pytest.raises(m.MeasureError):
        m.predict_code(0.0, 32, 166.7)


def test_trim_reach_known_answer():
    # from the nominal: code 63 lowers the gain to 107/138 of it, code 0 raises it to 107/75
    assert m.trim_reach(833.3, 833.3) == pytest.approx(100 * (1 - 107 / 138))
    assert m.trim_reach(833.3, 833.3, 12) == pytest.approx(100 * (1 - 1.12 * 107 / 138))


def test_trim_reach_takes_the_nearer_end_both_ways():
    low = m.trim_reach(700.0, 833.3)
    high = m.trim_reach(1000.0, 833.3)
    # a low part is short of code 0's reach, a high part of code 63's
    assert low == pytest.approx(100 * (700 * 107 / 75 / 833.3 - 1))
    assert high == pytest.approx(100 * (1 - 1000 * 107 / 138 / 833.3))
    assert low != pytest.approx(high)
    assert m.trim_reach(500.0, 833.3) < 0
    assert m.trim_reach(1200.0, 833.3) < 0


def test_trim_reach_rejects_garbage():
    for gain, nominal, spread in ((0.0, 833.3, 0), (-800.0, 833.3, 0), (800.0, 0.0, 0), (800.0, 833.3, -1),
                                  (math.nan, 833.3, 0), (800.0, math.inf, 0)):
        with pytest.raises(m.MeasureError):
            m.trim_reach(gain, nominal, spread)


def test_box_drift_five_points_sees_a_bow():
    # lowest at 50 C, as at ff: the ends and 27 C alone see a third of the spread
    temps, freqs = [-20, 0, 27, 50, 85], [100.05, 100.02, 100.0, 99.9, 100.03]
    expected = 1e6 * 0.15 / (100 * 105)
    assert m.box_drift_ppm(temps, freqs, 100.0) == pytest.approx(expected)
    assert m.box_drift_ppm(temps[::-1], freqs[::-1], 100.0) == pytest.approx(expected)
    ends = [0, 2, 4]
    assert m.box_drift_ppm([temps[i] for i in ends], [freqs[i] for i in ends], 100.0) < expected / 2


def test_plateaus_skip_the_ramp():
    time = [i * 1e-7 for i in range(300)]
    level = [0.1 if t < 10e-6 else 0.1 + (t - 10e-6) / 1e-6 * 0.2 if t < 11e-6 else 0.3 for t in time]
    found = m.plateaus(time, level, shortest=1e-6)
    assert [round(v, 3) for v, _, _ in found] == [0.1, 0.3]


def test_plateau_value_is_not_the_edge_sample():
    time = [0, 1, 2, 3, 4, 5, 6]
    level = [0.05, 0.05, 0.05, 0.0255, 0.025, 0.025, 0.025, 0.0246]
    found = m.plateaus(time + [7], level, step=1e-3)
    assert [v for v, _, _ in found] == [0.05, 0.025]


def test_read_columns_rejects_garbage(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1 0 1\n1e-9 x 1e-9 1\n2e-9 1 2e-9 1\n3e-9 1 3e-9 1\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(str(path), 2)
    path.write_text("0 1 0\n1 1 1\n2 1 2\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(str(path), 2)
    with pytest.raises(m.MeasureError):
        m.read_columns(str(tmp_path / "missing.dat"), 2)


def test_conv_command_prints_figures(tmp_path):
    time, value = square(166.7e3, 0.5, 10)
    write_pairs(tmp_path / "fout.dat", time, value, [1.2] * len(time))
    done = subprocess.run([sys.executable, SCRIPT, "conv", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["f_khz"]) == pytest.approx(166.7, rel=1e-3)
    assert float(figures["duty_pct"]) == pytest.approx(50, abs=1)


def test_conv_command_fails_on_static_output(tmp_path):
    time = [i * 1e-7 for i in range(100)]
    write_pairs(tmp_path / "fout.dat", time, [0.0] * 100, [1.2] * 100)
    done = subprocess.run([sys.executable, SCRIPT, "conv", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "f_khz" not in done.stdout


def test_nl_command_on_stepped_input(tmp_path):
    time, fout, vin = [], [], []
    t, dt = 0.0, 2e-8
    for level in (0.1, 0.2, 0.4):
        freq = 833.3e3 * level * (1 - 0.02 * level / 0.4)
        stop = t + 8 / freq
        while t < stop:
            time.append(t)
            fout.append(1.2 if (t * freq) % 1 < 0.5 else 0.0)
            vin.append(level)
            t += dt
    write_pairs(tmp_path / "fout.dat", time, fout, [1.2] * len(time), vin)
    done = subprocess.run([sys.executable, SCRIPT, "nl", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["f_400mv_khz"]) == pytest.approx(833.3 * 0.4 * 0.98, rel=2e-3)
    inputs = [0.1, 0.2, 0.4]
    freqs = [833.3 * x * (1 - 0.02 * x / 0.4) for x in inputs]
    assert float(figures["nl_pct_fs"]) == pytest.approx(m.nonlinearity_pct_fs(inputs, freqs), rel=0.05)


def two_levels(levels, offset=5e3, dt=2e-8):
    """(time, fout, vin) for input levels held for the given durations, at 833.3 kHz/V plus an offset."""
    time, fout, vin = [], [], []
    t, phase = 0.0, 0.0
    for level, duration in levels:
        stop = t + duration
        while t < stop:
            phase += dt * (833.3e3 * level + offset)
            time.append(t)
            fout.append(1.2 if phase % 1 < 0.5 else 0.0)
            vin.append(level)
            t += dt
    return time, fout, vin


def test_gain_command_known_answer(tmp_path):
    time, fout, vin = two_levels([(0.3, 40e-6), (0.1, 50e-6)])
    write_pairs(tmp_path / "fout.dat", time, fout, [1.2] * len(time), vin)
    done = subprocess.run([sys.executable, SCRIPT, "gain", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["gain_khz_v"]) == pytest.approx(833.3, rel=2e-3)
    assert float(figures["f_100mv_khz"]) == pytest.approx(88.33, rel=2e-3)
    assert float(figures["trim_margin_pct"]) == pytest.approx(100 * (1 - 833.3 / 833.333 * 107 / 138), abs=0.3)


def test_gain_command_fails_on_three_levels(tmp_path):
    time, fout, vin = two_levels([(0.3, 40e-6), (0.1, 50e-6), (0.2, 40e-6)])
    write_pairs(tmp_path / "fout.dat", time, fout, [1.2] * len(time), vin)
    done = subprocess.run([sys.executable, SCRIPT, "gain", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "gain_khz_v" not in done.stdout


def ramp_run(freq, feedback, tramp=1e-6, delay=5e-6, stop=80e-6, dt=2e-8, vdd=1.2, slow_start=0.0):
    """Output that starts `delay` after the ramp ends; its first periods are `slow_start` longer."""
    time, fout, supply, node = [], [], [], []
    t, phase = 0.0, 0.0
    while t < stop:
        time.append(t)
        supply.append(min(vdd, vdd * t / tramp))
        running = t > tramp + delay
        if running:
            phase += dt * freq / (1 + slow_start if phase < 4 else 1)
        fout.append(1.2 if running and phase % 1 < 0.5 else 0.0)
        node.append(feedback)
        t += dt
    return time, fout, supply, node


def test_startup_known_answer():
    delay, freq_error, ref_error = m.startup(ramp_run(166.7e3, 0.4), 0.4)
    # supply crosses 1.08 V at 0.9 us; edges at 6 us (rise) and 9 us (fall)
    assert delay == pytest.approx(9e-6 - 0.9e-6, abs=5e-8)
    assert abs(freq_error) < 1e-3 and ref_error == pytest.approx(0)


def test_startup_fails_in_a_wrong_state():
    with pytest.raises(m.MeasureError):
        m.startup(ramp_run(166.7e3, 0.24), 0.4)
    with pytest.raises(m.MeasureError):
        m.startup(ramp_run(166.7e3, 0.4, slow_start=0.05), 0.4)


def test_startup_fails_when_the_run_is_short():
    with pytest.raises(m.MeasureError):
        m.startup(ramp_run(166.7e3, 0.4, stop=25e-6), 0.4)


def test_startup_ignores_edges_before_the_supply_is_up():
    run = ramp_run(166.7e3, 0.4, tramp=100e-6, delay=-95e-6, stop=200e-6)
    delay, _, _ = m.startup(run, 0.4)
    assert 0 < delay < 6e-6


def stepped(levels, freq_per_volt=833.3e3, dt=2e-8, stray_at=None):
    """(time, fout, vin) for input levels held for the given durations; a stray edge at stray_at."""
    time, fout, vin = [], [], []
    t, phase = 0.0, 0.0
    for level, duration in levels:
        stop = t + duration
        while t < stop:
            phase += dt * freq_per_volt * level
            high = phase % 1 < 0.5 if level > 0 else False
            if stray_at is not None and stray_at <= t < stray_at + 1e-7:
                high = True
            time.append(t)
            fout.append(1.2 if high else 0.0)
            vin.append(level)
            t += dt
    return time, fout, vin


def test_recovery_counts_no_edges_at_zero():
    time, fout, vin = stepped([(0.2, 40e-6), (0.0, 60e-6), (0.2, 40e-6)])
    stray, before, after = m.recovery(time, vin, fout, 0.6)
    assert stray == 0
    assert before == pytest.approx(166.66e3, rel=2e-3)
    assert after == pytest.approx(166.66e3, rel=2e-3)


def test_recovery_sees_a_stray_edge():
    time, fout, vin = stepped([(0.2, 40e-6), (0.0, 60e-6), (0.2, 40e-6)], stray_at=80e-6)
    stray, _, _ = m.recovery(time, vin, fout, 0.6)
    assert stray == 1


def test_recovery_needs_the_zero_step():
    time, fout, vin = stepped([(0.2, 40e-6), (0.1, 60e-6), (0.2, 40e-6)])
    with pytest.raises(m.MeasureError):
        m.recovery(time, vin, fout, 0.6)


def test_plateau_frequency_drops_start_up_edges():
    time, fout, vin, phase = [], [], [], 0.0
    for index in range(6000):
        t = index * 2e-8
        freq = 833.3e3 * 0.4 * (0.8 if t < 20e-6 else 1.0)
        phase += 2e-8 * freq
        time.append(t)
        fout.append(1.2 if phase % 1 < 0.5 else 0.0)
        vin.append(0.4)
    settled = m.frequency_per_plateau(time, vin, fout, 0.6, skip=2, least=2, start=30e-6)
    early = m.frequency_per_plateau(time, vin, fout, 0.6, skip=2, least=2)
    assert settled[0][1] == pytest.approx(833.3e3 * 0.4, rel=2e-3)
    assert abs(early[0][1] / (833.3e3 * 0.4) - 1) > 5e-3
