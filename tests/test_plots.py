"""Datasheet curves from small written runs"""

import math
from pathlib import Path

import numpy as np
import pytest

from aubris import measure, plots, post

ROOT = Path(__file__).resolve().parents[1]
PNGS = ["power_up.png", "dnl_inl.png", "compliance.png", "noise.png", "zout.png", "fault.png"]


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def write_top(where, trim=19):
    time = np.linspace(0, 40e-6, 801)
    source = np.clip((time - 0.5e-6) * 0.33e6, 0, 3.3)
    good = np.where(time > 9e-6, 3.3, 0.0)
    ready = np.where(time > 27e-6, 1.8, 0.0)
    code = np.where(time < 30e-6, 128, 255)
    sink = np.where(ready > 0, 50e-6 * code, 0.0)
    trim_bits = [np.where(time > 20e-6, 1.8 * ((trim >> (4 - k)) & 1), 0.0) for k in range(5)]
    code_bits = [1.8 * ((code >> k) & 1) for k in range(7, -1, -1)]
    write(where / "top.txt", ["time", "source", "ready", "sink", "good", *plots.TRIM_BITS, *plots.CODE_BITS],
          np.column_stack([time, source, ready, sink, good, *trim_bits, *code_bits]))


def write_dnl(where, bump=0.0, codes=256):
    currents = 50e-6 * np.arange(256.0)
    currents[128:] += bump
    write(where / "dnl.txt", ["v-sweep", "sink", "gate_line"], [[k, currents[k], 1.2] for k in range(codes)])


def write_comp(where, droop=0.0):
    pin = np.linspace(0.66, 5.04, 220)
    current = 12.75e-3 * (1 - droop * (pin < 1.0))
    write(where / "comp.txt", ["pin", "current"], np.column_stack([pin, current]))


def write_noise(where, density=1e-12, channel=3e-12):
    frequency = np.logspace(3, 7, 41)
    names, values = ["frequency"], [frequency]
    for k in range(8):
        for resistor in ("rt", "rg"):
            names.append(f"onoise_r.xcore.xswitch{k}.{resistor}_thermal")
            values.append(np.full_like(frequency, density))
    names.append("onoise.m.xcore.xota.xm1.msky130_fd_pr__pfet_g5v0d10v5.id")
    values.append(np.full_like(frequency, channel))
    write(where / "noise.txt", names, np.column_stack(values))

    # Each switch's conductance times its line is 1, so every estimate equals its resistor's density
    ones = np.ones(8)
    write(where / "switches.txt", ["index", "tap_gds", "gate_n_gds", "gate_p_gds", "tap_line", "line"],
          np.column_stack([np.arange(8), 2 * ones, ones, ones, 0.5 * ones, 0.5 * ones]))
    write(where / "devices.txt", ["index", "gds_0", "w_0", "nf_0"], [[0, 1e-3, 1e-6, 1]])


def write_zout(where, inductance=0.0):
    frequency = np.logspace(3, 9, 121)
    for code in post.ZOUT_CODES:
        # A pin capacitance beside the loop's capacitive part, or an inductance across it
        omega = 2j * math.pi * frequency
        admittance = omega * 1.2e-12 + omega * 0.2e-12 * code / (1 + omega / 2e6) + (1 / (omega * inductance) if inductance else 0)
        write(where / f"zout{code}.txt", ["frequency", "admittance", "admittance"],
              np.column_stack([frequency, admittance.real, admittance.imag]))


def write_headroom(where):
    time = np.linspace(0, 165e-6, 1651)
    supply = np.interp(time, [0, 80e-6, 90e-6, 140e-6, 141e-6, 165e-6], [3.3, 3.3, 1.9, 1.9, 3.3, 3.3])
    sink = np.where((time > 27e-6) & ((time < 87e-6) | (time > 157e-6)), 12.75e-3, 0.0)
    pin = supply - 1.7 * sink / 12.75e-3
    fault = np.where((time > 125e-6) & (time < 156e-6), 1.8, 0.0)
    disable = np.where((time > 145e-6) & (time < 155e-6), 1.8, 0.0)
    write(where / "headroom.txt", ["time", "supply", "pin_voltage", "sink", "fault", "disable"],
          np.column_stack([time, supply, pin, sink, fault, disable]))


def write_runs(base):
    write_top(base / "top" / "spec" / "top" / "tt")
    for sample in range(1, 4):
        write_dnl(base / "dnl_mc" / "spec" / "dnl" / f"tt_sample_{sample}", bump=10e-6 * sample)
    write_dnl(base / "dnl" / "spec" / "dnl" / "tt")
    for corner in plots.COMP_CORNERS:
        write_comp(base / f"comp_{corner}" / "spec" / "comp" / corner)
    write_noise(base / "noise" / "spec" / "noise" / "tt")
    write_zout(base / "zout" / "spec" / "zout" / "tt")
    write_headroom(base / "headroom" / "spec" / "headroom" / "tt")


def run(base, out):
    return plots.main(["--top", str(base / "top"), "--dnl-samples", str(base / "dnl_mc"), "--dnl", str(base / "dnl"),
                       "--comp", str(base / "comp_{corner}"), "--noise", str(base / "noise"), "--zout", str(base / "zout"),
                       "--headroom", str(base / "headroom"), "--out", str(out)])


@pytest.fixture
def root(monkeypatch):
    # The noise estimate reads the bench's device list from the project's root
    monkeypatch.chdir(ROOT)


def test_every_plot_is_drawn_and_small(tmp_path, root):
    write_runs(tmp_path)
    assert run(tmp_path, tmp_path / "doc") == 0
    for name in PNGS:
        size = (tmp_path / "doc" / name).stat().st_size
        print(f"{name}: {size} bytes")
        assert 5_000 < size < plots.LIMIT_BYTES


def test_power_up_reads_the_trim_code_and_the_steps(tmp_path):
    write_top(tmp_path, trim=19)
    record = plots.read_power_up(tmp_path)
    assert record["trim"][0] == 0 and record["trim"][-1] == 19
    assert [code for _, code in record["steps"]] == [128, 255]
    assert record["steps"][1][0] == pytest.approx(30e-6, abs=0.1e-6)


def test_trim_bits_are_read_most_significant_first(tmp_path):
    write_top(tmp_path, trim=1)
    assert plots.read_power_up(tmp_path)["trim"][-1] == 1
    write_top(tmp_path, trim=16)
    assert plots.read_power_up(tmp_path)["trim"][-1] == 16


def test_noise_total_holds_every_estimate(tmp_path, root):
    write_noise(tmp_path, density=1e-12, channel=3e-12)
    frequency, total, shares = plots.read_noise(tmp_path)
    # 16 line resistors, 16 switch estimates equal to them, and the channel of 3
    assert total[0] == pytest.approx(1e-12 * math.sqrt(32 + 9), rel=1e-9)
    assert shares["ota"][0] == pytest.approx(3e-12, rel=1e-9)
    assert shares["switch0"][0] == pytest.approx(2e-12, rel=1e-9)


def test_a_missing_run_fails_and_draws_nothing(tmp_path, root, capsys):
    write_runs(tmp_path)
    (tmp_path / "noise" / "spec" / "noise" / "tt" / "noise.txt").unlink()
    assert run(tmp_path, tmp_path / "doc") == 1
    assert "noise.txt: missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_a_short_dnl_run_fails(tmp_path, root, capsys):
    write_runs(tmp_path)
    write_dnl(tmp_path / "dnl" / "spec" / "dnl" / "tt", codes=200)
    assert run(tmp_path, tmp_path / "doc") == 1
    assert "200 codes" in capsys.readouterr().err


def test_a_garbled_table_fails(tmp_path, root, capsys):
    write_runs(tmp_path)
    path = tmp_path / "comp_ss_cold" / "spec" / "comp" / "ss_cold" / "comp.txt"
    path.write_text(path.read_text().replace("e-02", "e-0x", 1))
    assert run(tmp_path, tmp_path / "doc") == 1
    assert "unparsed line" in capsys.readouterr().err


def test_a_run_without_samples_fails(tmp_path, root):
    write_runs(tmp_path)
    for folder in (tmp_path / "dnl_mc" / "spec" / "dnl").iterdir():
        (folder / "dnl.txt").unlink()
        folder.rmdir()
    with pytest.raises(measure.MeasureError):
        plots.sample_folders(tmp_path / "dnl_mc", "dnl", "tt")
    assert run(tmp_path, tmp_path / "doc") == 1


def test_a_short_compliance_sweep_fails(tmp_path):
    pin = np.linspace(1.0, 5.04, 50)
    write(tmp_path / "comp.txt", ["pin", "current"], np.column_stack([pin, np.full_like(pin, 12.75e-3)]))
    with pytest.raises(measure.MeasureError):
        plots.read_compliance(tmp_path)


def test_an_oversized_picture_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "LIMIT_BYTES", 1000)
    write_comp(tmp_path / "comp")
    curves = {"tt": plots.read_compliance(tmp_path / "comp")}
    with pytest.raises(measure.MeasureError):
        plots.plot_compliance(curves, tmp_path / "compliance.png")
    assert not (tmp_path / "compliance.png").exists()


def test_zout_curves_hold_every_code(tmp_path):
    write_zout(tmp_path)
    curves = plots.read_zout(tmp_path)
    assert sorted(curves) == [1, 128, 255]
    frequency, impedance = curves[255]
    assert impedance[0] == pytest.approx(1 / (2 * math.pi * 1e3 * (1.2e-12 + 51e-12)), rel=1e-3)


def test_an_inductive_pin_fails(tmp_path, root, capsys):
    write_runs(tmp_path)
    write_zout(tmp_path / "zout" / "spec" / "zout" / "tt", inductance=1e-9)
    assert run(tmp_path, tmp_path / "doc") == 1
    assert "not capacitive" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
