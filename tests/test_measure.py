"""Known answers for the bench measurements."""

import math
import re

import numpy as np
import pytest

from aubris import measure, post


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


# DNL and INL

def test_dnl_of_an_ideal_ramp_is_zero():
    assert np.allclose(measure.dnl(50e-6 * np.arange(256)), 0, atol=1e-12)


def test_dnl_finds_a_double_step():
    currents = 50e-6 * np.arange(256.0)
    currents[128:] += 50e-6
    steps = measure.dnl(currents)
    lsb = currents[-1] / 255
    assert steps[127] == pytest.approx(2 * 50e-6 / lsb - 1, rel=1e-9)
    assert measure.worst(steps)[1] == 127


def test_dnl_sign_of_a_missing_step():
    currents = 50e-6 * np.arange(256.0)
    currents[128:] -= 50e-6
    value, index = measure.worst(measure.dnl(currents))
    assert index == 127 and value == pytest.approx(-1.0, abs=0.01)


def test_dnl_refuses_a_falling_current():
    with pytest.raises(measure.MeasureError):
        measure.dnl(-50e-6 * np.arange(256))


def test_inl_of_a_bowed_transfer():
    codes = np.arange(256.0)
    bow = 0.5 * np.sin(math.pi * codes / 255)
    inl = measure.inl(50e-6 * (codes + bow))
    assert measure.worst(inl)[0] == pytest.approx(0.5, abs=1e-3)


def test_worst_picks_largest_magnitude_in_either_order():
    assert measure.worst([0.2, -0.7, 0.5]) == (-0.7, 1)
    assert measure.worst([0.5, -0.7, 0.2]) == (-0.7, 1)
    assert measure.worst([0.9, -0.7]) == (0.9, 0)
    assert measure.worst([-0.7, 0.9]) == (0.9, 1)


# Compliance

def test_compliance_of_a_flat_current_is_zero():
    voltage = np.linspace(0.66, 5.04, 220)
    assert measure.compliance_pct(voltage, np.full_like(voltage, 12.75e-3)) == pytest.approx(0, abs=1e-12)


def test_compliance_sign_and_size_at_either_end():
    voltage = np.linspace(0.66, 5.04, 220)
    droop = 12.75e-3 * (1 - 0.02 * (voltage < 0.8))
    assert measure.compliance_pct(voltage, droop) == pytest.approx(-2.0, rel=1e-6)
    rise = 12.75e-3 * (1 + 0.03 * np.clip(voltage - 2.5, 0, None) / 2.5)
    assert measure.compliance_pct(voltage, rise) == pytest.approx(3.0, rel=1e-3)


def test_compliance_ignores_points_outside_the_range():
    voltage = np.linspace(0.5, 5.5, 251)
    current = 12.75e-3 * (1 + 0.5 * (voltage > 5.2))
    assert measure.compliance_pct(voltage, current) == pytest.approx(0, abs=1e-12)


def test_compliance_refuses_a_short_sweep():
    voltage = np.linspace(1.0, 5.0, 50)
    with pytest.raises(measure.MeasureError):
        measure.compliance_pct(voltage, np.ones_like(voltage))


# Loop gain and phase margin

def two_pole_loop(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 9, 601)
    gain = two_pole_loop(frequency, 1e4, 100.0, 2e6)
    margin, crossing = measure.phase_margin(frequency, gain)
    # Unity crossing of A0 p1 / s against the second pole
    expected_crossing = 1e4 * 100.0 / math.sqrt(1 + (1e6 / 2e6) ** 2)
    assert crossing == pytest.approx(expected_crossing, rel=0.05)
    expected = 180 - 90 - math.degrees(math.atan(crossing / 2e6))
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_gain_from_the_closed_loop_response():
    frequency = np.logspace(3, 9, 601)
    gain = two_pole_loop(frequency, 1e4, 100.0, 2e6)
    closed = gain / (1 + gain)
    assert np.allclose(measure.loop_gain(closed), gain, rtol=1e-6)
    margin, _ = measure.phase_margin(frequency, measure.loop_gain(closed))
    assert margin == pytest.approx(measure.phase_margin(frequency, gain)[0], abs=1e-6)


def test_phase_margin_drops_with_a_lower_second_pole():
    frequency = np.logspace(3, 9, 601)
    wide, _ = measure.phase_margin(frequency, two_pole_loop(frequency, 1e4, 100.0, 5e6))
    narrow, _ = measure.phase_margin(frequency, two_pole_loop(frequency, 1e4, 100.0, 0.5e6))
    assert wide > 70 > 45 > narrow


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole_loop(frequency, 1e4, 1e9, 1e10))


# Noise

def test_rms_of_white_noise():
    frequency = np.logspace(3, 7, 401)
    density = np.full_like(frequency, 1e-9)
    assert measure.rms(frequency, density, 1e3, 1e7) == pytest.approx(1e-9 * math.sqrt(1e7 - 1e3), rel=1e-3)


def test_rms_refuses_negative_or_short_densities():
    frequency = np.logspace(3, 7, 41)
    with pytest.raises(measure.MeasureError):
        measure.rms(frequency, -np.ones_like(frequency), 1e3, 1e7)
    with pytest.raises(measure.MeasureError):
        measure.rms(frequency[:20], np.ones(20), 1e3, 1e7)


# Time-domain helpers

def test_first_crossing_directions():
    time = np.linspace(0, 10, 101)
    ramp = time.copy()
    assert measure.first_crossing(time, ramp, 2.97) == pytest.approx(2.97)
    assert measure.first_crossing(time, 10 - ramp, 2.97, rising=False) == pytest.approx(7.03)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, ramp, 2.97, rising=False)


def test_settled_after_a_decaying_ring():
    time = np.linspace(0, 10e-6, 10001)
    signal = 1 + 0.5 * np.exp(-time / 1e-6) * np.cos(2 * math.pi * 2e6 * time)
    when = measure.settled(time, signal, 1.0, 0.01, 0, 10e-6)
    assert 3.0e-6 < when < 4.0e-6


def test_settled_refuses_a_signal_still_moving():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.settled(time, time, 0.5, 0.01, 0, 1)


# Files

def test_read_table_and_garbled_files(tmp_path):
    good = write(tmp_path / "good.txt", ["codes", "current"], [[0, 0], [1, 5e-5]])
    assert list(measure.read_table(good, ["current"])["current"][0]) == [0, 5e-5]
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["current"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("codes current\n0 0\n1 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["current"])
    short = tmp_path / "short.txt"
    short.write_text("codes current\n0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short, ["current"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(good, ["voltage"])


def test_post_dnl_prints_figures(tmp_path, monkeypatch, capsys):
    currents = 50e-6 * np.arange(256.0)
    currents[128:] += 25e-6
    rows = [[k, currents[k], 1.2] for k in range(256)] + [[k + 0.5, 1.0, 1.2] for k in range(255)]
    write(tmp_path / "dnl.txt", ["v-sweep", "sink", "gate_line"], rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dnl"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["max_lsb"]) == pytest.approx(0.5, abs=0.01)
    assert float(printed["worst_step"]) == 128
    lsb = (currents[-1] - currents[0]) / 255 / 50e-6
    assert float(printed["step_128_lsb"]) == pytest.approx(1.5 / lsb - 1, rel=1e-5)
    assert float(printed["step_129_lsb"]) == pytest.approx(1 / lsb - 1, rel=1e-5)
    assert float(printed["step_64_lsb"]) == pytest.approx(1 / lsb - 1, rel=1e-5)


def test_post_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["comp"]) == 1
    assert post.main(["nothing"]) == 2


# Noise generators and the switch estimate

def noise_columns(frequency, **densities):
    columns = {"frequency": [frequency, frequency]}
    for name, value in densities.items():
        columns[name] = [np.full_like(frequency, value)]
    return columns


def test_noise_terms_reads_mos_and_resistor_generators():
    frequency = np.logspace(3, 7, 41)
    columns = noise_columns(frequency, **{
        "onoise.m.x1.msw": 9.0, "onoise.m.x1.msw.id": 3.0, "onoise.m.x1.msw.rd": 4.0,
        "onoise_r.x1.rk": 5.0, "onoise_r.x1.rk_thermal": 5.0, "onoise_r.x1.rk_1overf": 0.0, "onoise_spectrum": 7.0})
    terms = measure.noise_terms(columns)
    assert set(terms) == {("m.x1.msw", "id"), ("m.x1.msw", "rd"), ("r.x1.rk", "thermal"), ("r.x1.rk", "1overf")}


def test_switch_estimate_scales_the_series_resistor():
    frequency = np.logspace(3, 7, 41)
    columns = noise_columns(frequency, **{"onoise.m.x1.msw.id": float("nan"), "onoise.m.x1.msw.rd": 1.0,
                                          "onoise_r.x1.rk_thermal": 2.0})
    # A channel of four times the resistor's value gives twice its density
    total, contributions = measure.corrected_noise(measure.noise_terms(columns), {"m.x1.msw": (("r.x1.rk", "thermal"), 4.0, ())})
    assert contributions[("m.x1.msw", "id")][0] == pytest.approx(4.0)
    assert total[0] == pytest.approx(math.sqrt(1 + 4 + 16))


def test_switch_estimate_drops_the_parallel_device():
    frequency = np.logspace(3, 7, 11)
    columns = noise_columns(frequency, **{"onoise.m.n.id": -1.0, "onoise.m.p.id": 3.0, "onoise_r.rg_thermal": 1.0})
    total, _ = measure.corrected_noise(measure.noise_terms(columns), {"m.n": (("r.rg", "thermal"), 1.0, ("m.p",))})
    assert total[0] == pytest.approx(math.sqrt(2))


def test_negative_noise_left_in_fails():
    frequency = np.logspace(3, 7, 11)
    columns = noise_columns(frequency, **{"onoise.m.n.id": -1.0, "onoise_r.rg_thermal": 1.0})
    with pytest.raises(measure.MeasureError):
        measure.corrected_noise(measure.noise_terms(columns), {})


# Power-up, full scale and calibration figures

# Code schedule of the known-answer record: (start in us, code)
TOP_SCHEDULE = [(0, 128), (34, 0), (40, 128), (46, 0), (52, 255), (58, 0), (64, 1), (70, 128)]
TOP_END_US = 76


def top_record(tmp_path, ready_at=20e-6, ring=0.0, full_scale=12.75e-3, replica=50e-6, down_ring=0.0, skew=0.0):
    time = np.linspace(0, TOP_END_US * 1e-6, 15201)
    source = np.clip((time - 0.5e-6) * 0.33e6, 0, 3.3)
    ready = np.where(time > ready_at, 1.8, 0.0)
    sink = np.zeros_like(time)
    bits = np.zeros((8, len(time)))
    for (begin, code), finish in zip(TOP_SCHEDULE, [b for b, _ in TOP_SCHEDULE[1:]] + [TOP_END_US + 1]):
        chosen = (time >= begin * 1e-6) & (time < finish * 1e-6)
        level = full_scale / 255 * code
        sink[chosen] = level
        if code == 128 and begin == 0:
            sink[chosen] = np.where(time[chosen] < ready_at, 0, level)
        for k in range(8):
            # Bit k moves skew later than the others, as a skewed bus would
            late = (time >= begin * 1e-6 + (skew if k == 0 else 0)) & (time < finish * 1e-6 + (skew if k == 0 else 0))
            bits[7 - k, late] = 1.8 * ((code >> k) & 1)
    sink[(time > 52e-6) & (time < 52.2e-6)] += ring
    if down_ring:
        # The current holds its full scale for 10 ns past the 255 to 0 edge, and peaks above it
        sink[(time >= 58e-6) & (time < 58.01e-6)] = full_scale + down_ring
    supply = np.full_like(time, 120e-6)
    trim = [np.full_like(time, 1.8 * ((19 >> (4 - k)) & 1)) for k in range(5)]
    write(tmp_path / "top.txt", ["time", "source", "ready", "sink", "supply", "replica", "good", "gate",
                                 "trim4", "trim3", "trim2", "trim1", "trim0", *[f"code{k}" for k in range(7, -1, -1)]],
          np.column_stack([time, source, ready, sink, supply, np.full_like(time, replica), ready, ready, *trim, *bits]))


def figures(capsys):
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in printed}


def test_post_top_known_answer(tmp_path, monkeypatch, capsys):
    top_record(tmp_path, ring=10 * 50e-6, full_scale=255 * 50e-6 * 1.004, down_ring=3 * 50e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    assert post.main(["top"]) == 0
    found = figures(capsys)
    start = 0.5e-6 + 2.97 / 0.33e6
    assert found["start_us"] == pytest.approx(1e6 * start, abs=0.02)
    assert found["ready_us"] == pytest.approx(1e6 * (20e-6 - start), abs=0.02)
    assert found["fs_error_pct"] == pytest.approx(0.4, abs=1e-3)
    assert found["iq_ua"] == pytest.approx(120, rel=1e-6)
    assert found["overshoot4_0_to_255_lsb"] == pytest.approx(10, rel=0.01)
    assert found["trim_code"] == 19

    # Down-steps are read too, against the higher level of the step
    assert found["overshoot5_255_to_0_lsb"] == pytest.approx(3, rel=0.01)
    assert found["peak5_255_to_0_ma"] == pytest.approx(1e3 * (255 * 50e-6 * 1.004 + 3 * 50e-6), rel=1e-4)
    assert found["overshoot1_128_to_0_lsb"] == pytest.approx(-128 * 1.004, rel=1e-4)
    assert found["peak6_0_to_1_ma"] == pytest.approx(1e3 * 50e-6 * 1.004, rel=1e-4)
    assert {name for name in found if name.startswith("peak")} == {
        "peak1_128_to_0_ma", "peak2_0_to_128_ma", "peak3_128_to_0_ma", "peak4_0_to_255_ma", "peak5_255_to_0_ma",
        "peak6_0_to_1_ma", "peak7_1_to_128_ma"}


def test_post_top_reads_a_skewed_bus_as_one_step(tmp_path, monkeypatch, capsys):
    top_record(tmp_path, skew=20e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    assert post.main(["top"]) == 0
    found = figures(capsys)
    assert "peak6_0_to_1_ma" in found and "peak7_1_to_128_ma" in found
    assert not any(name.startswith("peak8") for name in found)


def test_post_top_fails_without_a_code_bus(tmp_path, monkeypatch):
    top_record(tmp_path)
    text = (tmp_path / "top.txt").read_text().replace("code0", "codeX", 1)
    (tmp_path / "top.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    assert post.main(["top"]) == 1


def test_post_top_counts_from_the_lower_supply(tmp_path, monkeypatch, capsys):
    top_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.97")
    monkeypatch.setenv("SIGNOFF_DVDD", "1.71")
    assert post.main(["top"]) == 0
    assert figures(capsys)["start_us"] == pytest.approx(1e6 * (0.5e-6 + 2.97 / 0.33e6), abs=0.02)


def test_post_top_fails_without_ready(tmp_path, monkeypatch):
    top_record(tmp_path, ready_at=1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    assert post.main(["top"]) == 1


def test_post_cal_known_answer_in_both_signs(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 24e-6, 2401)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    for error, code in ((0.25e-3, 19), (-0.4e-3, 12)):
        bits = [np.full_like(time, 1.8 * ((code >> (4 - k)) & 1)) for k in range(5)]
        write(tmp_path / "cal.txt", ["time", "ready", "error", "trim4", "trim3", "trim2", "trim1", "trim0"],
              np.column_stack([time, np.where(time > 20e-6, 1.8, 0), np.full_like(time, error), *bits]))
        assert post.main(["cal"]) == 0
        found = figures(capsys)
        assert found["residual_mv"] == pytest.approx(abs(error) * 1e3)
        assert found["residual_signed_mv"] == pytest.approx(error * 1e3)
        assert found["trim_code"] == code
        assert found["pretrim_estimate_mv"] == pytest.approx(error * 1e3 + (code - 15.5) * post.TRIM_LSB_MV)


def test_post_r1_step_error(tmp_path, monkeypatch, capsys):
    write(tmp_path / "r1.txt", ["index", "sink"], [[0, 6.4e-3], [1, 6.45e-3], [2, 6.4e-3], [3, 6.4525e-3]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["r1"]) == 0
    found = figures(capsys)
    assert found["step_lsb"] == pytest.approx(1.0)
    assert found["step_error_lsb"] == pytest.approx(0.05)


def test_unknown_channels_are_listed_and_left_out_only_when_asked():
    frequency = np.logspace(3, 7, 11)
    columns = noise_columns(frequency, **{"onoise.m.a.id": float("nan"), "onoise.m.b.id": -2.0,
                                          "onoise.m.c.id": 1.0, "onoise_r.rg_thermal": 1.0})
    terms = measure.noise_terms(columns)
    replacements = {"m.a": (("r.rg", "thermal"), 1.0, ())}
    assert measure.unknown_channels(terms, replacements) == ["m.b"]
    with pytest.raises(measure.MeasureError):
        measure.corrected_noise(terms, replacements)
    total, _ = measure.corrected_noise(terms, replacements, leave_out=["m.b"])
    assert total[0] == pytest.approx(math.sqrt(3))


def test_drain_resistance_follows_the_pdk_subcircuit():
    assert post.drain_resistance(10.0, 1) == pytest.approx((89.1 / 10 + 443.5) * 0.014, rel=1e-9)
    assert post.drain_resistance(1.0, 1) == pytest.approx(74.564, rel=1e-4)
    # Wider is lower, more fingers of the same width is higher
    assert post.drain_resistance(20.0, 1) < post.drain_resistance(10.0, 1) < post.drain_resistance(10.0, 4)


def test_drain_replacements_read_the_device_table(tmp_path, monkeypatch):
    names = [line for line in open("benches/noise_devices.txt").read().splitlines() if not line.startswith("#")]
    header = ["index"] + [f"{key}_{k}" for k in range(len(names)) for key in ("gds", "w", "nf")]
    row = [0] + [value for k in range(len(names)) for value in (1e-3 * (k + 1), 10e-6, 1)]
    write(tmp_path / "devices.txt", header, [row])
    found = post.drain_replacements(tmp_path, [names[3]])
    reference, ratio, also = found[names[3]]
    assert reference == (names[3], "rd") and also == ()
    assert ratio == pytest.approx(1 / (4e-3 * post.drain_resistance(10.0, 1)))
    with pytest.raises(measure.MeasureError):
        post.drain_replacements(tmp_path, ["m.nowhere.msky130_fd_pr__nfet_g5v0d10v5"])


def test_noise_device_list_is_current():
    from aubris import noise_devices
    listed = [line for line in open("benches/noise_devices.txt").read().splitlines() if not line.startswith("#")]
    assert listed == list(noise_devices.devices(noise_devices.subcircuits("spice")))
    deck = open("benches/noise.sp").read()
    assert all(f"@m.{name[2:]}[gds]" in deck for name in listed)


def test_code_steps_known_answer():
    time = np.linspace(0, 10e-6, 1001)
    high = np.where((time >= 2e-6) & (time < 6e-6), 1.8, 0.0)
    low = np.where(time >= 4e-6, 1.8, 0.0)
    steps = measure.code_steps(time, [high, low], 0.9)
    assert [code for _, code in steps] == [0, 2, 3, 1]
    assert [round(1e6 * begin, 3) for begin, _ in steps] == [0, 2, 4, 6]


def test_code_steps_merges_a_skewed_edge():
    time = np.linspace(0, 10e-6, 10001)
    # 01 to 10 with the low bit falling 30 ns late passes through 11
    high = np.where(time >= 5e-6, 1.8, 0.0)
    low = np.where(time < 5.03e-6, 1.8, 0.0)
    steps = measure.code_steps(time, [high, low], 0.9)
    assert [code for _, code in steps] == [1, 2]


def test_code_steps_refuses_a_short_bit():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.code_steps(time, [np.zeros(11), np.zeros(10)], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.code_steps(time, [], 0.9)


# Crossings, ramps and dips

def test_crossings_in_both_directions():
    time = np.linspace(0, 4, 401)
    triangle = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 0, 1, 0])
    assert measure.crossings(time, triangle, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, triangle, 0.25, rising=False) == pytest.approx([1.75, 3.75])
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, triangle[:-1], 0.25)


def test_ramp_window_finds_the_first_excursion():
    time = np.linspace(0, 20e-6, 20001)
    drive = np.interp(time, [0, 2e-6, 3e-6, 6e-6, 10.3e-6, 14.6e-6, 20e-6], [1.5, 1.5, 0.7, 0.7, 5.0, 0.7, 0.7])
    start, end = measure.ramp_window(time, drive, 0.7, 5.0)
    assert start == pytest.approx(6e-6, abs=2e-9)
    assert end == pytest.approx(14.6e-6, abs=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.ramp_window(time, np.minimum(drive, 4.0), 0.7, 5.0)


def test_dips_give_start_return_and_lowest_level():
    time = np.linspace(0, 10e-6, 10001)
    drive = np.interp(time, [0, 1e-6, 1.2e-6, 2.2e-6, 2.4e-6, 5e-6, 5.2e-6, 6.2e-6, 6.4e-6, 10e-6],
                      [1.5, 1.5, 0.7, 0.7, 1.5, 1.5, 1.0, 1.0, 1.5, 1.5])
    found = measure.dips(time, drive, 1.5)
    assert len(found) == 2
    (start, back, lowest), (later, _, higher) = found
    assert start == pytest.approx(1e-6, abs=1e-9) and back == pytest.approx(2.4e-6, abs=1e-9)
    assert lowest == pytest.approx(0.7) and higher == pytest.approx(1.0)
    assert later == pytest.approx(5e-6, abs=1e-9)
    assert len(measure.dips(time, drive, 1.5, after=3e-6)) == 1
    # A dip that never comes back is an error
    with pytest.raises(measure.MeasureError):
        measure.dips(time, np.where(time > 8e-6, 0.7, drive), 1.5)


def test_largest_deviation_keeps_its_sign_in_either_order():
    time = np.linspace(0, 10, 1001)
    low_then_high = np.where(np.abs(time - 3) < 0.05, -0.6, 0) + np.where(np.abs(time - 7) < 0.05, 0.4, 0)
    high_then_low = np.where(np.abs(time - 3) < 0.05, 0.4, 0) + np.where(np.abs(time - 7) < 0.05, -0.6, 0)
    assert measure.largest_deviation(time, 1 + low_then_high, 1.0, 0, 10) == pytest.approx(-0.6)
    assert measure.largest_deviation(time, 1 + high_then_low, 1.0, 0, 10) == pytest.approx(-0.6)
    assert measure.largest_deviation(time, 1 - low_then_high, 1.0, 0, 10) == pytest.approx(0.6)
    # Only the window counts
    assert measure.largest_deviation(time, 1 + low_then_high, 1.0, 5, 10) == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        measure.largest_deviation(time, low_then_high, 0.0, 5, 11)


def test_peak_above_counts_the_window_only():
    time = np.linspace(0, 10, 1001)
    signal = 2.0 + np.where(np.abs(time - 2) < 0.05, 0.5, 0) + np.where(np.abs(time - 8) < 0.05, 0.3, 0)
    assert measure.peak_above(time, signal, 2.0, 0, 10) == pytest.approx(0.5)
    assert measure.peak_above(time, signal, 2.0, 5, 10) == pytest.approx(0.3)
    assert measure.peak_above(time, signal - 0.1, 2.0, 3, 7) == pytest.approx(-0.1)
    with pytest.raises(measure.MeasureError):
        measure.peak_above(time, signal, 2.0, -1, 5)


# Admittance

def pin_admittance(frequency, capacitance, conductance=0.0, loop=0.0, corner=1e6):
    """A pin capacitance, a conductance and a loop's capacitive part that fades above its corner."""
    omega = 2j * math.pi * frequency
    return conductance + omega * capacitance + omega * loop / (1 + omega / (2 * math.pi * corner))


def test_capacitance_of_a_known_admittance():
    frequency = np.logspace(3, 9, 121)
    admittance = pin_admittance(frequency, 1.2e-12, 1e-8, 50e-12)
    assert measure.capacitance(frequency, admittance, 1e9) == pytest.approx(1.2e-12, rel=1e-3)
    assert abs(measure.at_frequency(frequency, admittance, 1e3)) == pytest.approx(2 * math.pi * 1e3 * 51.2e-12, rel=1e-3)


def test_capacitance_refuses_a_resistive_or_inductive_admittance():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(measure.MeasureError):
        measure.capacitance(frequency, pin_admittance(frequency, 1.2e-12, 0.1), 1e9)
    with pytest.raises(measure.MeasureError):
        measure.capacitance(frequency, 1 / (2j * math.pi * frequency * 1e-9), 1e8)
    with pytest.raises(measure.MeasureError):
        measure.at_frequency(frequency, pin_admittance(frequency, 1e-12), 2e9)


# Pin ramps and dips

PIN_CODE_CURRENT = 128 * 50.1e-6


def pin_schedule():
    """Times and pin levels of the drive, read from the deck's own PWL, without the stand-in's drop."""
    lines = open("benches/pin.sp").read().splitlines()
    named = {}
    for line in lines:
        found = re.fullmatch(r"let (\w+) = ([\d.]+) \+ drop", line.strip())
        if found:
            named[found[1]] = float(found[2])
    line = next(line for line in lines if line.startswith("alter @viout[pwl]"))
    words = line.split("[", 2)[2].rstrip("] ").split()
    times = [float(word.rstrip("u")) * 1e-6 for word in words[0::2]]
    return times, [named[word[2:]] if word.startswith("$&") else float(word) for word in words[1::2]]


def bump(time, at, height, width=20e-9):
    return height * np.exp(-0.5 * ((time - at) / width) ** 2)


def pin_record(folder, ramp_bumps=(-0.6, 0.4), dip_bumps=(0.3, 0.7, 0.5), extra=(), dips=3):
    times, levels = pin_schedule()
    if dips < 3:
        # Flatten the last dip
        levels = levels[:-4] + [1.5] * 4
    time = np.linspace(0, 36e-6, 7201)
    drive = np.interp(time, times, levels)
    sink = np.full_like(time, PIN_CODE_CURRENT)
    sink += bump(time, 7e-6, ramp_bumps[0] * 50e-6) + bump(time, 12e-6, ramp_bumps[1] * 50e-6)
    for back, height in zip((22.4e-6, 27.4e-6, 32.4e-6), dip_bumps):
        sink += bump(time, back + 0.3e-6, height * 50e-6)
    for at, height in extra:
        sink += bump(time, at, height * 50e-6, width=10e-9)
    # Add back the stand-in's drop, as the deck does, so the pin sits on the levels
    drive = drive + PIN_CODE_CURRENT * 1.0
    write(folder / "pin.txt", ["time", "drive", "pin_voltage", "sink"], np.column_stack([time, drive, drive - sink, sink]))


def test_pin_schedule_is_the_one_the_post_expects():
    times, levels = pin_schedule()
    assert min(levels) == post.PIN_RAMP_LOW and max(levels) == post.PIN_RAMP_HIGH
    assert sorted(set(levels[-12:])) == [0.7, 0.8, 1.0, 1.5]
    assert times == sorted(times)


@pytest.mark.parametrize("ramp_bumps, dip_bumps", [((-0.6, 0.4), (0.3, 0.7, 0.5)), ((0.4, -0.6), (0.7, 0.3, 0.5))])
def test_post_pin_known_answer_in_either_order(tmp_path, monkeypatch, capsys, ramp_bumps, dip_bumps):
    # Bumps outside every window: between the ramps and the dips, just before the first dip, after the last window
    pin_record(tmp_path, ramp_bumps, dip_bumps, extra=[(16e-6, 2.0), (20.95e-6, 2.0), (34.6e-6, 3.0)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pin"]) == 0
    found = figures(capsys)
    assert found["static_ma"] == pytest.approx(1e3 * PIN_CODE_CURRENT, rel=1e-6)
    assert found["i_code_ma"] == pytest.approx(1e3 * PIN_CODE_CURRENT, rel=1e-6)
    assert found["ramp_dev_lsb"] == pytest.approx(0.6, abs=0.01)
    assert found["dip_peak_lsb"] == pytest.approx(0.7, abs=0.01)
    for k, height in enumerate(dip_bumps, 1):
        assert found[f"dip{k}_peak_lsb"] == pytest.approx(height, abs=0.01)


def test_post_pin_counts_a_peak_until_two_us_after_the_return(tmp_path, monkeypatch, capsys):
    pin_record(tmp_path, dip_bumps=(0, 0, 0), extra=[(24.3e-6, 0.9)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pin"]) == 0
    found = figures(capsys)
    assert found["dip1_peak_lsb"] == pytest.approx(0.9, abs=0.01)
    assert found["dip2_peak_lsb"] == pytest.approx(0, abs=0.01)


def test_post_pin_fails_without_three_dips_or_a_column(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pin_record(tmp_path, dips=2)
    assert post.main(["pin"]) == 1
    pin_record(tmp_path)
    text = (tmp_path / "pin.txt").read_text()
    (tmp_path / "pin.txt").write_text(text.replace("drive", "driver", 1))
    assert post.main(["pin"]) == 1
    (tmp_path / "pin.txt").write_text(text.replace("e-03", "e-0x", 1))
    assert post.main(["pin"]) == 1


# Laser supply sag

SAG_CODE_CURRENT = 255 * 50.1e-6


def sag_record(folder, bumps, low=2.48, supply_falls=True):
    time = np.linspace(0, 26e-6, 5201)
    supply = np.interp(time, [0, 2e-6, 12e-6, 17e-6, 18e-6, 26e-6], [3.3, 3.3, low, low, 3.3, 3.3] if supply_falls else [3.3] * 6)
    sink = np.full_like(time, SAG_CODE_CURRENT)
    for at, height in bumps:
        sink += bump(time, at, height * 50e-6, width=100e-9)
    write(folder / "sag.txt", ["time", "supply", "pin_voltage", "sink"], np.column_stack([time, supply, supply - 1.68, sink]))


@pytest.mark.parametrize("bumps", [[(11e-6, -0.2), (17.3e-6, 1.3), (8e-6, 0.9)], [(11e-6, -0.2), (8e-6, 1.3), (17.3e-6, 0.9)]])
def test_post_sag_known_answer_in_either_order(tmp_path, monkeypatch, capsys, bumps):
    # A larger bump before the sag must not count
    sag_record(tmp_path, bumps + [(0.5e-6, 5.0)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sag"]) == 0
    found = figures(capsys)
    assert found["i_code_ma"] == pytest.approx(1e3 * SAG_CODE_CURRENT, rel=1e-6)
    assert found["peak_over_lsb"] == pytest.approx(1.3, abs=0.01)
    assert found["fall_under_lsb"] == pytest.approx(0.2, abs=0.01)
    assert found["pin_low_v"] == pytest.approx(0.8, abs=1e-6)
    assert found["supply_low_v"] == pytest.approx(2.48, abs=1e-6)


def test_post_sag_fails_without_a_sag_or_a_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sag"]) == 1
    sag_record(tmp_path, [], supply_falls=False)
    assert post.main(["sag"]) == 1


# Full scale with the Kelvin return

KELVIN_UNIT = 50.1e-6


def kelvin_record(folder, error_pct, ready_at=27.7e-6, code=1.8, drift=0.0, sense=0.0):
    time = np.linspace(0, 34e-6, 6801)
    ready = np.where(time > ready_at, 1.8, 0.0)
    full = 255 * KELVIN_UNIT * (1 + error_pct / 100)
    sink = np.where(time > ready_at, full * (1 - np.exp(-(time - ready_at) / 0.3e-6)), 0.0)
    # A current still moving at the end of the run
    sink += drift * full * np.clip((time - 31e-6) / 3e-6, 0, None)
    pin = np.interp(time, [0, 5e-6, 6e-6, ready_at, ready_at + 1e-6, 34e-6], [3.3, 3.3, 4.5, 4.0, 1.6, 1.6])
    write(folder / "kelvin.txt", ["time", "ready", "sink", "replica", "code", "ground", "pin_voltage", "sense"],
          np.column_stack([time, ready, sink, np.full_like(time, KELVIN_UNIT), np.full_like(time, code),
                           np.full_like(time, 0.64e-3), pin, np.where(time > ready_at, sense, 0.0)]))


@pytest.mark.parametrize("error_pct, sense", [(0.1, 0.0), (-0.3, 0.375e-3), (0.2, -0.1e-3)])
def test_post_kelvin_known_answer_in_both_signs(tmp_path, monkeypatch, capsys, error_pct, sense):
    kelvin_record(tmp_path, error_pct, sense=sense)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    assert post.main(["kelvin"]) == 0
    found = figures(capsys)
    assert found["fs_error_pct"] == pytest.approx(error_pct, abs=1e-4)
    assert found["fs_ma"] == pytest.approx(1e3 * 255 * KELVIN_UNIT * (1 + error_pct / 100), rel=1e-5)
    assert found["ready_at_us"] == pytest.approx(27.7, abs=0.01)
    assert found["pin_low_v"] == pytest.approx(1.6) and found["pin_high_v"] == pytest.approx(4.5)
    assert found["ground_mv"] == pytest.approx(0.64, rel=1e-6)
    assert found["sense_ma"] == pytest.approx(1e3 * sense, abs=1e-9)


def test_post_kelvin_fails_off_code_unsettled_or_uncalibrated(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    kelvin_record(tmp_path, 0.1, code=0.0)
    assert post.main(["kelvin"]) == 1
    kelvin_record(tmp_path, 0.1, drift=0.01)
    assert post.main(["kelvin"]) == 1
    kelvin_record(tmp_path, 0.1, ready_at=40e-6)
    assert post.main(["kelvin"]) == 1


# Output impedance

def zout_record(folder, capacitances, conductance=1e-11, codes=post.ZOUT_CODES, columns=2):
    frequency = np.logspace(3, 9, 121)
    loops = {1: 0.0, 128: 10e-12, 255: 50e-12}
    for code, capacitance in zip(codes, capacitances):
        admittance = pin_admittance(frequency, capacitance, conductance, loops[code])
        parts = [admittance.real, admittance.imag][:columns]
        write(folder / f"zout{code}.txt", ["frequency", *["admittance"] * columns], np.column_stack([frequency, *parts]))


@pytest.mark.parametrize("capacitances", [(1.3e-12, 1.1e-12, 1.2e-12), (1.1e-12, 1.2e-12, 1.3e-12)])
def test_post_zout_known_answer(tmp_path, monkeypatch, capsys, capacitances):
    zout_record(tmp_path, capacitances)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["zout"]) == 0
    found = figures(capsys)
    assert found["c_pin_pf"] == pytest.approx(1.3, rel=1e-3)
    for code, capacitance in zip(post.ZOUT_CODES, capacitances):
        assert found[f"c_pin{code}_pf"] == pytest.approx(1e12 * capacitance, rel=1e-3)
    # At 1 kHz the loop's capacitance adds to the pin's
    expected = 1 / (2 * math.pi * 1e3 * (capacitances[2] + 50e-12))
    assert found["zout255_1khz_megohm"] == pytest.approx(expected / 1e6, rel=1e-3)
    assert found["zout1_1khz_megohm"] == pytest.approx(1 / (2 * math.pi * 1e3 * capacitances[0]) / 1e6, rel=1e-3)


def test_parallel_equivalent_and_least_conductance():
    print("reading 1.2 pF beside 10 mS at 1 GHz, and a dip of the conductance at 3 MHz")
    frequency = np.logspace(3, 9, 121)
    admittance = pin_admittance(frequency, 1.2e-12, 10e-3)
    capacitance, conductance = measure.parallel_equivalent(frequency, admittance, 1e9)
    assert capacitance == pytest.approx(1.2e-12, rel=1e-3)
    assert conductance == pytest.approx(10e-3, rel=1e-6)
    dip = admittance - 0.3e-3 * np.exp(-np.log(frequency / 3e6) ** 2) - 10e-3
    for order in (slice(None), slice(None, None, -1)):
        least, where = measure.least_conductance(frequency[order], dip[order])
        assert least == pytest.approx(-0.3e-3, rel=1e-2)
        assert where == pytest.approx(3e6, rel=0.07)
    with pytest.raises(measure.MeasureError):
        measure.parallel_equivalent(frequency, 1 / (2j * math.pi * frequency * 1e-9), 1e8)
    with pytest.raises(measure.MeasureError):
        measure.least_conductance(frequency[:1], admittance[:1])


def test_post_zout_reads_a_lossy_pin_and_fails_on_a_missing_part(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    zout_record(tmp_path, (1.2e-12,) * 3, conductance=0.01)
    assert post.main(["zout"]) == 0
    found = figures(capsys)
    assert found["g_pin1_ms"] == pytest.approx(10.0, rel=1e-6)
    assert found["c_pin1_pf"] == pytest.approx(1.2, rel=1e-3)
    zout_record(tmp_path, (1.2e-12,) * 3, columns=1)
    assert post.main(["zout"]) == 1
    for path in tmp_path.iterdir():
        path.unlink()
    zout_record(tmp_path, (1.2e-12,) * 2, codes=(1, 128))
    assert post.main(["zout"]) == 1
