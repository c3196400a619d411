# =============================================================================
# test_measure.py   Known-answer tests of the bench measurements
# =============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_wrdata(path, axis, *signals):
    with open(path, "w") as handle:
        for index, value in enumerate(axis):
            handle.write(" ".join(f"{value:.12e} {signal[index]:.12e}" for signal in signals) + "\n")


# -----------------------------------------------------------------------------
# Code error
# -----------------------------------------------------------------------------

def test_code_error_known_bump():
    codes = list(range(256))
    lsb = 31.37e-6
    currents = [1e-7 + code * lsb for code in codes]
    currents[100] += 0.5 * lsb
    assert measure.code_error_lsb(codes, currents) == pytest.approx(0.5, abs=1e-9)


def test_code_error_gain_and_offset_do_not_count():
    codes = [0, 1, 127, 128, 255]
    currents = [2e-6 + 2 * 7.84e-6 * code for code in codes]
    assert measure.code_error_lsb(codes, currents) == pytest.approx(0.0, abs=1e-9)


def test_code_error_needs_both_ends():
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([0, 1, 2], [0.0, 1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([0, 255], [1.0, 0.5])


def test_code_levels_reads_each_slot():
    period = 20e-9
    time = np.linspace(0, 5 * period, 5001)
    staircase = np.floor(time / period) * 1e-5
    levels = measure.code_levels(time, staircase, [0, 1, 2, 3], period - 1e-9, period, 2e-9)
    assert levels == pytest.approx([0.0, 1e-5, 2e-5, 3e-5], abs=1e-9)


# -----------------------------------------------------------------------------
# Settling and start-up
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_of_exponential(rising):
    tau, start, final = 4e-9, 10e-9, 8e-3
    time = np.linspace(0, 200e-9, 200001)
    decay = np.where(time < start, 1.0, np.exp(-(time - start) / tau))
    signal = final * (1 - decay) if rising else final * decay
    target = final if rising else 0.0
    settle = measure.settle_time(time, signal, start, target, final / 255)
    assert settle == pytest.approx(tau * math.log(255), rel=1e-3)


SINGLE, DOWN, REPEAT, DOWN_AGAIN, AFTER_DOWN = 105e-9, 185e-9, 265e-9, 345e-9, 395e-9
RUN_START, AFTER_RUN, HOLD_END = 475e-9, 825e-9, 1.83e-6
FULL = 8e-3
LSB = FULL / 255


def step_response(elapsed, tau, zeta):
    """First-order response, or second order with damping zeta and natural time tau."""
    if zeta is None:
        return 1 - np.exp(-elapsed / tau)
    damped = math.sqrt(1 - zeta ** 2) / tau
    decay = np.exp(-zeta * elapsed / tau)
    return 1 - decay * (np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))


def settling_run(taus, zeta=None, tails=None, hold_end=HOLD_END):
    """Steps up at SINGLE, REPEAT, AFTER_DOWN and AFTER_RUN, code 0 from DOWN and DOWN_AGAIN.

    From RUN_START the current alternates between full scale and zero every
    10 ns, ending at zero 50 ns before AFTER_RUN. taus: time constant of each
    of the four steps. zeta: one damping for all, or one a step. tails:
    (amplitude, time constant) of a slow excess after each, as left by a
    kicked bias line.
    """
    time = np.linspace(0, hold_end + 5e-9, 200001)
    current = np.zeros_like(time)
    tails = tails or [(0.0, 1e-9)] * 4
    zetas = zeta if isinstance(zeta, (list, tuple)) else [zeta] * 4
    run = (time >= RUN_START) & (time < AFTER_RUN - 50e-9)
    current[run] = FULL * (np.floor((time[run] - RUN_START) / 10e-9) % 2 == 1)
    for (start, stop), tau, damping, (amplitude, decay) in zip(
            ((SINGLE, DOWN), (REPEAT, DOWN_AGAIN), (AFTER_DOWN, RUN_START), (AFTER_RUN, time[-1] + 1)),
            taus, zetas, tails):
        inside = (time >= start) & (time < stop)
        elapsed = time[inside] - start
        current[inside] = FULL * step_response(elapsed, tau, damping) + amplitude * np.exp(-elapsed / decay)
    return time, current


def settling_arguments(order, hold_end=HOLD_END):
    labels = order.split(",")
    return ["settling", "--single", str(SINGLE), "--down", str(DOWN), "--repeat", str(REPEAT),
            "--down-again", str(DOWN_AGAIN), "--after-down", str(AFTER_DOWN), "--run-start", str(RUN_START),
            "--after-run", str(AFTER_RUN), "--hold-end", str(hold_end),
            "--labels", order] + [f"steps_{label}.txt" for label in labels]


def run_settling(tmp_path, monkeypatch, capsys, order, waveforms, hold_end=HOLD_END):
    """waveforms: label to ((time, current), sum, dmp)."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for label, ((time, current), summing, dump) in waveforms.items():
        write_wrdata(tmp_path / f"steps_{label}.txt", time, current, np.full_like(time, summing),
                     np.full_like(time, dump), np.full_like(time, 0.5))
    status = measure.main(settling_arguments(order, hold_end))
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("order", ["8ma,2ma", "2ma,8ma"])
def test_settling_command_known_steps(tmp_path, monkeypatch, capsys, order):
    # 8 mA: the step after the run is the slowest, through a 6 LSB tail of
    # 30 ns, and the step after the step down has a 4 LSB tail; 2 mA: the
    # single step is the slowest
    slow_tails = [(0.0, 1e-9), (0.0, 1e-9), (4 * LSB, 30e-9), (6 * LSB, 30e-9)]
    waveforms = {"8ma": (settling_run((4e-9, 6e-9, 2e-9, 2e-9), tails=slow_tails), 0.38, 0.58),
                 "2ma": (settling_run((10e-9, 3e-9, 4e-9, 5e-9)), 0.48, 0.38)}
    status, printed = run_settling(tmp_path, monkeypatch, capsys, order, waveforms)
    assert status == 0
    assert printed["settle_single_8ma_ns"] == pytest.approx(4 * math.log(255), rel=5e-3)
    assert printed["settle_after_down_8ma_ns"] == pytest.approx(30 * math.log(4), rel=5e-3)
    assert printed["settle_after_run_8ma_ns"] == pytest.approx(30 * math.log(6), rel=5e-3)
    assert printed["settle_8ma_ns"] == pytest.approx(30 * math.log(6), rel=5e-3)
    assert printed["settle_repeat_8ma_ns"] == pytest.approx(6 * math.log(255), rel=5e-3)
    assert printed["settle_single_2ma_ns"] == pytest.approx(10 * math.log(255), rel=5e-3)
    assert printed["settle_after_down_2ma_ns"] == pytest.approx(4 * math.log(255), rel=5e-3)
    assert printed["settle_after_run_2ma_ns"] == pytest.approx(5 * math.log(255), rel=5e-3)
    assert printed["settle_2ma_ns"] == pytest.approx(10 * math.log(255), rel=5e-3)
    assert printed["settle_repeat_2ma_ns"] == pytest.approx(3 * math.log(255), rel=5e-3)
    assert printed["overshoot_2ma_pct"] == pytest.approx(0.0, abs=1e-6)
    assert printed["switch_drain_peak_8ma_v"] == pytest.approx(0.58)
    assert printed["switch_drain_peak_2ma_v"] == pytest.approx(0.48)
    assert printed["switch_drain_peak_v"] == pytest.approx(0.58)
    assert printed["sum_lowest_2ma_v"] == pytest.approx(0.48)


@pytest.mark.parametrize("worst", ["after_down", "after_run"])
def test_settling_command_worst_of_the_later_steps(tmp_path, monkeypatch, capsys, worst):
    # a 4 LSB tail of 20 ns on one of the two steps after a step down and a
    # 2 LSB tail on the other: the figure is the 4 LSB one, in both orders
    big, small = (4 * LSB, 20e-9), (2 * LSB, 20e-9)
    tails = [(0.0, 1e-9), (0.0, 1e-9)] + ([big, small] if worst == "after_down" else [small, big])
    run = settling_run((4e-9, 4e-9, 2e-9, 2e-9), tails=tails)
    status, printed = run_settling(tmp_path, monkeypatch, capsys, "8ma", {"8ma": (run, 0.38, 0.38)})
    assert status == 0
    assert printed[f"settle_{worst}_8ma_ns"] == pytest.approx(20 * math.log(4), rel=5e-3)
    assert printed["settle_8ma_ns"] == pytest.approx(20 * math.log(4), rel=5e-3)


def test_settling_command_late_drift(tmp_path, monkeypatch, capsys):
    # 2 LSB that arrive 500 ns after the last step: that step settles only
    # then, and the earlier steps end 2 LSB off the held value
    time, current = settling_run((4e-9, 4e-9, 4e-9, 4e-9))
    current[time > AFTER_RUN + 500e-9] += 2 * LSB
    status, printed = run_settling(tmp_path, monkeypatch, capsys, "8ma", {"8ma": ((time, current), 0.38, 0.38)})
    assert status != 0
    assert "settle_8ma_ns" not in printed


@pytest.mark.parametrize("late, other, start, short", [("after_down", "after_run", AFTER_DOWN, 60e-9),
                                                      ("after_run", "after_down", AFTER_RUN, 500e-9)])
def test_settling_command_late_step(tmp_path, monkeypatch, capsys, late, other, start, short):
    # one of the steps after a step down comes up 2 LSB short for a while
    time, current = settling_run((4e-9, 4e-9, 4e-9, 4e-9))
    current[(time >= start) & (time < start + short)] -= 2 * LSB
    status, printed = run_settling(tmp_path, monkeypatch, capsys, "8ma", {"8ma": ((time, current), 0.38, 0.38)})
    assert status == 0
    assert printed["settle_single_8ma_ns"] == pytest.approx(4 * math.log(255), rel=5e-3)
    assert printed["settle_repeat_8ma_ns"] == pytest.approx(4 * math.log(255), rel=5e-3)
    assert printed[f"settle_{other}_8ma_ns"] == pytest.approx(4 * math.log(255), rel=5e-3)
    assert printed[f"settle_{late}_8ma_ns"] == pytest.approx(short * 1e9, abs=0.1)
    assert printed["settle_8ma_ns"] == pytest.approx(short * 1e9, abs=0.1)


def test_settling_command_overshoot(tmp_path, monkeypatch, capsys):
    run = settling_run((5e-9, 5e-9, 5e-9, 5e-9), zeta=0.5)
    status, printed = run_settling(tmp_path, monkeypatch, capsys, "8ma", {"8ma": (run, 0.38, 0.38)})
    assert status == 0
    # second order, zeta 0.5: exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    assert printed["overshoot_8ma_pct"] == pytest.approx(expected, rel=1e-3)
    assert printed["overshoot_repeat_8ma_pct"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("zetas", [(0.5, None, 0.7, 0.7), (0.7, None, 0.7, 0.5)])
def test_settling_command_worst_overshoot(tmp_path, monkeypatch, capsys, zetas):
    # the larger overshoot of the single step and the steps after a step down
    run = settling_run((5e-9, 5e-9, 5e-9, 5e-9), zeta=list(zetas))
    status, printed = run_settling(tmp_path, monkeypatch, capsys, "8ma", {"8ma": (run, 0.38, 0.38)})
    assert status == 0
    assert printed["overshoot_8ma_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=1e-3)
    assert printed["overshoot_repeat_8ma_pct"] == pytest.approx(0.0, abs=1e-6)


def test_settling_command_short_hold_fails(tmp_path, monkeypatch, capsys):
    run = settling_run((4e-9, 4e-9, 4e-9, 4e-9), hold_end=1.7e-6)
    status, printed = run_settling(tmp_path, monkeypatch, capsys, "8ma", {"8ma": (run, 0.38, 0.38)}, hold_end=1.7e-6)
    assert status != 0
    assert "settle_8ma_ns" not in printed


def test_settling_command_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(settling_arguments("8ma")) != 0


@pytest.mark.parametrize("pair", [("--down-again", "--after-down"), ("--run-start", "--after-run")])
def test_settling_command_swapped_times_fail(tmp_path, monkeypatch, capsys, pair):
    run_settling(tmp_path, monkeypatch, capsys, "8ma",
                 {"8ma": (settling_run((4e-9, 4e-9, 4e-9, 4e-9)), 0.38, 0.38)})
    arguments = settling_arguments("8ma")
    first = arguments.index(pair[0])
    second = arguments.index(pair[1])
    arguments[first + 1], arguments[second + 1] = arguments[second + 1], arguments[first + 1]
    assert measure.main(arguments) != 0


def test_settle_time_unsettled_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1e6, 1e-9, 1e-3, 1e-6)


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

def two_pole_ratio(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    loop = gain / (1 + s / (2 * np.pi * first)) / (1 + s / (2 * np.pi * second))
    return -loop


def expected_margin(gain, first, second):
    frequency = np.logspace(0, 12, 400001)
    loop = np.abs(two_pole_ratio(frequency, gain, first, second))
    crossing = frequency[np.argmin(np.abs(loop - 1))]
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


@pytest.mark.parametrize("second", [5e6, 20e6, 100e6])
def test_phase_margin_two_poles(second):
    frequency = np.logspace(2, 11, 2000)
    ratio = two_pole_ratio(frequency, 1000, 1e4, second)
    margin = measure.phase_margin(frequency, ratio.real, ratio.imag)
    assert margin == pytest.approx(expected_margin(1000, 1e4, second), abs=0.5)


def test_phase_margin_positive_feedback_fails():
    frequency = np.logspace(2, 11, 2000)
    ratio = -two_pole_ratio(frequency, 1000, 1e4, 1e7)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, ratio.real, ratio.imag)


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(2, 11, 200)
    ratio = two_pole_ratio(frequency, 0.5, 1e4, 1e7)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, ratio.real, ratio.imag)


@pytest.mark.parametrize("order", [(5e6, 100e6), (100e6, 5e6)])
def test_stability_reports_worst_in_both_orders(tmp_path, monkeypatch, capsys, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.logspace(2, 11, 2000)
    names = []
    for index, second in enumerate(order):
        ratio = two_pole_ratio(frequency, 1000, 1e4, second)
        name = f"loop{index}.txt"
        write_wrdata(tmp_path / name, frequency, ratio.real, ratio.imag)
        names.append(name)
    assert measure.main(["stability"] + names) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected_margin(1000, 1e4, 5e6), abs=0.5)


def test_stability_keeps_apart_loops_separate(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.logspace(2, 11, 2000)
    for name, second in (("loop_a.txt", 100e6), ("bias_b.txt", 5e6)):
        ratio = two_pole_ratio(frequency, 1000, 1e4, second)
        write_wrdata(tmp_path / name, frequency, ratio.real, ratio.imag)
    assert measure.main(["stability", "--apart", "bias", "bias_margin_deg", "loop_a.txt", "bias_b.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected_margin(1000, 1e4, 100e6), abs=0.5)
    assert float(printed["bias_margin_deg"]) == pytest.approx(expected_margin(1000, 1e4, 5e6), abs=0.5)


# A loop broken where neither side is of low impedance: an amplifier of
# transconductance gm, whose input follows the break's leg side through a
# 3 MHz pole, drives 1 Mohm and 10 pF in parallel with 5 kohm in series with
# 100 pF; the leg side is 2 pF. The return ratio of gm is
# T = gm H (Zout || Zin), and each injection reads it with an error.
def bilateral_loop(frequency):
    s = 2j * np.pi * frequency
    gm, follow = 1e-3, 1 / (1 + s / (2 * np.pi * 3e6))
    out = 1 / (1 / 1e6 + s * 10e-12 + 1 / (5e3 + 1 / (s * 100e-12)))
    leg = 1 / (s * 2e-12)
    exact = -gm * follow * out * leg / (out + leg)
    voltage = -out * (gm * follow + 1 / leg)   # v_out / v_leg, source in series
    current = -leg * (1 / out + gm * follow)   # i_from_out / i_into_leg, 1 A at the break
    return exact, voltage, current


def write_double(tmp_path, frequency, voltage, current, current_frequency=None):
    write_wrdata(tmp_path / "loop_v.txt", frequency, voltage.real, voltage.imag)
    axis = frequency if current_frequency is None else current_frequency
    write_wrdata(tmp_path / "loop_i.txt", axis, current.real, current.imag)


def test_double_injection_gives_the_return_ratio():
    frequency = np.logspace(2, 11, 2000)
    exact, voltage, current = bilateral_loop(frequency)
    assert np.allclose(measure.double_injection(voltage, current), exact, rtol=1e-9)
    # each injection alone is off by more than the margin's tolerance
    assert not np.allclose(voltage, exact, rtol=0.1)
    assert not np.allclose(current, exact, rtol=0.1)


def test_stability_double_injection_margin(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.logspace(2, 11, 2000)
    exact, voltage, current = bilateral_loop(frequency)
    write_double(tmp_path, frequency, voltage, current)
    ratio = two_pole_ratio(frequency, 1000, 1e4, 100e6)
    write_wrdata(tmp_path / "loop_a.txt", frequency, ratio.real, ratio.imag)
    assert measure.main(["stability", "--apart", "bias", "bias_margin_deg",
                         "--double", "bias_b", "loop_v.txt", "loop_i.txt", "loop_a.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = measure.phase_margin(frequency, exact.real, exact.imag)
    assert 50 < expected < 56
    assert float(printed["bias_b_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(printed["bias_margin_deg"]) == pytest.approx(expected, abs=0.5)
    # the voltage injection alone reads about 9 degrees high here
    assert measure.phase_margin(frequency, voltage.real, voltage.imag) > expected + 5
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected_margin(1000, 1e4, 100e6), abs=0.5)


# a current ratio off by a factor of 2 or of the wrong sign moves the margin
# by more than the 0.5 degree tolerance of the known answer above
@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_double_injection_moves_with_a_wrong_current(scale):
    frequency = np.logspace(2, 11, 2000)
    exact, voltage, current = bilateral_loop(frequency)
    expected = measure.phase_margin(frequency, exact.real, exact.imag)
    ratio = measure.double_injection(voltage, scale * current)
    assert abs(measure.phase_margin(frequency, ratio.real, ratio.imag) - expected) > 2


def test_double_injection_in_ngspice(tmp_path, monkeypatch, capsys):
    """The stability testbench's sources and ratios, run on the known network."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    deck = os.path.join(CASES, "double_injection.sp")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["stability", "--double", "loop", "loop_v.txt", "loop_i.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    frequency = np.logspace(2, 11, 4000)
    exact = bilateral_loop(frequency)[0]
    assert float(printed["loop_deg"]) == pytest.approx(measure.phase_margin(frequency, exact.real, exact.imag), abs=0.5)


def test_double_injection_without_current_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.logspace(2, 11, 200)
    exact, voltage, current = bilateral_loop(frequency)
    write_double(tmp_path, frequency, voltage, current)
    os.remove(tmp_path / "loop_i.txt")
    assert measure.main(["stability", "--double", "bias", "loop_v.txt", "loop_i.txt"]) != 0


def test_double_injection_on_other_frequencies_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.logspace(2, 11, 200)
    exact, voltage, current = bilateral_loop(frequency)
    write_double(tmp_path, frequency, voltage, current, current_frequency=frequency * 1.01)
    assert measure.main(["stability", "--double", "bias", "loop_v.txt", "loop_i.txt"]) != 0


def test_double_injection_garbled_current_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.logspace(2, 11, 200)
    exact, voltage, current = bilateral_loop(frequency)
    write_double(tmp_path, frequency, voltage, current)
    with open(tmp_path / "loop_i.txt", "a") as handle:
        handle.write("1e11 nan 0 0\n")
    assert measure.main(["stability", "--double", "bias", "loop_v.txt", "loop_i.txt"]) != 0


def test_stability_without_loops_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["stability"]) != 0


# -----------------------------------------------------------------------------
# Function bench worst case
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bump_first", [True, False])
def test_function_reports_worst_range_in_both_orders(tmp_path, monkeypatch, capsys, bump_first):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    period = 20e-9
    codes = [0, 64, 127, 128, 255]
    time = np.linspace(0, len(codes) * period, 20001)
    slot = np.minimum((time // period).astype(int), len(codes) - 1)
    for name, bump in (("a.txt", 0.3), ("b.txt", 0.8)):
        levels = np.array([code * 1e-6 for code in codes])
        levels[2] += bump * 1e-6
        write_wrdata(tmp_path / name, time, levels[slot])
    files = ["b.txt", "a.txt"] if bump_first else ["a.txt", "b.txt"]
    arguments = ["function", "--codes", ",".join(map(str, codes)), "--first-end", str(period - 1e-9),
                 "--period", str(period), "--window", "2e-9", "--labels", "x,y"] + files
    assert measure.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["code_error_lsb"]) == pytest.approx(0.8, abs=1e-3)


# -----------------------------------------------------------------------------
# Switch-gate spread
# -----------------------------------------------------------------------------

def clock_wave(time):
    """Falling edges at 5 ns and 25 ns, rising edges at 15 ns and 35 ns."""
    phase = np.mod(time, 20e-9)
    return np.where((phase < 5e-9) | (phase >= 15e-9), 1.2, 0.0)


def switch_pair(time, edges):
    """sw and swb of one driver; each entry of edges is (time, rising) with a 50 ps ramp."""
    level = np.zeros_like(time)
    for moment, rising in edges:
        ramp = np.clip((time - moment) / 50e-12 + 0.5, 0, 1)
        level = level + ramp if rising else level - ramp
    sw = 1.2 * level
    # swb lags a little, so the crossing is 10 ps after the sw midpoint
    return sw, 1.2 - np.interp(time - 20e-12, time, sw)


@pytest.mark.parametrize("late_first", [True, False])
def test_gate_spread_known_delays(late_first):
    time = np.linspace(0, 40e-9, 40001)
    delays = [200e-12 + 10e-12 * k for k in range(19)]
    if late_first:
        delays.reverse()
    pairs = [switch_pair(time, [(5e-9 + delay, True)]) for delay in delays]
    spread, latest = measure.gate_spread(time, clock_wave(time), pairs, 1e-9, 20e-9, 1)
    assert spread == pytest.approx(180e-12, abs=2e-12)
    assert latest == pytest.approx(390e-12, abs=2e-12)


@pytest.mark.parametrize("wide_first", [True, False])
def test_gate_spread_worst_edge(wide_first):
    time = np.linspace(0, 40e-9, 40001)
    wide, narrow = (300e-12, 240e-12), (250e-12, 260e-12)
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    pairs = [switch_pair(time, [(5e-9 + a, True), (25e-9 + b, False)]) for a, b in zip(first, second)]
    spread, latest = measure.gate_spread(time, clock_wave(time), pairs, 1e-9, 20e-9, 2)
    assert spread == pytest.approx(60e-12, abs=2e-12)
    assert latest == pytest.approx(310e-12, abs=2e-12)


def test_gate_spread_ignores_steady_pairs():
    time = np.linspace(0, 40e-9, 40001)
    moving = switch_pair(time, [(5e-9 + 200e-12, True)])
    steady = switch_pair(time, [])
    spread, latest = measure.gate_spread(time, clock_wave(time), [moving, steady], 1e-9, 20e-9, 1)
    assert spread == pytest.approx(0.0, abs=1e-12)
    assert latest == pytest.approx(210e-12, abs=2e-12)


def test_gate_spread_rising_and_falling_lines():
    time = np.linspace(0, 40e-9, 40001)
    rising = switch_pair(time, [(5e-9 + 200e-12, True)])
    falling = switch_pair(time, [(-1e-9, True), (5e-9 + 300e-12, False)])
    spread, latest = measure.gate_spread(time, clock_wave(time), [rising, falling], 1e-9, 20e-9, 1)
    assert spread == pytest.approx(100e-12, abs=2e-12)


def test_gate_spread_missing_edge_fails():
    time = np.linspace(0, 20e-9, 2001)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.gate_spread(time, flat + 1.2, [(flat, flat + 1.2)], 1e-9, 20e-9, 1)


def test_gate_spread_no_switching_fails():
    time = np.linspace(0, 40e-9, 40001)
    with pytest.raises(measure.MeasureError):
        measure.gate_spread(time, clock_wave(time), [switch_pair(time, [])], 1e-9, 20e-9, 1)


def run_function_gates(tmp_path, monkeypatch, signals):
    time = np.linspace(0, 40e-9, 40001)
    write_wrdata(tmp_path / "gates.txt", time, *signals)
    write_wrdata(tmp_path / "current.txt", time, np.where(time < 10e-9, 0.0, 8e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return measure.main(["function", "--codes", "0,255", "--first-end", "10e-9", "--period", "20e-9",
                         "--window", "1e-9", "--labels", "8ma", "--gates", "gates.txt",
                         "--gates-after", "1e-9", "current.txt"])


def test_function_gates_known_spread(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 40e-9, 40001)
    signals = [clock_wave(time)]
    for k in range(19):
        signals.extend(switch_pair(time, [(5e-9 + 200e-12 + 5e-12 * k, True)]))
    assert run_function_gates(tmp_path, monkeypatch, signals) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gate_spread_8ma_ps"]) == pytest.approx(90, abs=2)
    assert float(printed["gate_spread_ps"]) == pytest.approx(90, abs=2)
    assert float(printed["gate_delay_max_ps"]) == pytest.approx(300, abs=2)


def test_function_needs_one_gates_file_a_range(tmp_path, monkeypatch):
    time = np.linspace(0, 40e-9, 40001)
    signals = [clock_wave(time)]
    for k in range(19):
        signals.extend(switch_pair(time, [(5e-9 + 200e-12, True)]))
    write_wrdata(tmp_path / "gates.txt", time, *signals)
    for name in ("a.txt", "b.txt"):
        write_wrdata(tmp_path / name, time, np.where(time < 10e-9, 0.0, 8e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = measure.main(["function", "--codes", "0,255", "--first-end", "10e-9", "--period", "20e-9",
                           "--window", "1e-9", "--labels", "8ma,2ma", "--gates", "gates.txt",
                           "--gates-after", "1e-9", "a.txt", "b.txt"])
    assert status != 0


def test_function_gates_file_short_of_columns_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 40e-9, 40001)
    signals = [clock_wave(time)] + [np.zeros_like(time)] * 19
    assert run_function_gates(tmp_path, monkeypatch, signals) != 0


# -----------------------------------------------------------------------------
# Peak
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_peak_finds_largest_magnitude_inside_window(tmp_path, monkeypatch, capsys, sign):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 5e-9, 8e-3, 0.0) + sign * 15e-6 * np.exp(-((time - 50e-9) / 2e-9) ** 2)
    write_wrdata(tmp_path / "hold.txt", time, current)
    assert measure.main(["peak", "--name", "hold_lsb", "--start", "10e-9", "--stop", "100e-9",
                         "--lsb", "30e-6", "hold.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hold_lsb"]) == pytest.approx(0.5, rel=1e-3)


# -----------------------------------------------------------------------------
# Code sweep
# -----------------------------------------------------------------------------

def write_sweep(path, offset_code, offset_mv, leaks=(0.0, 0.0), codes=(0, 1, 64, 128, 255)):
    with open(path, "w") as handle:
        handle.write("# range code iout sum dmp vsum_ref\n")
        for (range_flag, lsb), leak in zip(((1, 31.37e-6), (0, 7.84e-6)), leaks):
            for code in codes:
                total = leak + code * lsb + (0.25 * lsb if code == 64 else 0.0)
                summing = 0.375 + (offset_mv * 1e-3 if code == offset_code else 0.0)
                handle.write(f"{range_flag} {code} {total:.9e} {summing} 0.376 0.375\n")


@pytest.mark.parametrize("offset_code", [1, 255])
def test_sweep_reports_code_error_and_offsets(tmp_path, monkeypatch, capsys, offset_code):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_sweep(tmp_path / "sweep.txt", offset_code, 20.0)
    assert measure.main(["sweep", "sweep.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dc_code_error_8ma_lsb"]) == pytest.approx(0.25, abs=1e-4)
    assert float(printed["dc_code_error_2ma_lsb"]) == pytest.approx(0.25, abs=1e-4)
    assert float(printed["sum_offset_max_mv"]) == pytest.approx(20.0, abs=1e-6)
    assert float(printed["dmp_offset_max_mv"]) == pytest.approx(1.0, abs=1e-6)


def test_sweep_ignores_sum_at_code_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_sweep(tmp_path / "sweep.txt", 0, 700.0)
    assert measure.main(["sweep", "sweep.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sum_offset_max_mv"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("leaks", [(3.0e-6, 1.2e-6), (1.2e-6, 3.0e-6), (-3.0e-6, 1.2e-6)])
def test_sweep_zero_code_current_is_worst_magnitude(tmp_path, monkeypatch, capsys, leaks):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_sweep(tmp_path / "sweep.txt", 1, 0.0, leaks)
    assert measure.main(["sweep", "sweep.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["zero_code_current_ua"]) == pytest.approx(3.0, abs=1e-3)


def test_sweep_without_code_zero_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_sweep(tmp_path / "sweep.txt", 1, 0.0, codes=(1, 64, 128, 255))
    assert measure.main(["sweep", "sweep.txt"]) == 1


def test_sweep_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "sweep.txt").write_text("1 0 0.0 0.4 0.4\n")
    assert measure.main(["sweep", "sweep.txt"]) == 1


def square_law(gain, overdrive, vds):
    """Drain current of a square-law device, triode below the overdrive."""
    vds = min(vds, overdrive)
    return gain * (overdrive * vds - vds * vds / 2)


def bias_row(range_flag, code, reference, sref, vds_on, overdrive, gain=1e-3):
    saturated = square_law(gain, overdrive, overdrive)
    triode = [(vds, square_law(gain, overdrive, vds)) for vds in (0.01, 0.02)]
    values = [range_flag, code, reference, sref, vds_on, -saturated]
    for vds, current in triode:
        values += [vds, -current]
    return " ".join(f"{value:.12g}" for value in values) + "\n"


def write_bias(path, rows):
    with open(path, "w") as handle:
        handle.write("# range code vsum_ref sref vds_on i_on vds_lo1 i_lo1 vds_lo2 i_lo2\n")
        handle.writelines(rows)


def run_bias(tmp_path, monkeypatch, capsys, rows):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_sweep(tmp_path / "sweep.txt", 1, 0.0)
    write_bias(tmp_path / "bias.txt", rows)
    assert measure.main(["sweep", "--bias", "bias.txt", "sweep.txt"]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_saturation_voltage_of_square_law():
    current = square_law(2e-3, 0.18, 0.18)
    points = [(vds, square_law(2e-3, 0.18, vds)) for vds in (0.01, 0.02)]
    assert measure.saturation_voltage(current, *points) == pytest.approx(0.18, rel=1e-9)
    assert measure.saturation_voltage(current, *reversed(points)) == pytest.approx(0.18, rel=1e-9)


@pytest.mark.parametrize("narrow_first", [True, False])
def test_bias_figures_pick_the_worst_range(tmp_path, monkeypatch, capsys, narrow_first):
    # 8 mA range: 0.30 V across a 0.20 V overdrive; 2 mA range: 0.30 V across 0.10 V
    ranges = [(1, 0.20), (0, 0.10)] if narrow_first else [(0, 0.10), (1, 0.20)]
    rows = []
    for range_flag, overdrive in ranges:
        rows.append(bias_row(range_flag, 0, 0.370, 0.371, 0.30, overdrive))
        rows.append(bias_row(range_flag, 255, 0.372 if range_flag else 0.365, 0.378, 0.30, overdrive))
    printed = run_bias(tmp_path, monkeypatch, capsys, rows)
    assert float(printed["source_headroom_8ma_mv"]) == pytest.approx(100.0, abs=1e-6)
    assert float(printed["source_headroom_2ma_mv"]) == pytest.approx(200.0, abs=1e-6)
    assert float(printed["source_headroom_mv"]) == pytest.approx(100.0, abs=1e-6)
    assert float(printed["vsum_ref_low_v"]) == pytest.approx(0.365, abs=1e-9)
    assert float(printed["vsum_ref_high_v"]) == pytest.approx(0.372, abs=1e-9)
    assert float(printed["reference_regulation_mv"]) == pytest.approx(13.0, abs=1e-6)


def test_bias_regulation_counts_both_signs(tmp_path, monkeypatch, capsys):
    rows = [bias_row(1, 255, 0.370, 0.362, 0.30, 0.2), bias_row(0, 255, 0.370, 0.376, 0.30, 0.1)]
    printed = run_bias(tmp_path, monkeypatch, capsys, rows)
    assert float(printed["reference_regulation_mv"]) == pytest.approx(8.0, abs=1e-6)


def test_bias_headroom_can_be_negative(tmp_path, monkeypatch, capsys):
    rows = [bias_row(1, 255, 0.37, 0.37, 0.15, 0.2), bias_row(0, 255, 0.37, 0.37, 0.30, 0.1)]
    printed = run_bias(tmp_path, monkeypatch, capsys, rows)
    assert float(printed["source_headroom_mv"]) == pytest.approx(-50.0, abs=1e-6)


def test_bias_without_full_scale_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_sweep(tmp_path / "sweep.txt", 1, 0.0)
    write_bias(tmp_path / "bias.txt", [bias_row(1, 255, 0.37, 0.37, 0.3, 0.2), bias_row(0, 128, 0.37, 0.37, 0.3, 0.1)])
    assert measure.main(["sweep", "--bias", "bias.txt", "sweep.txt"]) == 1


@pytest.mark.parametrize("text", ["", "1 255 0.37 0.37 0.3\n", "1 255 0.37 0.37 0.3 nan 0.01 1e-6 0.02 2e-6\n",
                                  "1 255 0.37 0.37 0.3 -2e-5 0.01 -1e-6 0.01 -1e-6\n"])
def test_bias_garbled_fails(tmp_path, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_sweep(tmp_path / "sweep.txt", 1, 0.0)
    (tmp_path / "bias.txt").write_text(text)
    assert measure.main(["sweep", "--bias", "bias.txt", "sweep.txt"]) == 1


def test_bias_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_sweep(tmp_path / "sweep.txt", 1, 0.0)
    assert measure.main(["sweep", "--bias", "bias.txt", "sweep.txt"]) == 1


# -----------------------------------------------------------------------------
# Range change
# -----------------------------------------------------------------------------

RANGE_END = 4.2e-6


def range_waveform(final, peak, start, tau=100e-9):
    """Code 0 until start, a 10 ns ramp to final + peak, then the excess decays with tau."""
    time = np.linspace(0, RANGE_END, 4201)
    top = start + 10e-9
    ramp = 1e-6 + (final + peak - 1e-6) * np.clip((time - start) / 10e-9, 0, 1)
    decay = final + peak * np.exp(-np.clip(time - top, 0, None) / tau)
    return time, np.where(time < top, ramp, decay)


def run_range(tmp_path, monkeypatch, capsys, waveforms):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, (time, current) in waveforms.items():
        write_wrdata(tmp_path / name, time, current)
    assert measure.main(["range", "--change", "100e-9", "--clock-end", "3.1e-6", "--hold-end", "4.2e-6",
                         "--labels", "down,up", "down.txt", "up.txt"]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_range_change_known_answer():
    time, current = range_waveform(2e-3, 0.2e-3, 1.1e-6)
    overshoot, recovery = measure.range_change(time, current, 100e-9, RANGE_END)
    assert overshoot == pytest.approx(10.0, rel=1e-3)
    assert recovery == pytest.approx(1.01e-6 + 100e-9 * math.log(0.2e-3 * 255 / 2e-3), abs=2e-9)


@pytest.mark.parametrize("high_first", [True, False])
def test_range_change_reports_worst_direction(tmp_path, monkeypatch, capsys, high_first):
    waves = [range_waveform(2e-3, 0.2e-3, 1.1e-6), range_waveform(8e-3, 0.08e-3, 1.6e-6)]
    if not high_first:
        waves.reverse()
    printed = run_range(tmp_path, monkeypatch, capsys, {"down.txt": waves[0], "up.txt": waves[1]})
    assert float(printed["range_overshoot_pct"]) == pytest.approx(10.0, rel=1e-3)
    late = 1.51 + 0.1 * math.log(0.08e-3 * 255 / 8e-3)
    assert float(printed["range_recovery_us"]) == pytest.approx(late, abs=2e-3)


def test_range_change_unsettled_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, current = range_waveform(2e-3, 0.0, 1.1e-6)
    ringing = current * (1 + 0.05 * np.sin(2 * np.pi * time / 130e-9) * (time > 1.1e-6))
    write_wrdata(tmp_path / "down.txt", time, ringing)
    write_wrdata(tmp_path / "up.txt", time, current)
    assert measure.main(["range", "--change", "100e-9", "--clock-end", "3.1e-6", "--hold-end", "4.2e-6",
                         "--labels", "down,up", "down.txt", "up.txt"]) == 1


def test_range_change_short_hold_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("down.txt", "up.txt"):
        write_wrdata(tmp_path / name, *range_waveform(2e-3, 0.0, 1.1e-6))
    assert measure.main(["range", "--change", "100e-9", "--clock-end", "3.5e-6", "--hold-end", "4.2e-6",
                         "--labels", "down,up", "down.txt", "up.txt"]) == 1


def test_range_change_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wrdata(tmp_path / "down.txt", *range_waveform(2e-3, 0.0, 1.1e-6))
    assert measure.main(["range", "--change", "100e-9", "--clock-end", "3.1e-6", "--hold-end", "4.2e-6",
                         "--labels", "down,up", "down.txt", "up.txt"]) == 1


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def test_power_excludes_dump_current(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 100e-9, 101)
    ones = np.ones_like(time)
    write_wrdata(tmp_path / "power.txt", time, 1.2 * ones, -1e-3 * ones, 3.3 * ones, -2e-3 * ones, 1.5e-3 * ones)
    assert measure.main(["power", "--start", "10e-9", "--stop", "90e-9", "power.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["power_mw"]) == pytest.approx(1.2 + 3.3 * 0.5, rel=1e-6)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["measure_garbled.txt", "measure_short_row.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, name), 1)


def test_bad_input_fails_the_command(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert measure.main(["level", "--labels", "x", "--start", "0", "--stop", "1e-9", "measure_garbled.txt"]) == 1


def test_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 5e-9, 20e-9)


# -----------------------------------------------------------------------------
# Mismatch: segment error, DNL and INL from segment currents
# -----------------------------------------------------------------------------

UNIT = 31.37e-6


def state_steps(segments, zero=2e-6):
    """Settled current of each state: segments 0 to n - 1 on the dump in state n."""
    return [zero + sum(segments[number:]) for number in range(len(segments) + 1)]


def ideal_segments():
    return [weight * UNIT for weight in measure.SEGMENT_WEIGHTS]


def test_segment_lines_follow_the_decoder():
    assert measure.segment_lines(0) == [False] * 19
    assert measure.segment_lines(255) == [True] * 19
    assert measure.segment_lines(0x25) == [True, False, True, False, True, True] + [False] * 13


def test_ideal_array_is_linear():
    segments, zero, full = measure.segment_currents(state_steps(ideal_segments()))
    dnl, inl, lsb = measure.linearity(measure.code_currents(zero, segments))
    assert lsb == pytest.approx(UNIT, rel=1e-12)
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=1e-9)
    assert max(abs(e) for e in measure.segment_errors(segments, lsb)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_single_segment_error_gives_exact_dnl_and_inl(sign):
    # segment 4 (codes 16 and up) carries 16 + 0.5 sign units
    segments = ideal_segments()
    segments[4] += sign * 0.5 * UNIT
    parts, zero, full = measure.segment_currents(state_steps(segments))
    dnl, inl, lsb = measure.linearity(measure.code_currents(zero, parts))
    total = 255 + sign * 0.5
    assert lsb == pytest.approx(UNIT * total / 255, rel=1e-12)
    # the step into code 16 is 1.5 or 0.5 units
    assert dnl[15] == pytest.approx((1 + sign * 0.5) * 255 / total - 1, abs=1e-9)
    assert np.max(np.abs(dnl)) == pytest.approx(abs(dnl[15]), abs=1e-12)
    # INL peaks at code 16 with the sign of the error
    assert inl[16] == pytest.approx(sign * 0.5 * 239 / total, abs=1e-9)
    assert np.argmax(np.abs(inl)) == 16
    errors = measure.segment_errors(parts, lsb)
    assert errors[4] == pytest.approx(sign * 0.5 * 239 / total, abs=1e-9)


def test_linearity_needs_a_rising_full_scale():
    with pytest.raises(measure.MeasureError):
        measure.linearity([1e-3] * 256)


def test_segment_currents_need_20_states():
    with pytest.raises(measure.MeasureError):
        measure.segment_currents(state_steps(ideal_segments())[:-1])


HOLD = 500e-9


def transient(levels_high, levels_low, glitch=True):
    """The deck's states in time: the high range, then the low one, each state held 500 ns.

    Before the low range's holds the state runs through every number for 1 ns,
    as the step to full scale does, so only the last hold of a state may count.
    """
    time, current, state, flag = [], [], [], []
    now = 0.0

    def hold(number, value, high, length=HOLD):
        nonlocal now
        for fraction in np.linspace(0.0, 1.0, 11):
            time.append(now + fraction * length)
            current.append(value)
            state.append(float(number))
            flag.append(1.2 if high else 0.0)
        now += length + 1e-9

    for number, value in enumerate(levels_high):
        hold(number, value, True)
    if glitch:
        for number in range(len(levels_low) - 1, -1, -1):
            hold(number, 5e-3, False, 1e-9)
    for number, value in enumerate(levels_low):
        hold(number, value, False)
    return [np.array(signal) for signal in (time, current, state, flag)]


def write_transient(path, signals):
    write_wrdata(path, signals[0], *signals[1:])


def run_mismatch(tmp_path, monkeypatch, name="mismatch.txt"):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return measure.main(["mismatch", "--labels", "8ma,2ma", "--full-scale", "8e-3,2e-3", name])


@pytest.mark.parametrize("bad_range_first", [True, False])
def test_mismatch_worst_of_both_ranges(tmp_path, monkeypatch, capsys, bad_range_first):
    good = ideal_segments()
    bad = ideal_segments()
    bad[4] += 0.5 * UNIT
    ranges = [(bad, 1.01), (good, 1.02)] if bad_range_first else [(good, 1.02), (bad, 1.01)]
    levels = []
    for (segments, gain), nominal in zip(ranges, (8e-3, 2e-3)):
        scale = nominal / (255 * UNIT) * gain
        levels.append([step * scale for step in state_steps(segments, zero=0.0)])
    write_transient(tmp_path / "mismatch.txt", transient(*levels))
    assert run_mismatch(tmp_path, monkeypatch) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(127 / 255.5, abs=1e-5)
    assert float(printed["inl_lsb"]) == pytest.approx(119.5 / 255.5, abs=1e-5)
    assert float(printed["segment_error_lsb"]) == pytest.approx(119.5 / 255.5, abs=1e-5)
    # the range with the ideal segments has the larger gain error, 2 %
    assert float(printed["fs_error_pct"]) == pytest.approx(2.0, abs=1e-4)
    bad_label, good_label = ("8ma", "2ma") if bad_range_first else ("2ma", "8ma")
    assert float(printed[f"dnl_{bad_label}_lsb"]) == pytest.approx(127 / 255.5, abs=1e-5)
    assert float(printed[f"dnl_{good_label}_lsb"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["segment_4_8ma_ua"]) > 0
    table = (tmp_path / "mismatch_segments.txt").read_text().splitlines()
    assert len(table) == 20


def test_mismatch_full_scale_error_is_a_magnitude(tmp_path, monkeypatch, capsys):
    levels = []
    for nominal in (8e-3, 2e-3):
        scale = nominal / (255 * UNIT) * 0.97
        levels.append([step * scale for step in state_steps(ideal_segments(), zero=0.0)])
    write_transient(tmp_path / "mismatch.txt", transient(*levels))
    assert run_mismatch(tmp_path, monkeypatch) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fs_error_pct"]) == pytest.approx(3.0, abs=1e-4)


def test_mismatch_reads_the_last_hold_of_a_state(tmp_path, monkeypatch, capsys):
    # the 1 ns pass through every state carries 5 mA; it must not be read
    levels = [[step * 8e-3 / (255 * UNIT) for step in state_steps(ideal_segments(), zero=0.0)],
              [step * 2e-3 / (255 * UNIT) for step in state_steps(ideal_segments(), zero=0.0)]]
    write_transient(tmp_path / "mismatch.txt", transient(*levels))
    assert run_mismatch(tmp_path, monkeypatch) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["segment_0_2ma_ua"]) == pytest.approx(2e3 / 255, rel=1e-5)
    assert float(printed["fs_error_pct"]) == pytest.approx(0.0, abs=1e-9)


def test_mismatch_missing_file_fails(tmp_path, monkeypatch):
    assert run_mismatch(tmp_path, monkeypatch) != 0


def test_mismatch_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "mismatch.txt").write_text("0 1e-3 0 0 0 1.2\n1e-9 nan-ish 1e-9 0 1e-9 1.2\n")
    assert run_mismatch(tmp_path, monkeypatch) != 0


def test_mismatch_missing_state_fails(tmp_path, monkeypatch):
    levels = state_steps(ideal_segments())
    write_transient(tmp_path / "mismatch.txt", transient(levels, levels[:15], glitch=False))
    assert run_mismatch(tmp_path, monkeypatch) != 0


def test_mismatch_short_hold_fails(tmp_path, monkeypatch):
    levels = state_steps(ideal_segments())
    signals = transient(levels, levels, glitch=False)
    signals[0] = signals[0] * 0.5
    write_transient(tmp_path / "mismatch.txt", signals)
    assert run_mismatch(tmp_path, monkeypatch) != 0


def test_mismatch_single_range(tmp_path, monkeypatch, capsys):
    segments = ideal_segments()
    segments[4] += 0.5 * UNIT
    levels = [step * 2e-3 / (255.5 * UNIT) for step in state_steps(segments, zero=0.0)]
    signals = transient(levels, [], glitch=False)
    signals[3][:] = 0.0
    write_transient(tmp_path / "mismatch.txt", signals)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["mismatch", "--labels", "2ma", "--full-scale", "2e-3", "mismatch.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(127 / 255.5, abs=1e-5)
    assert float(printed["fs_error_pct"]) == pytest.approx(0.0, abs=1e-4)


def test_mismatch_labels_and_full_scales_must_pair(tmp_path, monkeypatch):
    levels = state_steps(ideal_segments())
    write_transient(tmp_path / "mismatch.txt", transient(levels, [], glitch=False))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["mismatch", "--labels", "2ma", "--full-scale", "2e-3,8e-3", "mismatch.txt"]) != 0
