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
    assert measure.value_at(voltage, drains, 0.7) == pytest.approx(0.475, abs=1e-6)
    # Points outside the span do not count
    assert measure.motion(voltage, drains + 0.1 * (voltage > 5.01), 0.7, 5.0) == pytest.approx(0.0136, rel=1e-3)


def test_motion_reads_either_sweep_direction_and_interpolates_the_ends():
    voltage = np.linspace(0.6, 5.1, 10)
    signal = 2 * voltage
    assert measure.motion(voltage, signal, 0.7, 5.0) == pytest.approx(8.6, rel=1e-9)
    assert measure.motion(voltage[::-1], signal[::-1], 0.7, 5.0) == pytest.approx(8.6, rel=1e-9)
    assert measure.value_at(voltage[::-1], signal[::-1], 2.5) == pytest.approx(5.0, rel=1e-9)


def test_motion_refuses_a_short_or_garbled_sweep():
    voltage = np.linspace(1.0, 5.04, 50)
    with pytest.raises(measure.MeasureError):
        measure.motion(voltage, voltage, 0.7, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.value_at(voltage, voltage, 0.7)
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
