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
    assert m.trim_gain(0) == pytest.approx(70 / 102)
    # the straight line 0.7 + 0.6 code/64 gives 1.2906 here
    assert m.trim_gain(63) == pytest.approx(133 / 102, abs=1e-6)
    assert m.trim_gain(1) - m.trim_gain(0) == pytest.approx(1 / 102)
    for wrong in (64, -1, 2.5):
        with pytest.raises(ValueError):
            m.trim_gain(wrong)


def test_predict_code_both_directions():
    # f goes as 1/k: 162 kHz at code 32 wants k = 0.9718, 99.1/102 is code 29
    assert m.predict_code(162.0, 32, 166.7) == 29
    # 150 kHz: k = 0.8998, 91.8/102, code 22; 190 kHz: k = 1.1398, 116.3/102, code 46
    assert m.predict_code(150.0, 32, 166.7) == 22
    assert m.predict_code(190.0, 32, 166.7) == 46
    assert m.predict_code(166.7, 10, 166.7) == 10
    # from code 0, k(0) = 70/102: 120 kHz wants 70 * 120/166.7 - 70 = -20, so the end code 0
    assert m.predict_code(120.0, 0, 166.7) == 0
    assert m.predict_code(250.0, 32, 166.7) == 63
    with pytest.raises(m.MeasureError):
        m.predict_code(0.0, 32, 166.7)


def test_trim_reach_known_answer():
    # from the nominal: code 63 lowers the gain to 102/133 of it, code 0 raises it to 102/70
    assert m.trim_reach(833.3, 833.3) == pytest.approx(100 * (1 - 102 / 133))
    assert m.trim_reach(833.3, 833.3, 12) == pytest.approx(100 * (1 - 1.12 * 102 / 133))


def test_trim_reach_takes_the_nearer_end_both_ways():
    low = m.trim_reach(700.0, 833.3)
    high = m.trim_reach(1000.0, 833.3)
    # a low part is short of code 0's reach, a high part of code 63's
    assert low == pytest.approx(100 * (700 * 102 / 70 / 833.3 - 1))
    assert high == pytest.approx(100 * (1 - 1000 * 102 / 133 / 833.3))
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
    assert float(figures["trim_margin_pct"]) == pytest.approx(100 * (1 - 833.3 / 833.333 * 102 / 133), abs=0.3)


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


def code_run(pieces, start=5e-6, tail=0.6e-6, vdd=1.2, duty=0.5, highs=None):
    """(time, fout, vdd, trim) for a run of trim codes; pieces are (code, periods, phase): the periods of each
    code, the first of which (after the first code's) straddles the step into it, and the step to the next code
    at `phase` of that code's first period. A rising edge at 0.5 us, while the supply ramps over 1 us, stands for the start-up's.
    highs maps a rising edge's number to its high time, in place of duty times the period."""
    rises, steps, t = [start], [], start
    for index, (code, periods, phase) in enumerate(pieces):
        for period in periods[1:] if index else periods:
            t += period
            rises.append(t)
        if index + 1 < len(pieces):
            span = pieces[index + 1][1][0]
            steps.append((t + phase * span, pieces[index + 1][0]))
            t += span
            rises.append(t)
    end = rises[-1] + tail
    edges = [(0.5e-6, True), (0.6e-6, False)]
    for number, (rise, later) in enumerate(zip(rises, rises[1:] + [end + 1])):
        high = highs.get(number) if highs and number in highs else duty * (later - rise)
        edges += [(rise, True), (rise + high, False)]
    codes = [(0.0, pieces[0][0])] + steps
    eps = 1e-9
    grid = {round(k * 0.25e-6, 12) for k in range(int(end / 0.25e-6) + 1)}
    marks = [when for when, _ in edges] + [when for when, _ in codes[1:]]
    grid = {g for g in grid if all(abs(g - mark) > 2 * eps for mark in marks)}
    grid |= {mark + sign * eps for mark in marks for sign in (-1, 1)}
    time = sorted(g for g in grid if 0 <= g <= end)

    def level(when, changes, initial):
        state = initial
        for moment, value in changes:
            if moment <= when:
                state = value
        return state

    fout = [vdd if level(when, edges, False) else 0.0 for when in time]
    trim = [level(when, codes, None) * vdd for when in time]
    supply = [min(vdd, vdd * when / 1e-6) for when in time]
    return time, fout, supply, trim


def run_code_step(tmp_path, run):
    time, fout, supply, trim = run
    write_pairs(tmp_path / "steps.dat", time, fout, supply, trim)
    return subprocess.run([sys.executable, SCRIPT, "code_step", str(tmp_path)], capture_output=True, text=True)


def figures_of(done):
    assert done.returncode == 0, done.stderr
    return {key: float(value) for key, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


P32, P0, P63 = 6e-6, 6e-6 * 70 / 102, 6e-6 * 133 / 102


def three_steps(to0=(), to32=(), to63=(), phases=(0.5, 0.5, 0.5)):
    """Codes 32, 0, 32, 63 at the DAC's periods; each step's first whole periods off by the given fractions."""
    def after(period, errors):
        return [period * (1 + e) for e in errors] + [period] * (6 - len(errors))
    return [(32, [P32] * 2, phases[0]), (0, [P0 * 1.01] + after(P0, to0), phases[1]),
            (32, [P32] + after(P32, to32), phases[2]), (63, [P63] + after(P63, to63), 0)]


def test_code_step_settle_known_answer(tmp_path):
    # first whole periods: at 0 all right, at 32 one 2% long, at 63 the second still 0.8% long
    figures = figures_of(run_code_step(tmp_path, code_run(three_steps(to32=[0.02], to63=[-0.01, 0.008]))))
    assert figures["code_step_settle_32_0"] == 1
    assert figures["code_step_settle_0_32"] == 2
    assert figures["code_step_settle_32_63"] == 3
    assert figures["code_step_settle_periods"] == 3
    assert figures["code_step_err_pct_0_32"] == pytest.approx(2.0, abs=1e-3)
    assert figures["code_step_err_pct_32_63"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["code_step_worst_err_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["f_code0_khz"] == pytest.approx(1e-3 / P0, rel=1e-5)
    assert figures["f_code63_khz"] == pytest.approx(1e-3 / P63, rel=1e-5)
    assert figures["code_step_dac_err_pct"] == pytest.approx(0, abs=1e-3)


def test_code_step_worst_in_both_orders():
    for to0, to63, settle, err in (([-0.03], [0.01, 0.01], 3, -3.0), ([0.01, 0.01], [-0.03], 3, -3.0),
                                   ([0.02], [0.01, -0.006, 0.006], 4, 2.0), ([0.01, -0.006, 0.006], [0.02], 4, 2.0)):
        time, fout, supply, trim = code_run(three_steps(to0=to0, to63=to63))
        rises = m.later_than(m.crossings(time, fout, 0.6, "rise"), 1e-6)
        steps = m.code_steps(rises, m.code_stretches(time, trim, 1.2))
        assert [s["new"] for s in steps] == [0, 32, 63]
        assert max(s["settle"] for s in steps) == settle
        assert 100 * max((s["err"] for s in steps), key=abs) == pytest.approx(err, abs=1e-6)


def test_code_step_tolerance_is_half_a_percent():
    for error, settle in ((0.004, 1), (-0.004, 1), (0.006, 2), (-0.006, 2)):
        time, fout, supply, trim = code_run(three_steps(to0=[error]))
        rises = m.later_than(m.crossings(time, fout, 0.6, "rise"), 1e-6)
        steps = m.code_steps(rises, m.code_stretches(time, trim, 1.2))
        assert steps[0]["settle"] == settle
        assert steps[0]["err"] == pytest.approx(error, abs=1e-6)


def test_code_step_phase_either_side_of_an_edge():
    for phase in (0.001, 0.999, 0.25):
        time, fout, supply, trim = code_run(three_steps(phases=(phase, 0.5, 0.5)))
        rises = m.later_than(m.crossings(time, fout, 0.6, "rise"), 1e-6)
        steps = m.code_steps(rises, m.code_stretches(time, trim, 1.2))
        # the step period is P0 * 1.01 and its phase is counted in old periods
        assert steps[0]["phase"] == pytest.approx(phase * P0 * 1.01 / P32, abs=1e-3)
        assert steps[0]["settle"] == 1
        assert steps[0]["gap"] == pytest.approx(P0 * 1.01 / P32, rel=1e-4)


def test_code_step_counts_rising_edges_not_falling(tmp_path):
    # the first high time after the step to 0 is 0.3 us longer and its low time shorter: rise to rise is right
    # rises: the start, two at code 32, the step period's end, where the first whole period at code 0 starts
    run = code_run(three_steps(), highs={3: P0 / 2 + 0.3e-6})
    figures = figures_of(run_code_step(tmp_path, run))
    assert figures["code_step_settle_32_0"] == 1
    assert figures["code_step_err_pct_32_0"] == pytest.approx(0, abs=1e-3)
    time, fout, supply, trim = run
    falls = m.later_than(m.crossings(time, fout, 0.6, "fall"), 1e-6)
    # fall to fall, the step period's fall (at the step) to the long high's and on to the next are both off
    assert m.code_steps(falls, m.code_stretches(time, trim, 1.2))[0]["settle"] == 3


def test_code_step_dac_error_worst_in_both_orders():
    for e0, e63, worst in ((0.02, -0.03, -0.03), (-0.03, 0.02, 1 / 0.97 - 1)):
        pieces = three_steps()
        pieces[1] = (0, [P0 * 1.01] + [P0 * (1 + e0)] * 6, 0.5)
        pieces[3] = (63, [P63] + [P63 * (1 + e63)] * 6, 0)
        time, fout, supply, trim = code_run(pieces)
        rises = m.later_than(m.crossings(time, fout, 0.6, "rise"), 1e-6)
        steps = m.code_steps(rises, m.code_stretches(time, trim, 1.2))
        assert [s["dac"] for s in steps] == pytest.approx([e0, 1 / (1 + e0) - 1, e63], abs=1e-6)
        assert max((s["dac"] for s in steps), key=abs) == pytest.approx(worst, abs=1e-6)


def test_code_step_sees_a_lost_cycle_and_a_code_that_did_not_take(tmp_path):
    pieces = three_steps()
    # a cycle lost at the step to 63: its step period is a whole old period longer
    pieces[3] = (63, [P32 + P63] + [P63] * 6, 0)
    figures = figures_of(run_code_step(tmp_path, code_run(pieces)))
    assert figures["code_step_gap_32_63"] == pytest.approx((P32 + P63) / P63, rel=1e-4)
    assert figures["code_step_gap_ratio"] == pytest.approx((P32 + P63) / P63, rel=1e-4)
    # code 0 that did not take: the period stays that of code 32
    pieces = three_steps()
    pieces[1] = (0, [P32] * 7, 0.5)
    figures = figures_of(run_code_step(tmp_path, code_run(pieces)))
    assert figures["code_step_dac_err_pct"] == pytest.approx(100 * (102 / 70 - 1), abs=1e-2)
    assert figures["f_code0_khz"] == pytest.approx(1e-3 / P32, rel=1e-5)


def test_code_step_fails_on_a_stuck_output(tmp_path):
    pieces = three_steps()
    # the output stops two periods after the step to 63
    pieces[3] = (63, [P63] * 2, 0)
    done = run_code_step(tmp_path, code_run(pieces, tail=30e-6))
    assert done.returncode != 0
    assert "code_step_settle_periods" not in done.stdout
    assert "whole periods after the step 32 to 63" in done.stderr


def test_code_step_fails_on_garbled_or_missing_input(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "code_step", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "no such file" in done.stderr
    time, fout, supply, trim = code_run(three_steps())
    half = [level + 0.5 * 1.2 if level > 0 else level for level in trim]
    done = run_code_step(tmp_path, (time, fout, supply, half))
    assert done.returncode != 0 and "not a code" in done.stderr
    done = run_code_step(tmp_path, (time, fout, supply, [32 * 1.2] * len(time)))
    assert done.returncode != 0 and "never steps" in done.stderr
    write_pairs(tmp_path / "steps.dat", time, fout, supply)
    done = subprocess.run([sys.executable, SCRIPT, "code_step", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "columns" in done.stderr


def test_code_step_needs_a_period_before_the_first_step():
    time, fout, supply, trim = code_run([(32, [], 0.5)] + three_steps()[1:])
    rises = m.later_than(m.crossings(time, fout, 0.6, "rise"), 1e-6)
    with pytest.raises(m.MeasureError):
        m.code_steps(rises, m.code_stretches(time, trim, 1.2))


def test_code_step_names_a_repeated_step_apart(tmp_path):
    pieces = [(32, [P32] * 2, 0.5), (0, [P0] * 6, 0.5), (32, [P32] * 6, 0.5), (0, [P0] * 6, 0.5),
              (32, [P32] * 6, 0.5), (0, [P0, P0 * 1.02] + [P0] * 5, 0)]
    figures = figures_of(run_code_step(tmp_path, code_run(pieces)))
    assert [key for key in figures if key.startswith("code_step_settle_32_0")] == [
        "code_step_settle_32_0", "code_step_settle_32_0_2", "code_step_settle_32_0_3"]
    assert figures["code_step_settle_32_0_3"] == 2
    assert figures["code_step_settle_32_0"] == 1


def write_square(path, period, duty=0.5, stop=60e-6, vdd=1.2, step=2e-8):
    """fout and vdd as ngspice wrdata pairs: a square wave of `period` from time 0."""
    with open(path, "w") as handle:
        for index in range(int(stop / step) + 1):
            time = index * step
            level = vdd if (time % period) < duty * period else 0.0
            handle.write(f"{time:.9e} {level:.6e} {time:.9e} {vdd:.6e}\n")


def test_conv_frequency_known_answer(tmp_path):
    for period in (4e-6, 7e-6):
        path = str(tmp_path / "fout.dat")
        write_square(path, period)
        assert m.conv_frequency(path) == pytest.approx(1 / period, rel=2e-3)


def test_conv_frequency_missing_or_short_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.conv_frequency(str(tmp_path / "absent.dat"))
    path = str(tmp_path / "fout.dat")
    write_square(path, 4e-6, stop=24e-6)
    with pytest.raises(m.MeasureError):
        m.conv_frequency(path)


def zero_sweeps(ich=(3e-9, 38e-9), idn=(4e-9, 37e-9), low=0.45, width=0.2):
    """The two sweeps of zero_dc.sp as the deck writes them: (node, hold current, VS - VR, V_H, V_L, input).

    ich and idn are the currents at 0 V and 25 mV; the points beside mid-window carry other currents, so
    taking the wrong one shows. While discharging V_H is pulled 50 mV under V_L and V_L goes down with it."""
    up = [[] for _ in range(6)]
    for vin, current in ((0.025, ich[1]), (0.0, ich[0])):
        for hold, scale in ((-0.3, 1.5), (0.1, 1.2), (0.5, 1.0)):
            for column, value in zip(up, (low + hold * width, scale * current, 0.33, low + width, low, vin)):
                column.append(value)
    down = [[] for _ in range(6)]
    for step in range(17):
        vin = 0.4 - 0.025 * step
        current = idn[0] + (idn[1] - idn[0]) * vin / 0.025
        for hold, scale in ((0.9, 1.3), (0.5, 1.0)):
            for column, value in zip(down, (low + hold * width, -scale * current, -0.33, low - 0.05, low - 0.16, vin)):
                column.append(value)
    return up, down


def write_zero(folder, up, down):
    for name, columns in (("up", up), ("dn", down)):
        write_pairs(folder / f"zero_{name}.dat", columns[0], *columns)


def run_zero(folder):
    return subprocess.run([sys.executable, SCRIPT, "zero", str(folder)], capture_output=True, text=True)


def test_zero_currents_known_answer():
    currents = m.zero_currents(*zero_sweeps())
    assert currents["ch"] == (pytest.approx(3e-9), pytest.approx(38e-9))
    assert currents["dn"] == (pytest.approx(4e-9), pytest.approx(37e-9))
    charge, discharge, worst, freq = m.zero_shares(currents)
    assert (charge, discharge, worst) == (pytest.approx(3 / 38), pytest.approx(4 / 37), pytest.approx(4 / 37))
    assert freq == pytest.approx((1 / 38 + 1 / 37) / (1 / 3 + 1 / 4))


def test_zero_worst_in_both_orders():
    _, _, worst, _ = m.zero_shares(m.zero_currents(*zero_sweeps(ich=(9e-9, 40e-9), idn=(1e-9, 40e-9))))
    assert worst == pytest.approx(9 / 40)
    _, _, worst, _ = m.zero_shares(m.zero_currents(*zero_sweeps(ich=(1e-9, 40e-9), idn=(9e-9, 40e-9))))
    assert worst == pytest.approx(9 / 40)


def test_zero_current_against_its_ramp_counts_as_none():
    charge, discharge, worst, freq = m.zero_shares(m.zero_currents(*zero_sweeps(ich=(-2e-9, 40e-9), idn=(-1e-9, 40e-9))))
    assert charge == pytest.approx(-0.05) and discharge == pytest.approx(-0.025)
    assert worst == 0 and freq == 0
    _, _, worst, freq = m.zero_shares(m.zero_currents(*zero_sweeps(ich=(-2e-9, 40e-9), idn=(8e-9, 40e-9))))
    assert worst == pytest.approx(0.2) and freq == 0


def test_zero_fails_on_a_swapped_sign_or_a_wrong_state():
    up, down = zero_sweeps()
    down[1] = [-value for value in down[1]]
    with pytest.raises(m.MeasureError, match="not positive"):
        m.zero_currents(up, down)
    up, down = zero_sweeps()
    up[2] = [-value for value in up[2]]
    with pytest.raises(m.MeasureError, match="not charging"):
        m.zero_currents(up, down)
    up, down = zero_sweeps()
    down[2] = [-value for value in down[2]]
    with pytest.raises(m.MeasureError, match="not discharging"):
        m.zero_currents(up, down)


def test_zero_fails_on_a_missing_point():
    up, down = zero_sweeps()
    keep = [index for index, vin in enumerate(down[5]) if vin > 1e-3]
    with pytest.raises(m.MeasureError, match="0 discharging points"):
        m.zero_currents(up, [[column[index] for index in keep] for column in down])
    keep = [index for index, node in enumerate(up[0]) if abs(node - 0.55) > 1e-3]
    with pytest.raises(m.MeasureError, match="0 charging points"):
        m.zero_currents([[column[index] for index in keep] for column in up], down)


def test_zero_command_prints_figures(tmp_path):
    write_zero(tmp_path, *zero_sweeps())
    done = run_zero(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["ich_0v_na"]) == pytest.approx(3.0)
    assert float(figures["idn_25mv_na"]) == pytest.approx(37.0)
    assert float(figures["ich_zero_pct"]) == pytest.approx(100 * 3 / 38, rel=1e-3)
    assert float(figures["i_t_zero_pct"]) == pytest.approx(100 * 4 / 37, rel=1e-3)


def test_zero_command_fails_on_garbled_or_missing_input(tmp_path):
    done = run_zero(tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr
    up, down = zero_sweeps()
    write_zero(tmp_path, up, down[:5])
    done = run_zero(tmp_path)
    assert done.returncode != 0 and "columns" in done.stderr and "i_t_zero_pct" not in done.stdout
    write_zero(tmp_path, up, down)
    with open(tmp_path / "zero_up.dat", "a") as handle:
        handle.write("0.5 nan 0.5 3e-9 0.5 0.33 0.5 0.65 0.5 0.45 0.5 0\n")
    done = run_zero(tmp_path)
    assert done.returncode != 0 and "not finite" in done.stderr


def supply_run(freqs, levels=(1.08, 1.2, 1.32), holds=(55e-6, 34e-6, 34e-6), dt=2e-8, first_edge=25e-6):
    """A supply started at the first level and stepped up over 1 us, each level with its own output
    frequency; the output starts first_edge into the run and follows each level from its step."""
    time, fout, supply = [], [], []
    bounds, at = [], 1e-6
    for hold in holds:
        bounds.append(at + hold)
        at += hold + 1e-6
    t, phase = 0.0, 0.0
    while t < bounds[-1]:
        index = next(i for i, bound in enumerate(bounds) if t <= bound)
        ramp_start = bounds[index - 1] if index else 0.0
        low = levels[index - 1] if index else 0.0
        level = levels[index] if t >= ramp_start + 1e-6 else low + (levels[index] - low) * (t - ramp_start) / 1e-6
        time.append(t)
        supply.append(level)
        if t >= first_edge:
            phase += dt * freqs[index]
        fout.append(level if t >= first_edge and phase % 1 < 0.5 else 0.0)
        t += dt
    return time, fout, supply


def test_supply_known_answer_and_sign(tmp_path):
    time, fout, supply = supply_run((160e3, 165e3, 166e3))
    freqs = m.supply_frequencies(time, fout, supply)
    assert freqs[1.08] == pytest.approx(160e3, rel=2e-3)
    assert freqs[1.2] == pytest.approx(165e3, rel=2e-3)
    assert freqs[1.32] == pytest.approx(166e3, rel=2e-3)
    write_pairs(tmp_path / "supply.dat", time, fout, supply)
    done = subprocess.run([sys.executable, SCRIPT, "supply", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["f_1v08_khz"]) == pytest.approx(160, rel=2e-3)
    # edges fall on the 20 ns grid: about 0.2% on each frequency
    assert float(figures["f_change_pct"]) == pytest.approx(100 * 6 / 165, abs=0.3)


@pytest.mark.parametrize("freqs", [(170e3, 165e3, 160e3), (160e3, 165e3, 170e3)])
def test_supply_change_either_order(freqs):
    freqs_found = m.supply_frequencies(*supply_run(freqs))
    change = (max(freqs_found.values()) - min(freqs_found.values())) / freqs_found[1.2]
    assert change == pytest.approx(10 / 165, rel=0.02)


def test_supply_needs_the_three_levels_in_order():
    time, fout, supply = supply_run((160e3, 165e3, 166e3), levels=(1.2, 1.08, 1.32))
    with pytest.raises(m.MeasureError):
        m.supply_frequencies(time, fout, supply)
    time, fout, supply = supply_run((160e3, 165e3), levels=(1.08, 1.2), holds=(55e-6, 34e-6))
    with pytest.raises(m.MeasureError):
        m.supply_frequencies(time, fout, supply)


def test_supply_fails_on_a_stopped_output(tmp_path):
    time, fout, supply = supply_run((160e3, 165e3, 166e3))
    stopped = [value if t < 60e-6 else 0.0 for t, value in zip(time, fout)]
    with pytest.raises(m.MeasureError):
        m.supply_frequencies(time, stopped, supply)
    write_pairs(tmp_path / "supply.dat", time, fout)
    done = subprocess.run([sys.executable, SCRIPT, "supply", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "f_change_pct" not in done.stdout
