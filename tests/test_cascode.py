"""Known answers for the output cascode's loop, start-up and drain figures."""

import math

import numpy as np
import pytest

from aubris import measure, post


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def figures(capsys):
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in printed}


LSB = 50e-6
UNIT = 50.1e-6


# Sweep motion

def test_motion_and_value_of_a_known_sweep():
    voltage = np.linspace(0.66, 5.04, 220)
    drains = 0.48 + 0.002 * (voltage - 0.7) - 0.005 * (voltage < 0.72)
    assert measure.motion(voltage, drains, 0.7, 5.0) == pytest.approx(0.002 * 4.3 + 0.005, rel=1e-3)
    assert measure.at_voltage(voltage, drains, 0.7, tolerance=1e-6) == pytest.approx(0.475, abs=1e-6)
    # Points outside the span do not count
    assert measure.motion(voltage, drains + 0.1 * (voltage > 5.01), 0.7, 5.0) == pytest.approx(0.0136, rel=1e-3)


def test_motion_reads_either_sweep_direction_and_interpolates_the_ends():
    voltage = np.linspace(0.6, 5.1, 10)
    signal = 2 * voltage
    assert measure.motion(voltage, signal, 0.7, 5.0) == pytest.approx(8.6, rel=1e-9)
    assert measure.motion(voltage[::-1], signal[::-1], 0.7, 5.0) == pytest.approx(8.6, rel=1e-9)
    assert measure.at_voltage(voltage[::-1], signal[::-1], 2.5, tolerance=1e-6) == pytest.approx(5.0, rel=1e-9)


def test_motion_refuses_a_short_or_garbled_sweep():
    voltage = np.linspace(1.0, 5.04, 50)
    with pytest.raises(measure.MeasureError):
        measure.motion(voltage, voltage, 0.7, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.at_voltage(voltage, voltage, 0.7, tolerance=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.motion(np.linspace(0.6, 5.1, 10), np.ones(9), 0.7, 5.0)


def comp_record(folder, drains, gate, columns=("pin", "current", "drains", "gate")):
    pin = np.linspace(0.647, 5.027, 220)
    current = np.full_like(pin, 12.75e-3)
    values = {"pin": pin, "current": current, "drains": drains(pin), "gate": gate(pin)}
    write(folder / "comp.txt", list(columns), np.column_stack([values[name] for name in ("pin", "current", "drains", "gate")]))


@pytest.mark.parametrize("slope", [1e-3, -1e-3])
def test_post_comp_known_answer_in_either_direction(tmp_path, monkeypatch, capsys, slope):
    # The drains rise or fall by 4.3 mV over the range, with a 20 mV step below it that must not count
    comp_record(tmp_path, lambda pin: 0.48 + slope * (pin - 0.7) + 0.02 * (pin < 0.67),
                lambda pin: 1.18 + 0.3e-3 * np.sin(pin))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["comp"]) == 0
    found = figures(capsys)
    assert found["drain_motion_mv"] == pytest.approx(4.3, rel=1e-3)
    assert found["drain_0v7_v"] == pytest.approx(0.48, abs=1e-6)
    expected = 0.3 * (max(np.sin(np.linspace(0.7, 5.0, 2001))) - min(np.sin(np.linspace(0.7, 5.0, 2001))))
    assert found["gate_motion_mv"] == pytest.approx(expected, rel=1e-2)
    assert found["dev_pct"] == pytest.approx(0, abs=1e-9)


def test_post_comp_fails_without_the_drains(tmp_path, monkeypatch):
    comp_record(tmp_path, lambda pin: 0.48 + 0 * pin, lambda pin: 1.18 + 0 * pin, columns=("pin", "current", "drain", "gate"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["comp"]) == 1


# Cascode loop

FREQUENCY = np.logspace(3, 9, 121)


def two_pole_loop(gain, first, second):
    """A loop gain with its poles in Hz."""
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def expected_margin(gain, first, second):
    """Margin and crossing of a two-pole loop, solved on a fine grid."""
    frequency = np.logspace(3, 9, 200001)
    magnitude = gain / np.sqrt((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


def casc_record(folder, seconds, side=1e-3, log="Doing analysis\n", skip=None, gains=(1e4, 1e4, 1e4)):
    """Both runs of benches/casc_loop.sp for loops with the given second poles at codes 1, 128 and 255.

    The side path adds side / (1 + jf / 2 MHz) volts on the drains per volt of vref_por. The vref_por run
    drives vref_por 2.5 times the reference at low frequency and more above the reference's 1.8 MHz pole.
    """
    s = 1j * FREQUENCY
    path = side / (1 + s / 2e6)
    for code, second, gain in zip(post.CASC_CODES, seconds, gains):
        closed = two_pole_loop(gain, 1e3, second)
        closed = closed / (1 + closed)
        for name, source in (("casc_loop", 2.5 * (1 + s / 1.8e6)), ("casc_probe", 0.002 + 0 * s)):
            if (name, code) == skip:
                continue
            response = closed + path * source
            write(folder / f"{name}{code}.txt", ["frequency", "closed", "closed", "source", "source"],
                  np.column_stack([FREQUENCY, response.real, response.imag, source.real, source.imag]))
    (folder / "run.log").write_text(log)


def test_separate_paths_recovers_the_loop_in_either_order():
    s = 1j * FREQUENCY
    closed = two_pole_loop(1e4, 1e3, 30e6)
    closed = closed / (1 + closed)
    side = 3e-3 / (1 + s / 1e7)
    driven, probed = 2.5 * (1 + s / 1e7), 0.002 + 0 * s
    for first, second in ((driven, probed), (probed, driven)):
        found, path = measure.separate_paths(closed + side * first, first, closed + side * second, second)
        assert np.allclose(found, closed, rtol=1e-9, atol=1e-12)
        assert np.allclose(path, side, rtol=1e-9, atol=1e-15)


def test_separate_paths_refuses_runs_that_drive_alike():
    closed = np.full(5, 0.9 + 0j)
    with pytest.raises(measure.MeasureError):
        measure.separate_paths(closed, np.full(5, 2.5), closed, np.full(5, 2.4))
    with pytest.raises(measure.MeasureError):
        measure.separate_paths(closed, np.full(5, 2.5), closed[:4], np.full(4, 0.002))


@pytest.mark.parametrize("seconds", [(3e6, 20e6, 60e6), (60e6, 20e6, 3e6)])
def test_post_casc_loop_known_answer_in_either_order(tmp_path, monkeypatch, capsys, seconds):
    casc_record(tmp_path, seconds, side=1e-2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["casc_loop"]) == 0
    found = figures(capsys)
    for code, pole in zip(post.CASC_CODES, seconds):
        margin, crossing = expected_margin(1e4, 1e3, pole)
        assert found[f"pm{code}_deg"] == pytest.approx(margin, abs=0.3)
        assert found[f"ugf{code}_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    worst, _ = expected_margin(1e4, 1e3, 3e6)
    assert found["pm_deg"] == pytest.approx(worst, abs=0.3)
    assert abs(found["probe_error_deg"]) < 0.01
    # The vref_por run alone is off by the side path
    assert abs(found["vref_por_error_deg"]) > 0.1


def test_post_casc_loop_side_path_sign():
    # A side path of either sign shifts the vref_por reading the other way, and the figure keeps the sign
    errors = []
    for side in (3e-3, -3e-3):
        s = 1j * FREQUENCY
        closed = two_pole_loop(1e4, 1e3, 20e6)
        closed = closed / (1 + closed)
        driven = closed + side / (1 + s / 2e6) * 2.5 * (1 + s / 1.8e6)
        errors.append(measure.phase_margin(FREQUENCY, measure.loop_gain(driven))[0]
                      - measure.phase_margin(FREQUENCY, measure.loop_gain(closed))[0])
    assert errors[0] * errors[1] < 0


def test_post_casc_loop_fails_on_a_fallback_or_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    poles = [20e6] * 3
    casc_record(tmp_path, poles, log="Note: Transient op started\nNote: Transient op finished successfully\n")
    assert post.main(["casc_loop"]) == 1
    casc_record(tmp_path, poles)
    (tmp_path / "run.log").unlink()
    assert post.main(["casc_loop"]) == 1
    for path in tmp_path.iterdir():
        path.unlink()
    casc_record(tmp_path, poles, skip=("casc_probe", 255))
    assert post.main(["casc_loop"]) == 1


# Start-up

def settle_wave(time, begin, level, peak, tau=0.3e-6):
    """A current that rises at begin to level with an overshoot of peak that decays."""
    after = np.clip(time - begin, 0, None)
    wave = level * (1 - np.exp(-after / 10e-9)) + peak * (after / tau) * np.exp(1 - after / tau)
    return np.where(time >= begin, wave, 0.0)


def start_record(folder, peak=0.4 * LSB, error_pct=0.2, ready_at=27.7e-6, before=0.0, end=36e-6, drift=0.0):
    time = np.linspace(0, end, 14401)
    source = np.clip((time - 0.5e-6) * 0.33e6, 0, 3.3)
    ready = np.where(time > ready_at, 1.8, 0.0)
    full = 255 * UNIT * (1 + error_pct / 100)
    sink = settle_wave(time, ready_at, full, peak)
    sink[np.abs(time - 12e-6) < 0.05e-6] = before
    # A current still moving, by drift of full scale a microsecond from 30 us
    sink *= 1 + drift * np.clip(time - 30e-6, 0, None) / 1e-6
    pin = 0.7 + 255 * LSB - sink
    write(folder / "casc_start.txt", ["time", "source", "ready", "pin_voltage", "sink", "replica"],
          np.column_stack([time, source, ready, pin, sink, np.full_like(time, UNIT)]))


@pytest.mark.parametrize("error_pct", [0.2, -0.5])
def test_post_casc_start_known_answer(corner, capsys, error_pct):
    start_record(corner, peak=0.4 * LSB, error_pct=error_pct, before=2e-6)
    assert post.main(["casc_start"]) == 0
    found = figures(capsys)
    assert found["fs_error_pct"] == pytest.approx(error_pct, abs=1e-3)
    assert found["peak_lsb"] == pytest.approx(0.4, abs=0.01)
    assert found["ready_us"] == pytest.approx(1e6 * (27.7e-6 - (0.5e-6 + 2.97 / 0.33e6)), abs=0.02)
    assert found["iout_before_ua"] == pytest.approx(2.0, rel=1e-6)
    # The 20 uA overshoot is inside 1 % of 12.8 mA, so the rise alone sets the settling, 10 ns x ln 100
    assert found["settle_us"] == pytest.approx(0.046, abs=0.006)


def test_post_casc_start_overshoot_sets_the_settling(corner, capsys):
    # 3 LSB decays below 1 % (128 uA) once x exp(1 - x) < 0.853, x = 1.67 in units of 0.3 us
    start_record(corner, peak=3 * LSB)
    assert post.main(["casc_start"]) == 0
    found = figures(capsys)
    assert found["peak_lsb"] == pytest.approx(3.0, abs=0.01)
    assert found["settle_us"] == pytest.approx(0.3 * 1.67, abs=0.01)


def test_post_casc_start_fails_without_ready_or_when_unsettled(corner):
    start_record(corner, ready_at=40e-6)
    assert post.main(["casc_start"]) == 1
    start_record(corner, drift=0.05)
    assert post.main(["casc_start"]) == 1


def step_record(folder, peaks=(0.3, 0.8), errors=(1.0, -0.2), end=36e-6, reach=255):
    time = np.linspace(0, end, 14401)
    code = np.interp(time, [0, 4e-6, 4.005e-6, 14e-6, 14.005e-6, 26e-6, 26.005e-6, end], [0, 0, 1, 1, 0, 0, reach, reach])
    sink = np.zeros_like(time)
    for (rise, fall), level, peak, error in zip(((4e-6, 14e-6), (26e-6, end + 1)), (1, 255), peaks, errors):
        wave = settle_wave(time, rise, level * UNIT * (1 + error / 100), peak * LSB)
        sink += np.where(time < fall, wave, 0.0)
    write(folder / "casc_step.txt", ["time", "code", "sink", "replica"],
          np.column_stack([time, code, sink, np.full_like(time, UNIT)]))


@pytest.mark.parametrize("peaks", [(0.3, 0.8), (0.8, 0.3)])
def test_post_casc_step_known_answer_in_either_order(corner, capsys, peaks):
    step_record(corner, peaks=peaks)
    assert post.main(["casc_step"]) == 0
    found = figures(capsys)
    assert found["peak1_lsb"] == pytest.approx(peaks[0], abs=0.01)
    assert found["peak255_lsb"] == pytest.approx(peaks[1], abs=0.01)
    assert found["peak_lsb"] == pytest.approx(0.8, abs=0.01)
    assert found["i1_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert found["i255_error_pct"] == pytest.approx(-0.2, abs=1e-3)
    # At code 1 the overshoot must decay to 0.5 uA, at code 255 the rise alone sets the settling
    assert found["settle255_us"] == pytest.approx(0.046, abs=0.006)
    assert 1.0 < found["settle1_us"] < 2.5


def test_post_casc_step_fails_on_a_wrong_schedule_or_column(corner):
    step_record(corner, reach=128)
    assert post.main(["casc_step"]) == 1
    step_record(corner)
    text = (corner / "casc_step.txt").read_text()
    (corner / "casc_step.txt").write_text(text.replace("replica", "unit", 1))
    assert post.main(["casc_step"]) == 1


def test_post_casc_loop_passes_a_code_whose_gain_stays_below_1(tmp_path, monkeypatch, capsys):
    print("a loop gain of 0.7 at code 1, margins at codes 128 and 255")
    casc_record(tmp_path, (3e6, 20e6, 60e6), gains=(0.7, 1e4, 1e4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["casc_loop"]) == 0
    found = figures(capsys)
    assert found["gain1_low"] == pytest.approx(0.7 / math.sqrt(2), rel=1e-3)
    assert "pm1_deg" not in found
    worst, _ = expected_margin(1e4, 1e3, 20e6)
    assert found["pm_deg"] == pytest.approx(worst, abs=0.3)


def test_post_casc_loop_fails_with_no_crossing_at_all(tmp_path, monkeypatch):
    print("a loop gain below 1 at every code")
    casc_record(tmp_path, (3e6, 20e6, 60e6), gains=(0.7, 0.5, 0.9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["casc_loop"]) == 1
