"""Known answers for the fault benches' measurements."""

import numpy as np
import pytest

from aubris import measure, post

LSB = 50e-6
CODE = 255 * LSB
STEP = 10e-9


def write(path, header, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def ramp(time, points):
    """A piecewise-linear waveform through (time in us, value) points."""
    return np.interp(time, [1e-6 * when for when, _ in points], [value for _, value in points])


def high(time, edges, dvdd=1.8):
    """A logic level, high between each pair of times in us."""
    level = np.zeros_like(time)
    for rise, fall in edges:
        level[(time >= 1e-6 * rise) & (time < 1e-6 * fall)] = dvdd
    return level


# Upward crossings

def test_rises_counts_each_upward_crossing_in_its_window():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.sin(2 * np.pi * 1e6 * time)
    assert measure.rises(time, signal, 0.5, 0, 10e-6) == 10
    assert measure.rises(time, signal, 0.5, 2.5e-6, 5.5e-6) == 3
    assert measure.rises(time, -signal, 0.5, 0, 10e-6) == 10
    assert measure.rises(time, signal, 2.0, 0, 10e-6) == 0


def test_rises_refuses_a_window_outside_the_run_or_a_short_signal():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.rises(time, np.zeros(101), 0.5, 5e-6, 12e-6)
    with pytest.raises(measure.MeasureError):
        measure.rises(time, np.zeros(100), 0.5, 0, 5e-6)


# The headroom bench

def headroom_run(tmp_path, restarts=3, fault_at=125.0, off=0.1e-6, overshoot=0.3, dropout_fault=False):
    time = np.arange(0, 165e-6 + STEP / 2, STEP)
    supply = ramp(time, [(0, 3.3), (32, 3.3), (32.1, 0), (37.1, 0), (38.1, 3.3), (80, 3.3), (90, 1.9),
                         (140, 1.9), (141, 3.3), (165, 3.3)])
    pin_voltage = ramp(time, [(0, 1.6), (80, 1.6), (86, 0.7), (90, 0.3), (140, 0.3), (141, 3.2), (165, 3.2)])
    sink = ramp(time, [(0, CODE), (32, CODE), (32.2, 0), (45, 0), (46, CODE + 0.5 * LSB), (47, CODE),
                       (86.5, CODE), (86.6, off), (165, off)])
    sink[(time > 140.2e-6) & (time < 140.8e-6)] = 2.5e-6
    trips = [86.5]
    for k in range(restarts):
        start = 97 + 11 * k
        sink += ramp(time, [(0, 0), (start, 0), (start + 0.5, 0.6 * CODE), (start + 1, 0), (165, 0)])
        trips.append(start + 0.5)
    sink[time >= 1e-6 * 157] = ramp(time, [(0, 0), (157, 0), (158, CODE + overshoot * LSB), (159, CODE),
                                           (165, CODE)])[time >= 1e-6 * 157]
    fault_edges = [(fault_at, 156.5)] + ([(34, 40)] if dropout_fault else [])
    columns = [time, high(time, [(28, 165)]), high(time, fault_edges), sink, pin_voltage, supply,
               high(time, [(145, 155)]), high(time, [(when, when + 1) for when in trips]),
               np.zeros_like(time), np.zeros_like(time)]
    write(tmp_path / "headroom.txt", ["time", "ready", "fault", "sink", "pin_voltage", "supply", "disable",
                                      "trip", "arm", "gate"], columns)


def test_headroom_known_answer(corner, capsys):
    headroom_run(corner)
    assert post.main(["headroom"]) == 0
    printed = figures(capsys)
    assert printed["i_code_ma"] == pytest.approx(1e3 * CODE, rel=1e-6)
    assert printed["dropout_kept"] == 1
    assert printed["dropout_peak_lsb"] == pytest.approx(0.5, abs=0.01)
    assert printed["dropout_return_us"] == pytest.approx(45 + 0.99 * 255 / 255.5 - (37.1 + 3.2 / 3.3), abs=0.02)
    assert printed["fault_us"] == pytest.approx(125 - 86, abs=0.02)
    assert printed["restarts"] == 3
    assert printed["trips"] == 4
    assert printed["off_ua"] == pytest.approx(0.1, rel=1e-3)
    assert printed["edge_ua"] == pytest.approx(2.5, rel=1e-3)
    assert printed["reset_cleared"] == 1
    assert printed["reset_overshoot_lsb"] == pytest.approx(0.3, abs=0.01)
    assert printed["reset_return_us"] == pytest.approx(157 + 0.99 * 255 / 255.3 - 155, abs=0.02)


def test_headroom_counts_fewer_restarts_and_a_larger_leak(corner, capsys):
    headroom_run(corner, restarts=1, fault_at=103, off=2e-6)
    assert post.main(["headroom"]) == 0
    printed = figures(capsys)
    assert printed["restarts"] == 1
    assert printed["fault_us"] == pytest.approx(103 - 86, abs=0.02)
    assert printed["off_ua"] == pytest.approx(2, rel=1e-3)


def test_headroom_marks_a_fault_after_the_dropout(corner, capsys):
    headroom_run(corner, dropout_fault=True)
    assert post.main(["headroom"]) == 0
    assert figures(capsys)["dropout_kept"] == 0


def test_headroom_fails_without_a_fault_or_a_column(corner, capsys):
    headroom_run(corner, fault_at=150)
    assert post.main(["headroom"]) == 1
    (corner / "headroom.txt").write_text("time ready fault\n0 0 0\n1e-6 0 0\n")
    assert post.main(["headroom"]) == 1


# The open-laser bench

def open_run(tmp_path, first_leak=0.1e-6, second_leak=0.1e-6, fault_edges=((72, 101.5), (133, 160))):
    time = np.arange(0, 160e-6 + STEP / 2, STEP)
    sink = np.zeros_like(time)
    sink[(time > 80e-6) & (time < 85e-6)] = first_leak
    sink[(time > 136e-6) & (time < 140e-6)] = 0.5 * second_leak
    sink[(time > 146e-6) & (time < 150e-6)] = second_leak
    sink[(time > 145.1e-6) & (time < 145.2e-6)] = 30e-3
    columns = [time, high(time, [(28, 160)]), high(time, list(fault_edges)), sink, np.full_like(time, 0.01),
               high(time, [(40, 160)]), high(time, [(32, 34), (90, 100)]), high(time, [(145, 160)], 1.0),
               np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)]
    write(tmp_path / "open.txt", ["time", "ready", "fault", "sink", "pin_voltage", "code", "disable", "closed",
                                  "trip", "arm", "gate"], columns)


def test_open_laser_known_answer(corner, capsys):
    open_run(corner)
    assert post.main(["open_laser"]) == 0
    printed = figures(capsys)
    assert printed["quiet"] == 1
    assert printed["fault_us"] == pytest.approx(32, abs=0.02)
    assert printed["cleared_us"] == pytest.approx(1.5, abs=0.02)
    assert printed["again_us"] == pytest.approx(33, abs=0.02)
    assert printed["off_ua"] == pytest.approx(0.1, rel=1e-3)
    assert printed["edge_ma"] == pytest.approx(30, rel=1e-3)


@pytest.mark.parametrize("first, second", [(3e-6, 0.2e-6), (0.2e-6, 3e-6)])
def test_open_laser_takes_the_larger_leak_in_either_window(corner, capsys, first, second):
    open_run(corner, first_leak=first, second_leak=second)
    assert post.main(["open_laser"]) == 0
    assert figures(capsys)["off_ua"] == pytest.approx(3, rel=1e-3)


def test_open_laser_marks_a_fault_at_code_0(corner, capsys):
    open_run(corner, fault_edges=((20, 25), (72, 101.5), (133, 160)))
    assert post.main(["open_laser"]) == 0
    assert figures(capsys)["quiet"] == 0


def test_open_laser_fails_when_the_fault_falls_early_or_never_rises(corner):
    open_run(corner, fault_edges=((72, 95), (133, 160)))
    assert post.main(["open_laser"]) == 1
    open_run(corner, fault_edges=())
    assert post.main(["open_laser"]) == 1
