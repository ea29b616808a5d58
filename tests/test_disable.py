"""Known answers for the dropout and disable measurements."""

import numpy as np
import pytest

from aubris import measure, post

LSB = 50e-6


def write(path, header, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


# Pulses and turn-off

def test_pulses_finds_each_rise_and_fall():
    time = np.linspace(0, 10, 1001)
    level = (((time > 2) & (time < 4)) | ((time > 6) & (time < 7))).astype(float)
    found = measure.pulses(time, level, 0.5)
    assert [round(edge) for pulse in found for edge in pulse] == [2, 4, 6, 7]
    assert measure.pulses(time, np.zeros_like(time), 0.5) == []


def test_turn_off_time_and_level():
    time = np.linspace(0, 10e-6, 1001)
    sink = np.where(time < 2.5e-6, 1e-3, 2e-6)
    sink = np.where((time > 4e-6) & (time < 4.2e-6), 4e-6, sink)
    off, level = measure.turn_off(time, sink, 2e-6, 5e-6, 5e-6)
    assert off == pytest.approx(2.5e-6, abs=2e-8)
    assert level == pytest.approx(4e-6)


def test_turn_off_level_waits_a_microsecond():
    time = np.linspace(0, 10e-6, 1001)
    sink = np.where(time < 3.5e-6, 1e-3, 2e-6)
    assert measure.turn_off(time, sink, 2e-6, 5e-6, 5e-6)[1] == pytest.approx(1e-3)
    assert measure.turn_off(time, sink, 2e-6, 5e-6, 5e-6, wait=2e-6)[1] == pytest.approx(2e-6)
    with pytest.raises(measure.MeasureError):
        measure.turn_off(time, sink, 2e-6, 5e-6, 5e-6, wait=4e-6)


def test_turn_off_of_a_current_still_on_is_the_whole_window():
    time = np.linspace(0, 10e-6, 1001)
    off, level = measure.turn_off(time, np.full_like(time, 1e-3), 2e-6, 5e-6, 5e-6)
    assert off == pytest.approx(5e-6) and level == pytest.approx(1e-3)
    with pytest.raises(measure.MeasureError):
        measure.turn_off(time, np.full_like(time, 1e-3), 20e-6, 30e-6, 5e-6)


def test_recovery_that_never_settles_is_the_whole_window():
    time = np.linspace(0, 20e-6, 2001)
    peak, settle, done = measure.recovery(time, np.full_like(time, 1e-3), 6.4e-3, 7e-6, 8e-6, 19e-6)
    assert not done and settle == pytest.approx(11e-6)
    assert peak == pytest.approx(1e-3 - 6.4e-3)


# Recovery

def test_recovery_peak_and_settling():
    time = np.linspace(0, 20e-6, 2001)
    sink = np.where(time < 8e-6, 0.0, 6.4e-3)
    sink = np.where((time >= 9e-6) & (time < 9.5e-6), 6.5e-3, sink)
    peak, settle, done = measure.recovery(time, sink, 6.4e-3, 7e-6, 8e-6, 19e-6)
    assert peak == pytest.approx(0.1e-3)
    assert settle == pytest.approx(1.5e-6, abs=2e-8) and done


def test_recovery_ignores_a_peak_after_its_window():
    time = np.linspace(0, 20e-6, 2001)
    sink = np.where((time > 15e-6) & (time < 15.5e-6), 8e-3, 6.4e-3)
    peak, _, _ = measure.recovery(time, sink, 6.4e-3, 7e-6, 8e-6, 12e-6)
    assert peak == pytest.approx(0.0, abs=1e-12)


def test_recovery_sign_of_an_undershoot():
    time = np.linspace(0, 20e-6, 2001)
    peak, settle, _ = measure.recovery(time, np.full_like(time, 6.39e-3), 6.4e-3, 11e-6, 12e-6, 19e-6)
    assert peak == pytest.approx(-0.01e-3)
    assert settle == pytest.approx(0.0, abs=2e-8)


def test_recovery_refuses_bad_inputs():
    time = np.linspace(0, 20e-6, 2001)
    sink = np.full_like(time, 6.4e-3)
    with pytest.raises(measure.MeasureError):
        measure.recovery(time, sink, 0.0, 7e-6, 8e-6, 19e-6)
    with pytest.raises(measure.MeasureError):
        measure.recovery(time, sink[:-1], 6.4e-3, 7e-6, 8e-6, 19e-6)
    with pytest.raises(measure.MeasureError):
        measure.recovery(time, sink, 6.4e-3, 7e-6, 8e-6, 30e-6)


# Post steps on made-up runs

def dropout_run(folder, peak):
    time = np.linspace(0, 20e-6, 4001)
    pin = np.interp(time, [0, 2e-6, 2.1e-6, 7.1e-6, 8.1e-6, 20e-6], [1.5, 1.5, 0.2, 0.2, 1.5, 1.5])
    sink = np.where((time < 2.05e-6) | (time > 8.5e-6), 6.4e-3, 0.0)
    sink = np.where((time > 8.5e-6) & (time < 8.7e-6), 6.4e-3 + peak, sink)
    low = np.where((time > 2.05e-6) & (time < 7.3e-6), 3.3, 0.0)
    gate = np.where(low > 0, 0.04, 1.17)
    write(folder / "dropout.txt", ["time", "pin_voltage", "sink", "gate", "low", "cc"], [time, pin, sink, gate, low, gate])


def test_post_dropout_peak(corner, capsys):
    dropout_run(corner, 2 * LSB)
    assert post.main(["dropout"]) == 0
    printed = figures(capsys)
    assert printed["peak_over_lsb"] == pytest.approx(2.0, rel=1e-6)
    assert printed["i_code_ma"] == pytest.approx(6.4)
    assert printed["monitor_low"] == 1
    assert printed["recover_us"] == pytest.approx(0.6, abs=0.01)


def test_post_dropout_fails_on_a_missing_column(corner):
    (corner / "dropout.txt").write_text("time sink\n0 1\n1 1\n")
    assert post.main(["dropout"]) == 1


def disable_run(folder, first_off, second_off, first_peak, second_peak, trim_change=False):
    time = np.linspace(0, 86e-6, 86001)
    request = np.where(((time > 34e-6) & (time < 37.5e-6)) | ((time > 49e-6) & (time < 50.5e-6)), 1.8, 0.0)
    recal = np.where((time > 62.1e-6) & (time < 63.6e-6), 1.8, 0.0)
    clock = np.where((time > 48e-6) & (time < 61e-6), 0.0, 1.8 * (np.floor(time / 0.25e-6) % 2))
    ready = np.where((time > 28e-6) & ((time < 63.5e-6) | (time > 81.5e-6)), 1.8, 0.0)
    sink = np.where(ready > 0, 12.75e-3, 0.0)
    for start, off, end, peak in [(34e-6, first_off, 37.5e-6, first_peak), (49e-6, second_off, 50.5e-6, second_peak)]:
        sink = np.where((time > start + off) & (time < end + 1e-6), 0.0, sink)
        sink = np.where((time >= end + 1e-6) & (time < end + 1.2e-6), 12.75e-3 + peak, sink)
    cal = np.where(((time > 10e-6) & (time < 28e-6)) | ((time > 64e-6) & (time < 81.5e-6)), 1.8, 0.0)
    trims = [np.full_like(time, 1.8 * bit) for bit in (1, 0, 1, 1, 0)]
    if trim_change:
        trims[4] = np.where(time > 50e-6, 1.8, 0.0)
    write(folder / "disable.txt", ["time", "ready", "sink", "disable", "recal", "clock", "cal", "gate", "trim4", "trim3", "trim2", "trim1", "trim0"],
          [time, ready, sink, request, recal, clock, cal, np.full_like(time, 1.3), *trims])


@pytest.mark.parametrize("first, second", [(0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)])
def test_post_disable_takes_the_worse_pulse(corner, capsys, first, second):
    disable_run(corner, first, second, LSB * first / 0.1e-6, LSB * second / 0.1e-6)
    assert post.main(["disable"]) == 0
    printed = figures(capsys)
    assert printed["off_us"] == pytest.approx(0.5, abs=0.002)
    assert printed["overshoot_lsb"] == pytest.approx(5.0, rel=1e-3)
    assert printed["on_us"] == pytest.approx(1.2, abs=0.002)
    assert printed["kept"] == 1
    assert printed["trim_code"] == 22
    assert printed["recal_iout_ua"] == pytest.approx(0.0, abs=1e-9)


def test_post_disable_sees_a_lost_trim_code(corner, capsys):
    disable_run(corner, 0.2e-6, 0.2e-6, 0.0, 0.0, trim_change=True)
    assert post.main(["disable"]) == 0
    assert figures(capsys)["kept"] == 0


def test_post_disable_fails_on_a_garbled_file(corner):
    (corner / "disable.txt").write_text("time ready sink\n0 x 1\n")
    assert post.main(["disable"]) == 1


def test_post_disable_reports_a_current_that_stays_on(corner, capsys):
    disable_run(corner, 0.2e-6, 0.2e-6, 0.0, 0.0)
    folder = corner / "disable.txt"
    text = folder.read_text().splitlines()
    header = text[0].split()
    rows = np.array([[float(v) for v in line.split()] for line in text[1:]])
    time, request = rows[:, header.index("time")], rows[:, header.index("disable")]
    rows[:, header.index("sink")] = np.where((time > 28e-6) & (time < 63.5e-6), np.where(request > 0.9, 12.75e-3, 1e-9), rows[:, header.index("sink")])
    write(folder, header, [rows[:, k] for k in range(len(header))])
    assert post.main(["disable"]) == 0
    printed = figures(capsys)
    assert printed["off_us"] == pytest.approx(3.5, abs=0.01)
    assert printed["off_peak_ua"] == pytest.approx(12750, rel=1e-6)
