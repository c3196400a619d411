#!/usr/bin/env python3
# =============================================================================
# measure.py   Figures from the testbenches' waveform files
# =============================================================================
"""Reads ngspice wrdata files and prints figures as `name = number`.

Every function raises MeasureError when its input is missing, garbled or
does not contain the event it looks for, so a bench never reports a figure
that was not measured.
"""

import argparse
import math
import os
import sys

import numpy as np

FULL_CODE = 255
HOLD_MIN = 1e-6          # s, shortest hold a settled value is taken from
FINAL_WINDOW = 50e-9     # s, end of a hold that gives its settled value
SEGMENT_WEIGHTS = [1, 2, 4, 8] + [16] * 15


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Return the columns of an ngspice wrdata file as one array a signal.

    wrdata writes a time (or frequency) column before every vector, so a file
    of n vectors has 2 n columns, and the odd ones repeat the first.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * columns}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    axis = data[:, 0]
    if np.any(np.diff(axis) < 0):
        raise MeasureError(f"{path}: axis is not monotonic")
    signals = [data[:, 2 * k + 1] for k in range(columns)]
    return axis, signals


def window_mean(time, signal, start, stop):
    """Time average of a piecewise-linear signal over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run {time[0]:g} to {time[-1]:g}")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, signal)
    area = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return float(area / (stop - start))


# -----------------------------------------------------------------------------
# Static figures
# -----------------------------------------------------------------------------

def code_errors(codes, currents):
    """Signed distance of each code's current from the line through codes 0 and 255, in LSB."""
    codes = list(codes)
    if len(codes) != len(currents):
        raise MeasureError("codes and currents differ in length")
    if 0 not in codes or FULL_CODE not in codes:
        raise MeasureError("the pattern must contain code 0 and code 255")
    zero = currents[codes.index(0)]
    full = currents[codes.index(FULL_CODE)]
    lsb = (full - zero) / FULL_CODE
    if not lsb > 0:
        raise MeasureError(f"full scale {full:g} is not above zero scale {zero:g}")
    return [(current - (zero + code * lsb)) / lsb for code, current in zip(codes, currents)]


def code_error_lsb(codes, currents):
    """Worst distance of any code's current from the line through codes 0 and 255, in LSB."""
    return max(abs(error) for error in code_errors(codes, currents))


def segment_lines(code):
    """Segments that code turns on: four binary ones, then a thermometer of the upper nibble."""
    return [bool(code >> bit & 1) for bit in range(4)] + [code >> 4 > index for index in range(15)]


def segment_currents(levels):
    """Currents of the segments from the states: segments 0 to n - 1 on the dump in state n."""
    if len(levels) != len(SEGMENT_WEIGHTS) + 1:
        raise MeasureError(f"{len(levels)} states, expected {len(SEGMENT_WEIGHTS) + 1}")
    segments = [levels[index] - levels[index + 1] for index in range(len(SEGMENT_WEIGHTS))]
    return segments, levels[-1], levels[0]


def state_levels(time, current, state, selected, window, min_hold):
    """Settled current of every state, from the end of its last hold among the selected samples."""
    levels = []
    for number in range(len(SEGMENT_WEIGHTS) + 1):
        held = np.flatnonzero(selected & (np.abs(state - number) < 0.01))
        if held.size == 0:
            raise MeasureError(f"state {number} is never held")
        breaks = np.flatnonzero(np.diff(held) > 1)
        first = held[breaks[-1] + 1] if breaks.size else held[0]
        start, stop = time[first], time[held[-1]]
        if stop - start < min_hold:
            raise MeasureError(f"state {number} is held {stop - start:g} s, less than {min_hold:g} s")
        levels.append(window_mean(time, current, stop - window, stop))
    return levels


def code_currents(zero, segments):
    """Current of every code, built by summing the segment currents it turns on."""
    return [zero + sum(current for current, on in zip(segments, segment_lines(code)) if on)
            for code in range(FULL_CODE + 1)]


def linearity(currents):
    """DNL and INL of every code in LSB, against the line through codes 0 and 255."""
    if len(currents) != FULL_CODE + 1:
        raise MeasureError(f"{len(currents)} codes, expected {FULL_CODE + 1}")
    currents = np.asarray(currents, dtype=float)
    lsb = (currents[-1] - currents[0]) / FULL_CODE
    if not lsb > 0:
        raise MeasureError(f"full scale {currents[-1]:g} is not above zero scale {currents[0]:g}")
    inl = (currents - currents[0]) / lsb - np.arange(FULL_CODE + 1)
    dnl = np.diff(currents) / lsb - 1
    return dnl, inl, lsb


def segment_errors(segments, lsb):
    """Distance of each segment's current from its weight, in LSB."""
    return [current / lsb - weight for current, weight in zip(segments, SEGMENT_WEIGHTS)]


def crossing_after(time, signal, level, after, falling=None):
    """First time after `after` at which signal crosses level; falling picks a direction."""
    above = signal > level
    for index in np.nonzero((time[:-1] >= after) & (above[:-1] != above[1:]))[0]:
        if falling is None or falling == bool(above[index]):
            share = (level - signal[index]) / (signal[index + 1] - signal[index])
            return float(time[index] + share * (time[index + 1] - time[index]))
    raise MeasureError(f"no crossing of {level:g} after {after:g}")


def pair_crossing(time, line, complement, start, stop):
    """First time in (start, stop) at which line and its complement cross, or None."""
    difference = line - complement
    above = difference > 0
    inside = (time[:-1] >= start) & (time[1:] <= stop) & (above[:-1] != above[1:])
    for index in np.nonzero(inside)[0]:
        share = difference[index] / (difference[index] - difference[index + 1])
        return float(time[index] + share * (time[index + 1] - time[index]))
    return None


def gate_spread(time, clock, pairs, after, period, count):
    """Worst spread and latest of the switch-pair crossings over `count` falling clock edges.

    Edge k is the first falling clock edge after `after` + k `period`. A pair
    takes part when it holds the other state at the next rising clock edge.
    """
    half = float(np.max(clock)) / 2
    worst = latest = 0.0
    for step in range(count):
        edge = crossing_after(time, clock, half, after + step * period, falling=True)
        rise = crossing_after(time, clock, half, edge, falling=False)
        delays = []
        for line, complement in pairs:
            old = np.interp(edge, time, line) > np.interp(edge, time, complement)
            new = np.interp(rise, time, line) > np.interp(rise, time, complement)
            if old != new:
                crossing = pair_crossing(time, line, complement, edge, rise)
                if crossing is None:
                    raise MeasureError(f"a switch pair changed at {edge:g} without a crossing")
                delays.append(crossing - edge)
        if not delays:
            raise MeasureError(f"no switch pair changed at the clock edge at {edge:g}")
        worst = max(worst, max(delays) - min(delays))
        latest = max(latest, max(delays))
    return worst, latest


def code_levels(time, current, codes, first_end, period, window):
    """Mean current at the end of each code's slot; slot k ends at first_end + k * period."""
    levels = []
    for index in range(len(codes)):
        stop = first_end + index * period
        levels.append(window_mean(time, current, stop - window, stop))
    return levels


# -----------------------------------------------------------------------------
# Dynamic figures
# -----------------------------------------------------------------------------

def settle_time(time, signal, start, final, tolerance):
    """Time after start at which signal last leaves final +- tolerance."""
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    after = time >= start
    if not np.any(after) or time[-1] <= start:
        raise MeasureError(f"the run ends before the event at {start:g}")
    outside = after & (np.abs(signal - final) > tolerance)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise MeasureError("the signal has not settled by the end of the run")
    # interpolate the crossing back into the band
    t0, t1 = time[last], time[last + 1]
    e0 = abs(signal[last] - final) - tolerance
    e1 = abs(signal[last + 1] - final) - tolerance
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return max(0.0, crossing - start)


def phase_margin(frequency, real, imaginary):
    """Phase margin in degrees from the return ratio v_return / v_injected.

    For negative feedback the ratio is -A B, so its phase starts near 180
    degrees and the margin is its phase at the first unity crossing.
    """
    ratio = np.asarray(real) + 1j * np.asarray(imaginary)
    gain = np.abs(ratio)
    above = gain >= 1.0
    if not above[0]:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through unity")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase += 360.0 * math.floor((180.0 - phase[0]) / 360.0 + 0.5)
    if abs(phase[0] - 180.0) > 90.0:
        raise MeasureError(f"the return ratio starts at {phase[0]:.0f} degrees, so the feedback is not negative")
    index = falls[0]
    g0, g1 = math.log(gain[index]), math.log(gain[index + 1])
    share = g0 / (g0 - g1)
    return float(phase[index] + share * (phase[index + 1] - phase[index]))


def double_injection(voltage_ratio, current_ratio):
    """Return ratio of a loop from a voltage and a current injection at one point.

    Both ratios are in the convention of phase_margin, -T: the voltage one is
    v_return / v_injected, the current one i_return / i_injected. Middlebrook
    (Measurement of loop gain in feedback systems, 1975):
    1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti), so
    T = (Tv Ti - 1) / (Tv + Ti + 2), whatever the impedances on either side.
    """
    voltage = -np.asarray(voltage_ratio)
    current = -np.asarray(current_ratio)
    denominator = voltage + current + 2.0
    if np.any(np.abs(denominator) == 0.0):
        raise MeasureError("the two injections cancel: Tv + Ti = -2")
    return -(voltage * current - 1.0) / denominator


def power(vdd, vdd_current, vddo, vddo_current, steered_current):
    """Supply power with the steered cell current at the dump pin taken out."""
    return vdd * vdd_current + vddo * (vddo_current - steered_current)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run_file(name):
    """Benches write into their run folder, which signoff passes as SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def parse_codes(text):
    if text == "ramp":
        return list(range(FULL_CODE + 1))
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError:
        raise MeasureError(f"bad code list {text!r}")
    if any(code < 0 or code > FULL_CODE for code in codes):
        raise MeasureError(f"code out of range in {text!r}")
    return codes


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def command_function(args):
    codes = parse_codes(args.codes)
    worst = 0.0
    for label, name in zip(args.labels.split(","), args.files):
        time, (current,) = read_wrdata(run_file(name), 1)
        levels = code_levels(time, current, codes, args.first_end, args.period, args.window)
        error = code_error_lsb(codes, levels)
        report(f"code_error_{label}_lsb", error)
        worst = max(worst, error)
    report("code_error_lsb", worst)
    if args.gates:
        if len(args.gates) != len(args.files):
            raise MeasureError("one gates file a current file")
        spread = latest = 0.0
        for label, name in zip(args.labels.split(","), args.gates):
            time, signals = read_wrdata(run_file(name), 39)
            pairs = list(zip(signals[1::2], signals[2::2]))
            figures = gate_spread(time, signals[0], pairs, args.gates_after, args.period, len(codes) - 1)
            report(f"gate_spread_{label}_ps", figures[0] * 1e12)
            spread, latest = max(spread, figures[0]), max(latest, figures[1])
        report("gate_spread_ps", spread * 1e12)
        report("gate_delay_max_ps", latest * 1e12)


def command_level(args):
    for name, file in zip(args.labels.split(","), args.files):
        time, (signal,) = read_wrdata(run_file(file), 1)
        report(name, window_mean(time, signal, args.start, args.stop) * args.scale)


def command_compliance(args):
    time, (current,) = read_wrdata(run_file(args.file), 1)
    high = window_mean(time, current, args.high[0], args.high[1])
    low = window_mean(time, current, args.low[0], args.low[1])
    report("fs_change_pct", abs(low - high) / high * 100.0)


def held_final(time, current, step, hold_end):
    """Mean current over the last 50 ns of a hold, which must last 1 us or more."""
    if hold_end - step < HOLD_MIN:
        raise MeasureError(f"the hold from {step:g} to {hold_end:g} is shorter than {HOLD_MIN:g} s")
    return window_mean(time, current, hold_end - FINAL_WINDOW, hold_end)


def overshoot_pct(time, current, step, hold_end, final):
    """Peak above the held value during the hold, in percent of the step."""
    before = window_mean(time, current, step - 10e-9, step)
    size = final - before
    if not size > 0:
        raise MeasureError(f"the step at {step:g} does not rise")
    inside = (time >= step) & (time <= hold_end)
    return max(0.0, float(np.max(current[inside])) - final) / size * 100.0


def judge_window(time, current, step, stop, final):
    """Settling time and overshoot of a step up to final, judged from step until the event at stop."""
    inside = time < stop
    settle = settle_time(time[inside], current[inside], step, final, final / FULL_CODE)
    return settle, overshoot_pct(time, current, step, stop, final)


def command_settling(args):
    """One run a range: steps up at args.single, args.repeat, args.after_down and args.after_run.

    The run starts from a settled code 0, steps to 255 at args.single, back to
    0 at args.down, to 255 at args.repeat, to 0 at args.down_again and to 255
    at args.after_down. From args.run_start the code changes at every clock
    edge, and it steps to 255 for the last time at args.after_run, 50 ns after
    the step down that ends that run, and holds that code to args.hold_end.
    Every step up is judged against the value at the end of that hold, until
    the next event.
    """
    events = (args.single, args.down, args.repeat, args.down_again, args.after_down, args.run_start,
              args.after_run, args.hold_end)
    if not all(early < late for early, late in zip(events, events[1:])):
        raise MeasureError("the events must come in the order single, down, repeat, down again, after-down, "
                           "run start, after-run, hold end")
    drain_peak = 0.0
    for label, name in zip(args.labels.split(","), args.files):
        time, (current, summing, dump, gate) = read_wrdata(run_file(name), 4)
        final = held_final(time, current, args.after_run, args.hold_end)
        single, single_overshoot = judge_window(time, current, args.single, args.down, final)
        repeat, repeat_overshoot = judge_window(time, current, args.repeat, args.down_again, final)
        after_down, after_down_overshoot = judge_window(time, current, args.after_down, args.run_start, final)
        after_run, after_run_overshoot = judge_window(time, current, args.after_run, args.hold_end, final)
        report(f"settle_single_{label}_ns", single * 1e9)
        report(f"settle_after_down_{label}_ns", after_down * 1e9)
        report(f"settle_after_run_{label}_ns", after_run * 1e9)
        report(f"settle_{label}_ns", max(single, after_down, after_run) * 1e9)
        report(f"overshoot_{label}_pct", max(single_overshoot, after_down_overshoot, after_run_overshoot))
        report(f"settle_repeat_{label}_ns", repeat * 1e9)
        report(f"overshoot_repeat_{label}_pct", repeat_overshoot)

        after = time >= args.single
        # sum and dmp are the drains of every lv switch
        peak = max(float(np.max(summing)), float(np.max(dump)))
        report(f"sum_lowest_{label}_v", float(np.min(summing[after])))
        report(f"dmp_lowest_{label}_v", float(np.min(dump[after])))
        report(f"vbn_movement_{label}_mv", float(np.ptp(gate[after])) * 1e3)
        report(f"switch_drain_peak_{label}_v", peak)
        drain_peak = max(drain_peak, peak)
    report("switch_drain_peak_v", drain_peak)


def command_stability(args):
    """Worst margin of the gain-boost loops, and apart from it that of the loops named by --apart.

    A file holds one loop's return ratio by a voltage injection; --double
    names a loop measured by a voltage and a current injection at one point.
    """
    groups = {"phase_margin_deg": []}
    for prefix, name in args.apart:
        groups.setdefault(name, [])
    loops = []
    for file in args.files:
        label = os.path.splitext(os.path.basename(file))[0]
        frequency, (real, imaginary) = read_wrdata(run_file(file), 2)
        loops.append((label, frequency, real + 1j * imaginary))
    for label, voltage_file, current_file in args.double:
        frequency, (real, imaginary) = read_wrdata(run_file(voltage_file), 2)
        current_frequency, (current_real, current_imaginary) = read_wrdata(run_file(current_file), 2)
        if len(current_frequency) != len(frequency) or not np.allclose(current_frequency, frequency, rtol=1e-9):
            raise MeasureError(f"{voltage_file} and {current_file} are not on the same frequencies")
        ratio = double_injection(real + 1j * imaginary, current_real + 1j * current_imaginary)
        loops.append((label, frequency, ratio))
    for label, frequency, ratio in loops:
        margin = phase_margin(frequency, ratio.real, ratio.imag)
        report(f"{label}_deg", margin)
        group = next((name for prefix, name in args.apart if label.startswith(prefix)), "phase_margin_deg")
        groups[group].append(margin)
    for name, margins in groups.items():
        if not margins:
            raise MeasureError(f"no loop for {name}")
        report(name, min(margins))


def command_startup(args):
    time, (current,) = read_wrdata(run_file(args.final_file), 1)
    final = window_mean(time, current, args.final[0], args.final[1])
    lsb = final / FULL_CODE
    worst = 0.0
    for label, name in zip(args.labels.split(","), args.files):
        time, (current, summing, dump) = read_wrdata(run_file(name), 3)
        startup = settle_time(time, current, args.supply_up, final, lsb)
        report(f"startup_{label}_us", startup * 1e6)
        report(f"lv_peak_{label}_v", float(max(np.max(summing), np.max(dump))))
        worst = max(worst, startup)
    report("startup_us", worst * 1e6)


def command_peak(args):
    time, (signal,) = read_wrdata(run_file(args.file), 1)
    inside = (time >= args.start) & (time <= args.stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {args.start:g} and {args.stop:g}")
    report(args.name, float(np.max(np.abs(signal[inside]))) / args.lsb)


def read_sweep(path):
    """Rows of range, code, pin current, sum, dmp and vsum_ref; # starts a comment."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != 6 or not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: expected six finite values")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no operating point")
    return rows


def command_sweep(args):
    rows = read_sweep(run_file(args.file))
    sum_offset = dump_offset = zero_code = 0.0
    for range_flag, label in ((1, "8ma"), (0, "2ma")):
        points = [row for row in rows if row[0] == range_flag]
        if not points:
            raise MeasureError(f"no operating point of the {label} range")
        codes = [int(row[1]) for row in points]
        if 0 not in codes:
            raise MeasureError(f"no code 0 on the {label} range")
        # a pin current of either sign at code 0 is leakage
        zero_code = max([zero_code] + [abs(row[2]) for row in points if row[1] == 0])
        report(f"dc_code_error_{label}_lsb", code_error_lsb(codes, [row[2] for row in points]))
        # a side with no current is left to float, so only loaded sides count
        sum_offset = max([sum_offset] + [abs(row[3] - row[5]) for row in points if row[1] > 0])
        dump_offset = max([dump_offset] + [abs(row[4] - row[5]) for row in points if row[1] < FULL_CODE])
    report("sum_offset_max_mv", sum_offset * 1e3)
    report("dmp_offset_max_mv", dump_offset * 1e3)
    report("zero_code_current_ua", zero_code * 1e6)
    if args.bias:
        bias_figures(read_table(run_file(args.bias), BIAS_COLUMNS))


# -----------------------------------------------------------------------------
# Bias generator
# -----------------------------------------------------------------------------

BIAS_COLUMNS = 10        # range code vsum_ref sref vds_on i_on vds_lo1 i_lo1 vds_lo2 i_lo2


def read_table(path, columns):
    """Rows of a whitespace table with a fixed column count; # starts a comment."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != columns or not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: expected {columns} finite values")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no operating point")
    return rows


def saturation_voltage(current, low, high):
    """Square-law overdrive 2 I / g0 of a source at current I in saturation.

    low and high are (VDS, I) of two copies deep in triode. The triode
    current I = g0 V - a V^2 is fitted through both, so g0 is the slope at
    zero VDS.
    """
    (v1, i1), (v2, i2) = sorted((low, high))
    if not (0 < v1 < v2) or not (i1 > 0 and i2 > 0 and current > 0):
        raise MeasureError("triode points must have positive, distinct drain voltages and currents")
    curvature = (i1 / v1 - i2 / v2) / (v2 - v1)
    slope = i1 / v1 + curvature * v1
    if not slope > 0:
        raise MeasureError("the triode fit gives no positive slope")
    return 2 * current / slope


def bias_figures(rows):
    """vsum_ref span, reference-loop error and the on sources' headroom at full scale."""
    regulation = 0.0
    headroom = math.inf
    for range_flag, label in ((1, "8ma"), (0, "2ma")):
        points = [row for row in rows if row[0] == range_flag]
        full = [row for row in points if int(row[1]) == FULL_CODE]
        if not full:
            raise MeasureError(f"no full-scale operating point of the {label} range")
        regulation = max([regulation] + [abs(row[3] - row[2]) for row in points])
        for row in full:
            # the bench's sources report current into the device as negative
            vds_on, i_on, vds_lo1, i_lo1, vds_lo2, i_lo2 = row[4:10]
            vdsat = saturation_voltage(abs(i_on), (vds_lo1, abs(i_lo1)), (vds_lo2, abs(i_lo2)))
            margin = vds_on - vdsat
            report(f"source_headroom_{label}_mv", margin * 1e3)
            headroom = min(headroom, margin)
    reference = [row[2] for row in rows]
    report("vsum_ref_low_v", min(reference))
    report("vsum_ref_high_v", max(reference))
    report("reference_regulation_mv", regulation * 1e3)
    report("source_headroom_mv", headroom * 1e3)


def range_change(time, current, change, hold_end):
    """Overshoot above the held full scale in percent, and recovery time from the change.

    The held value is the mean of the last 50 ns of a hold that starts at the
    end of the clock and lasts 1 us or more.
    """
    if not time[0] < change < hold_end <= time[-1]:
        raise MeasureError(f"the change at {change:g} and hold end {hold_end:g} lie outside the run")
    final = window_mean(time, current, hold_end - FINAL_WINDOW, hold_end)
    if not final > 0:
        raise MeasureError("no current at the end of the hold")
    after = (time >= change) & (time <= hold_end)
    overshoot = max(0.0, float(np.max(current[after])) - final) / final * 100.0
    recovery = settle_time(time[time <= hold_end], current[time <= hold_end], change, final, final / FULL_CODE)
    return overshoot, recovery


def command_range(args):
    if args.hold_end - args.clock_end < HOLD_MIN:
        raise MeasureError(f"the hold from {args.clock_end:g} to {args.hold_end:g} is shorter than {HOLD_MIN:g} s")
    overshoot = recovery = 0.0
    for label, name in zip(args.labels.split(","), args.files):
        time, (current, *_) = read_wrdata(run_file(name), args.columns)
        figures = range_change(time, current, args.change, args.hold_end)
        report(f"range_overshoot_{label}_pct", figures[0])
        report(f"range_recovery_{label}_us", figures[1] * 1e6)
        overshoot, recovery = max(overshoot, figures[0]), max(recovery, figures[1])
    report("range_overshoot_pct", overshoot)
    report("range_recovery_us", recovery * 1e6)


def command_power(args):
    time, (vdd, vdd_current, vddo, vddo_current, dump_current) = read_wrdata(run_file(args.file), 5)
    # supply currents flow out of the sources' positive terminals, so they read negative
    core = window_mean(time, -vdd * vdd_current, args.start, args.stop)
    output = window_mean(time, -vddo * vddo_current, args.start, args.stop)
    steered = window_mean(time, vddo * dump_current, args.start, args.stop)
    report("power_mw", (core + output - steered) * 1e3)


def command_mismatch(args):
    try:
        nominals = [float(field) for field in args.full_scale.split(",")]
    except ValueError:
        raise MeasureError(f"bad full-scale list {args.full_scale!r}")
    labels = args.labels.split(",")
    if len(labels) not in (1, 2) or len(nominals) != len(labels):
        raise MeasureError("one label and full scale a range, the high range first")
    time, (current, state, range_flag) = read_wrdata(run_file(args.file), 3)
    if len(labels) == 1:
        selections = [np.full(len(time), True)]
    else:
        high = range_flag > 0.5 * np.max(range_flag)
        selections = [high, ~high]
    worst = {"dnl_lsb": 0.0, "inl_lsb": 0.0, "segment_error_lsb": 0.0, "fs_error_pct": 0.0}
    table = []
    for label, selected, nominal in zip(labels, selections, nominals):
        levels = state_levels(time, current, state, selected, args.window, args.min_hold)
        segments, zero, full = segment_currents(levels)
        dnl, inl, lsb = linearity(code_currents(zero, segments))
        errors = segment_errors(segments, lsb)
        figures = {
            "dnl_lsb": float(np.max(np.abs(dnl))),
            "inl_lsb": float(np.max(np.abs(inl))),
            "segment_error_lsb": max(abs(error) for error in errors),
            "fs_error_pct": abs(full / nominal - 1) * 100.0,
        }
        for key, value in figures.items():
            stem, unit = key.rsplit("_", 1)
            report(f"{stem}_{label}_{unit}", value)
            worst[key] = max(worst[key], value)
        report(f"zero_{label}_ua", zero * 1e6)
        for index, segment in enumerate(segments):
            report(f"segment_{index}_{label}_ua", segment * 1e6)
        table.append((label, segments))
    for key, value in worst.items():
        report(key, value)
    with open(run_file(args.segments), "w") as handle:
        handle.write("# segment weight " + " ".join(f"current_{label}_a" for label, _ in table) + "\n")
        for index, weight in enumerate(SEGMENT_WEIGHTS):
            handle.write(f"{index} {weight} " + " ".join(f"{segments[index]:.9e}" for _, segments in table) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from testbench waveforms")
    commands = parser.add_subparsers(dest="command", required=True)

    function = commands.add_parser("function")
    function.add_argument("--codes", required=True)
    function.add_argument("--first-end", type=float, required=True)
    function.add_argument("--period", type=float, required=True)
    function.add_argument("--window", type=float, required=True)
    function.add_argument("--labels", required=True)
    function.add_argument("--gates", action="append", help="clock and the 19 pairs sw, swb; one file a label")
    function.add_argument("--gates-after", type=float, default=0.0)
    function.add_argument("files", nargs="+")

    level = commands.add_parser("level")
    level.add_argument("--labels", required=True)
    level.add_argument("--start", type=float, required=True)
    level.add_argument("--stop", type=float, required=True)
    level.add_argument("--scale", type=float, default=1.0)
    level.add_argument("files", nargs="+")

    compliance = commands.add_parser("compliance")
    compliance.add_argument("--high", type=float, nargs=2, required=True)
    compliance.add_argument("--low", type=float, nargs=2, required=True)
    compliance.add_argument("file")

    settling = commands.add_parser("settling")
    settling.add_argument("--single", type=float, required=True, help="step up from a settled code 0")
    settling.add_argument("--down", type=float, required=True)
    settling.add_argument("--repeat", type=float, required=True, help="step up 80 ns after a step down")
    settling.add_argument("--down-again", type=float, required=True)
    settling.add_argument("--after-down", type=float, required=True, help="step up 50 ns after a step down")
    settling.add_argument("--run-start", type=float, required=True, help="first step of the run at every clock")
    settling.add_argument("--after-run", type=float, required=True,
                          help="step up 50 ns after the step down that ends the run")
    settling.add_argument("--hold-end", type=float, required=True)
    settling.add_argument("--labels", required=True)
    settling.add_argument("files", nargs="+", help="one run a label")

    stability = commands.add_parser("stability")
    stability.add_argument("--apart", nargs=2, action="append", default=[], metavar=("PREFIX", "NAME"))
    stability.add_argument("--double", nargs=3, action="append", default=[],
                           metavar=("LABEL", "VOLTAGE_FILE", "CURRENT_FILE"))
    stability.add_argument("files", nargs="*")

    startup = commands.add_parser("startup")
    startup.add_argument("--supply-up", type=float, required=True)
    startup.add_argument("--final-file", required=True)
    startup.add_argument("--final", type=float, nargs=2, required=True)
    startup.add_argument("--labels", required=True)
    startup.add_argument("files", nargs="+")

    peak = commands.add_parser("peak")
    peak.add_argument("--name", required=True)
    peak.add_argument("--start", type=float, required=True)
    peak.add_argument("--stop", type=float, required=True)
    peak.add_argument("--lsb", type=float, required=True)
    peak.add_argument("file")

    sweep = commands.add_parser("sweep")
    sweep.add_argument("--bias", help="bias generator operating points of the same sweep")
    sweep.add_argument("file")

    range_parser = commands.add_parser("range")
    range_parser.add_argument("--change", type=float, required=True, help="time of the range change")
    range_parser.add_argument("--clock-end", type=float, required=True, help="last clock edge")
    range_parser.add_argument("--hold-end", type=float, required=True)
    range_parser.add_argument("--columns", type=int, default=1, help="signals in each file, iout first")
    range_parser.add_argument("--labels", required=True)
    range_parser.add_argument("files", nargs="+")

    mismatch = commands.add_parser("mismatch")
    mismatch.add_argument("--labels", required=True)
    mismatch.add_argument("--full-scale", required=True, help="nominal full scale of each label in A")
    mismatch.add_argument("--segments", default="mismatch_segments.txt")
    mismatch.add_argument("--window", type=float, default=100e-9, help="end of each hold that is averaged")
    mismatch.add_argument("--min-hold", type=float, default=300e-9)
    mismatch.add_argument("file", help="current, state and range flag")

    power_parser = commands.add_parser("power")
    power_parser.add_argument("--start", type=float, required=True)
    power_parser.add_argument("--stop", type=float, required=True)
    power_parser.add_argument("file")

    args = parser.parse_args(argv)
    handlers = {
        "function": command_function, "level": command_level, "compliance": command_compliance,
        "settling": command_settling, "stability": command_stability, "startup": command_startup,
        "peak": command_peak, "sweep": command_sweep, "power": command_power,
        "mismatch": command_mismatch, "range": command_range,
    }
    if hasattr(args, "labels") and hasattr(args, "files") and len(args.labels.split(",")) != len(args.files):
        parser.error("one label a file")
    try:
        handlers[args.command](args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
