"""Power-up order measurements"""

import re
from pathlib import Path

import numpy as np
import pytest

from aubris import measure, post

RAMP_NAMES = ["time", "source", "avdd", "sink", "supply", "good"]
LATE_NAMES = ["time", "source", "reference", "bias_on", "ready", "sink", "replica", "good",
              "trim4", "trim3", "trim2", "trim1", "trim0"]


def write(path, header, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def figures(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def step(time, at, low, high, rise=0.1e-6):
    return low + (high - low) * np.clip((time - at) / rise, 0, 1)


def pulse(time, at, height, width=0.5e-6):
    return height * np.exp(-(((time - at) / width) ** 2))


# Ramp bench

def ramp_table(path, peaks, good_at=8.8e-6):
    time = np.linspace(0, 12e-6, 2401)
    source = np.clip((time - 0.5e-6) * 0.33e6, 0, 3.3)
    good = np.where(time >= good_at, source, 0.0)
    sink = sum(pulse(time, at, height) for at, height in peaks)
    supply = np.where(time < 0.5e-6, -2e-6, 1e-4)
    return write(path / "ramp.txt", RAMP_NAMES, [time, source, source, sink, supply, good])


def test_ramp_reads_the_pulse_before_power_good(corner, capsys):
    print("reading a 14.4 mA pulse at 2 us")
    ramp_table(corner, [(2e-6, 14.4e-3), (11e-6, 6.4e-3)])
    post.ramp(corner)
    found = figures(capsys)
    assert found["iout_before_ua"] == pytest.approx(14400, rel=1e-3)
    assert found["release_us"] == pytest.approx(8.8, abs=0.01)
    assert found["release_v"] == pytest.approx(0.33 * 8.3, abs=0.01)
    assert found["supply_start_ua"] == pytest.approx(-2, rel=1e-6)


def test_ramp_leaves_out_current_after_power_good(corner, capsys):
    print("the code current after power_good must not count")
    ramp_table(corner, [(3e-6, 1e-6), (11e-6, 6.4e-3)])
    post.ramp(corner)
    assert figures(capsys)["iout_before_ua"] == pytest.approx(1, rel=1e-3)


def test_ramp_peak_in_either_order(corner, capsys):
    print("the larger of two pulses, first and then second")
    ramp_table(corner, [(2e-6, 3e-6), (6e-6, 1e-6)])
    post.ramp(corner)
    first = figures(capsys)["iout_before_ua"]
    ramp_table(corner, [(2e-6, 1e-6), (6e-6, 3e-6)])
    post.ramp(corner)
    second = figures(capsys)["iout_before_ua"]
    assert first == pytest.approx(3, rel=1e-3) and second == pytest.approx(3, rel=1e-3)


def test_ramp_counts_a_sourced_current(corner, capsys):
    print("a current out of the pin counts by its size")
    ramp_table(corner, [(2e-6, -4e-6)])
    post.ramp(corner)
    assert figures(capsys)["iout_before_ua"] == pytest.approx(4, rel=1e-3)


def test_ramp_fails_without_power_good(corner):
    print("power_good never rises")
    ramp_table(corner, [(2e-6, 1e-6)], good_at=20e-6)
    with pytest.raises(measure.MeasureError):
        post.ramp(corner)


def test_ramp_fails_on_a_missing_or_garbled_file(corner):
    print("missing, then garbled")
    with pytest.raises(measure.MeasureError):
        post.ramp(corner)
    ramp_table(corner, [(2e-6, 1e-6)])
    text = (corner / "ramp.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (corner / "ramp.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        post.ramp(corner)


def test_ramp_fails_without_a_ramp(corner):
    print("AVDD already up at the start")
    time = np.linspace(0, 12e-6, 241)
    up = np.full_like(time, 3.3)
    write(corner / "ramp.txt", RAMP_NAMES, [time, up, up, 0 * time, 0 * time, step(time, 5e-6, 0, 3.3)])
    with pytest.raises(measure.MeasureError):
        post.ramp(corner)


# Late reference bench

def late_table(path, late="vref_por", sink_ma=6.4, good_at=31e-6, glitch=0.0):
    time = np.linspace(0, 62e-6, 6201)
    source = np.clip((time - 0.5e-6) * 0.33e6, 0, 3.3)
    arrival = 30.5e-6
    reference = step(time, arrival, 0, 1.2, 1e-6) if late == "vref_por" else np.full_like(time, 1.2)
    bias_on = step(time, arrival, 0, 1, 1e-6) if late == "ibias" else np.ones_like(time)
    good = step(time, good_at, 0, 3.3)
    ready = step(time, 50e-6, 0, 1.8)
    sink = step(time, 51e-6, 0, sink_ma * 1e-3, 1e-6) + pulse(time, 20e-6, glitch)
    replica = np.full_like(time, 50e-6)
    trim = [np.full_like(time, 1.8 * bit) for bit in (1, 0, 0, 1, 1)]
    return write(path / "late_ref.txt", LATE_NAMES,
                 [time, source, reference, bias_on, ready, sink, replica, good, *trim])


@pytest.mark.parametrize("late", ["vref_por", "ibias"])
def test_late_ref_known_answer_in_both_signs(corner, capsys, late):
    print(f"{late} late, 1 % high and then 1 % low")
    late_table(corner, late, sink_ma=6.464)
    post.late_ref(corner)
    high = figures(capsys)
    late_table(corner, late, sink_ma=6.336)
    post.late_ref(corner)
    low = figures(capsys)
    assert high["i128_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert low["i128_error_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert high["trim_code"] == 19
    assert high["release_after_arrival_us"] == pytest.approx(0.45, abs=0.01)


def test_late_ref_reads_current_before_power_good(corner, capsys):
    print("a 30 uA glitch while the reference is away")
    late_table(corner, glitch=30e-6)
    post.late_ref(corner)
    assert figures(capsys)["iout_before_ua"] == pytest.approx(30, rel=1e-3)


def test_late_ref_fails_when_power_good_comes_first(corner):
    print("power_good before vref_por")
    late_table(corner, good_at=5e-6)
    with pytest.raises(measure.MeasureError):
        post.late_ref(corner)


def test_late_ref_needs_exactly_one_late_input(corner):
    print("no input late")
    late_table(corner, late="none")
    with pytest.raises(measure.MeasureError):
        post.late_ref(corner)


def test_late_ref_fails_on_a_missing_column(corner):
    print("no replica column")
    late_table(corner)
    text = (corner / "late_ref.txt").read_text().replace("replica", "replika", 1)
    (corner / "late_ref.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        post.late_ref(corner)


# Bench with AVDD absent

UNPOWERED_NAMES = ["v-sweep", "pin_voltage", "sink", "drain", "junction"]


def unpowered_table(path, peaks=(), low=0.7, high=5.0, points=44):
    sweep = np.linspace(low, high, points)
    sink = 1e-9 * sweep / 5.0
    for at, height in peaks:
        sink = sink + height * np.exp(-(((sweep - at) / 0.15) ** 2))
    pin_voltage = sweep - 1.0 * sink
    drain = 0.05 + 0.05 * (sweep - 0.7)
    junction = 0.1e-9 * sweep
    return write(path / "unpowered.txt", UNPOWERED_NAMES, [sweep, pin_voltage, sink, drain, junction])


def test_unpowered_known_answer(corner, capsys):
    print("a 2.5 uA bump at 3 V over 1 nA of leakage")
    unpowered_table(corner, [(3.0, 2.5e-6)])
    post.unpowered(corner)
    found = figures(capsys)
    assert found["iout_ua"] == pytest.approx(2.5, rel=2e-3)
    assert found["iout_5v_na"] == pytest.approx(1.0, rel=1e-3)
    assert found["drain_5v_v"] == pytest.approx(0.265, rel=1e-3)
    assert found["drain_peak_v"] == pytest.approx(0.265, rel=1e-3)
    assert found["junction_5v_na"] == pytest.approx(0.5, rel=1e-3)


def test_unpowered_worst_in_either_order_and_sign(corner, capsys):
    print("3 uA out of the pin and 2 uA into it, then the other way round")
    unpowered_table(corner, [(2.0, 2e-6), (4.0, -3e-6)])
    post.unpowered(corner)
    first = figures(capsys)["iout_ua"]
    unpowered_table(corner, [(2.0, -3e-6), (4.0, 2e-6)])
    post.unpowered(corner)
    second = figures(capsys)["iout_ua"]
    assert first == pytest.approx(3, rel=2e-3) and second == pytest.approx(3, rel=2e-3)


def test_unpowered_leaves_out_points_below_the_range(corner, capsys):
    print("a 40 uA bump at 0.2 V, under the pin's range")
    unpowered_table(corner, [(0.2, 40e-6)], low=0.0, points=51)
    post.unpowered(corner)
    assert figures(capsys)["iout_ua"] < 0.01


def test_unpowered_fails_on_a_short_sweep(corner):
    print("a sweep that stops at 4 V")
    unpowered_table(corner, high=4.0)
    with pytest.raises(measure.MeasureError):
        post.unpowered(corner)


def test_unpowered_fails_on_a_missing_or_garbled_file(corner):
    print("missing, garbled, then without the junction's column")
    with pytest.raises(measure.MeasureError):
        post.unpowered(corner)
    unpowered_table(corner)
    text = (corner / "unpowered.txt").read_text()
    lines = text.splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    (corner / "unpowered.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        post.unpowered(corner)
    (corner / "unpowered.txt").write_text(text.replace("junction", "junktion", 1))
    with pytest.raises(measure.MeasureError):
        post.unpowered(corner)


def test_worst_in_sweep_reads_an_unsorted_sweep():
    print("a downward sweep, its worst and its value at 5 V")
    voltage = np.array([5.0, 4.0, 3.0, 2.0, 1.0, 0.7])
    current = np.array([1e-9, -4e-9, 2e-9, 3e-9, 0.0, 0.0])
    assert measure.worst_in_sweep(voltage, current, 0.7, 5.0) == (-4e-9, 4.0)
    assert measure.worst_in_sweep(voltage[::-1], current[::-1], 0.7, 5.0) == (-4e-9, 4.0)
    assert measure.at_voltage(voltage, current, 4.5) == pytest.approx(-1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.worst_in_sweep(voltage, current[:-1], 0.7, 5.0)


def test_unpowered_deck_sweeps_the_pin_over_the_post_range():
    print("the deck's DC sweep against the post's window")
    deck = (Path(__file__).resolve().parent.parent / "benches" / "unpowered.sp").read_text()
    found = re.search(r"(?m)^dc viout (\S+) (\S+) (\S+)$", deck)
    assert found, "no DC sweep of viout in benches/unpowered.sp"
    assert float(found[1]) <= post.PIN_RAMP_LOW and float(found[2]) >= post.PIN_RAMP_HIGH
