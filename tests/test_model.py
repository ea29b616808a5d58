"""Known answers for the yield model."""

import dataclasses
import math
import shutil

import gdstk
import numpy as np
import pytest

from aubris import measure, model, straps
from test_straps import kelvin, line, single

LSB = 0.32e-3
UNIT_SWITCH = 1 / 700.0


def parameters(**changes):
    """A model at round values: 3 kOhm units without straps, a 0.32 mV trim LSB, no mismatch and an ideal loop."""
    ports, across = model.ideal_ports(3000.0)
    base = model.Parameters(
        unit_ohm=3000.0, head_ohm=200.0, body_ohm=2800.0, head_sigma=0.0, body_sigma=0.0,
        offset_mid=0.0, trim_lsb=LSB, half_step=LSB / 2, gain=1e30, gm=150e-6,
        vgate_calibration=1.2, vgate_run=1.2, feedback=0.5, integration_gain=300.0,
        pretrim_sigma=0.0, cell_sigma=0.0, latch_sigma=0.0,
        nmos_sigma=np.zeros(8), tap_sigma=np.zeros(8),
        noise_frequency=np.logspace(3, 7, 41), noise_density=np.full(41, 1e-15), transfer=np.full(41, 0.085),
        temperature=27.0, ports=ports, across=across, gate_ohm=np.zeros(8),
        switch_siemens=UNIT_SWITCH * 2.0 ** np.arange(8))
    return dataclasses.replace(base, **changes)


def currents(p=None, change=None, shift=None, switch=None, sense=0.15):
    p = p or parameters()
    return model.code_currents(p, np.zeros(255) if change is None else change,
                               np.zeros(8) if shift is None else shift,
                               p.switch_siemens if switch is None else switch, sense)


# Full scale

def test_full_scale_of_an_ideal_loop():
    assert model.full_scale(parameters(), 0.0) == pytest.approx(255 * 0.15 / 3000, rel=1e-12)


def test_offset_moves_the_full_scale_in_its_own_sign():
    assert model.full_scale(parameters(), 0.3e-3) / model.full_scale(parameters(), 0.0) == pytest.approx(1 + 0.3e-3 / 0.15, rel=1e-12)
    assert model.full_scale(parameters(), -0.3e-3) / model.full_scale(parameters(), 0.0) == pytest.approx(1 - 0.3e-3 / 0.15, rel=1e-12)


def test_finite_gain_moves_the_full_scale_by_the_gate_shift_over_the_gain():
    # vgate 0.1 V below where the offset was taken needs 10 uV more at vsense with a gain of 1e4
    lower = parameters(gain=1e4, vgate_run=1.1)
    assert model.full_scale(lower, 0.0) / model.full_scale(parameters(), 0.0) == pytest.approx(1 + 1e-5 / 0.15, rel=1e-9)
    higher = parameters(gain=1e4, vgate_run=1.3)
    assert model.full_scale(higher, 0.0) / model.full_scale(parameters(), 0.0) == pytest.approx(1 - 1e-5 / 0.15, rel=1e-9)


def test_loop_gain_is_transconductor_gain_times_feedback():
    assert parameters(gain=2e4, feedback=0.55).loop_gain == pytest.approx(1.1e4)


# Trim DAC and search

def test_trim_offset_at_the_ends_and_the_fixed_code():
    p = parameters(offset_mid=0.1e-3)
    assert model.trim_offset(p, p.offset_mid, 0) == pytest.approx(0.1e-3 + 15.5 * LSB)
    assert model.trim_offset(p, p.offset_mid, 31) == pytest.approx(0.1e-3 - 15.5 * LSB)
    assert model.trim_offset(p, p.offset_mid, 16) == pytest.approx(0.1e-3 - 0.5 * LSB)


def test_trim_cell_error_moves_only_the_codes_with_its_bit():
    cells = np.zeros(31)
    cells[15:] = 0.1  # the sixteen cells of bit 4
    assert model.trim_offset(parameters(), 0.0, 15, cells) == pytest.approx(1.3 * LSB)
    assert model.trim_offset(parameters(), 0.0, 16, cells) == pytest.approx(-1.3 * LSB)
    assert model.trim_offset(parameters(), 0.0, 3, cells) - model.trim_offset(parameters(), 0.0, 2, cells) == pytest.approx(-LSB)


def search(offset_mid, threshold=0.0):
    p = parameters()
    code = model.search(p, np.array([offset_mid]), np.zeros((1, 31)), np.array([p.half_step]), np.array([[threshold] * 5]))
    return int(code[0]), float(model.trim_offset(p, offset_mid, code[0]))


def test_search_finds_a_known_code_and_residual():
    # 2.0 mV from mid-range is 6.25 LSB, so code 15.5 + 6.25 rounds to 22 and leaves -0.08 mV
    code, residual = search(2.0e-3)
    assert code == 22
    assert residual == pytest.approx(-0.08e-3, abs=1e-12)


@pytest.mark.parametrize("past", [0.4, 0.6])
@pytest.mark.parametrize("sign", [1, -1])
def test_search_rounds_to_the_nearer_code(past, sign):
    # An offset `past` LSB beyond the one that code 20 trims, in either direction
    offset = (20 - 15.5 + sign * past) * LSB
    code, residual = search(offset)
    nearer = 20 + sign * (past > 0.5)
    assert code == nearer
    assert abs(residual) == pytest.approx(min(past, 1 - past) * LSB, rel=1e-9)


def test_search_stops_at_the_end_of_the_range():
    assert search(10e-3)[0] == 31
    assert search(-10e-3)[0] == 0


def test_latch_threshold_shifts_the_decision():
    # 0.4 LSB past code 20: code 21 is 0.1 LSB short of being kept, and code 20 is kept by 0.9 LSB
    offset = (20 - 15.5 + 0.4) * LSB
    assert search(offset, threshold=0.0)[0] == 20
    assert search(offset, threshold=-0.2 * LSB)[0] == 21
    assert search(offset, threshold=0.8 * LSB)[0] == 20
    assert search(offset, threshold=1.0 * LSB)[0] == 19


# Linearity

def test_zero_mismatch_gives_zero_inl_and_dnl():
    dnl, inl = model.linearity(currents())
    assert np.allclose(dnl, 0, atol=1e-12) and np.allclose(inl, 0, atol=1e-12)


def test_weighted_taps_cancel_threshold_shifts():
    shift = np.array([[3e-3, -2e-3, 1e-3, 0, 4e-3, -1e-3, 2e-3, -3e-3]])
    assert np.allclose(currents(shift=shift)[0], 0.15 * np.arange(256) / 3000, rtol=1e-12, atol=1e-15)


def test_tap_weight_error_with_shifts_gives_the_hand_result():
    # Code 3: branches 0 and 1, tap of branch 1 10 % strong, its threshold 3 mV high
    switch = UNIT_SWITCH * 2.0 ** np.arange(8)
    switch[1] *= 1.1
    shift = np.zeros((1, 8))
    shift[0, 1] = 3e-3
    mean = 2.2 * 3e-3 / 3.2
    expected = (1 * (0.15 + mean) + 2 * (0.15 + mean - 3e-3)) / 3000
    assert currents(shift=shift, switch=switch)[0, 3] == pytest.approx(expected, rel=1e-12)


def test_gate_resistance_halves_a_lone_threshold_shift():
    # Branch 0 alone with 1/gm equal to its 3 kOhm: the source follows half of the gate
    p = parameters(gate_ohm=3000.0 / 2.0 ** np.arange(8), switch_siemens=np.full(8, 1e-12))
    shift = np.zeros(8)
    shift[0] = 2e-3
    assert currents(p, shift=shift, sense=0.15)[0, 1] == pytest.approx(0.15 / 3000, rel=1e-6)
    assert model.gate_resistance(p.ports, 2.0 ** np.arange(8), 0.5) == pytest.approx(3000.0 / 2.0 ** np.arange(8), rel=1e-9)


def test_msb_resistor_error_gives_the_known_carry_step():
    # Every MSB unit 1 % more conductive; the network is linear in the resistance, so the branch gains 1 / 0.99
    change = np.zeros(255)
    change[127:] = 0.01 / 3000
    dnl, inl = model.linearity(currents(change=change))
    gain = 1 / 0.99
    lsb = (127 + 128 * gain) / 255
    assert dnl[0, 127] == pytest.approx((128 * gain - 127) / lsb - 1, rel=1e-9)
    assert inl[0, 128] == pytest.approx(128 * gain / lsb - 128, rel=1e-9)


# Strap network

def drawn_branch(path, branch):
    """The ideal bank with one branch replaced by its drawn network."""
    ports, across = model.ideal_ports(3000.0)
    network = straps.build(straps.read_layout(path))
    drawn, drawn_across = straps.ports(network, 3000.0, branches=[branch])
    chosen = [branch, 8 + branch]
    ports[np.ix_(chosen, chosen)] = drawn
    owner = np.repeat(np.arange(8), [2 ** k for k in range(8)])
    across[owner == branch] = 0
    across[np.ix_(owner == branch, chosen)] = drawn_across
    return parameters(ports=ports, across=across)


def test_added_resistance_lowers_the_branch_current_by_a_known_amount(tmp_path):
    # One unit with 12.5 Ohm of met1 to its source and 8.5 Ohm of via and met2 to vss. With the tap
    # label at the source, the loop holds 150 mV across 3021 Ohm; with the label on the unit's head,
    # across the unit and the vss part alone.
    path, _ = single(tmp_path)
    at_source = currents(drawn_branch(path, 0))[0, 1]
    assert at_source == pytest.approx(0.15 / (3000 + 12.5 + 2.25 + 6.25), rel=1e-9)
    assert at_source / (0.15 / 3000) - 1 == pytest.approx(-21.0 / 3021.0, rel=1e-6)
    (tmp_path / "head").mkdir()
    path, _ = single(tmp_path / "head", tap_end=False)
    at_head = currents(drawn_branch(path, 0))[0, 1]
    assert at_head == pytest.approx(0.15 / (3000 + 2.25 + 6.25), rel=1e-9)


def test_kelvin_return_on_the_msb_ground_holds_its_current():
    # 1 Ohm of ground under bit 7 alone, with the Kelvin port on it
    ports, across = model.ideal_ports(3000.0)
    plain = ports.copy()
    plain[np.ix_([7, 15], [7, 15])] += 1.0
    tied = np.pad(ports, ((0, 1), (0, 1)))
    tied[np.ix_([7, 15, 16], [7, 15, 16])] += 1.0
    lost = currents(parameters(ports=plain))
    held = currents(parameters(ports=tied, across=np.pad(across, ((0, 0), (0, 1)))))
    assert lost[0, 128] == pytest.approx(0.15 / (3000 / 128 + 1), rel=1e-9)
    assert held[0, 128] == pytest.approx(128 * 0.15 / 3000, rel=1e-9)
    assert held[0, 127] == pytest.approx(127 * 0.15 / 3000, rel=1e-9)


def test_kelvin_return_reads_the_drawn_vss_strap(tmp_path):
    # The unit of single(), with vref referred to a point 3.75 Ohm up its 8.5 Ohm vss strap
    network = straps.build(straps.read_layout(kelvin(tmp_path)))
    drawn, drawn_across = straps.ports(network, 3000.0, branches=[0], kelvin=True)
    ports, across = model.ideal_ports(3000.0)
    ports, across = np.pad(ports, ((0, 1), (0, 1))), np.pad(across, ((0, 0), (0, 1)))
    chosen = [0, 8, 16]
    ports[np.ix_(chosen, chosen)] = drawn
    across[0] = 0
    across[np.ix_([0], chosen)] = drawn_across
    assert currents(parameters(ports=ports, across=across))[0, 1] == pytest.approx(0.15 / (3021 - 3.75), rel=1e-9)


def test_unit_weights_follow_an_exact_solution(tmp_path):
    # A unit's first-order weight against the network solved again with that unit 1 % more conductive
    path, _, _ = line(tmp_path)
    network = straps.build(straps.read_layout(path))
    ports, across = straps.ports(network, 3000.0, branches=[6])
    for unit in (0, 31, 63):
        resistance = np.full(64, 3000.0)
        resistance[unit] /= 1.01
        exact = straps.ports(network, resistance, branches=[6])[0]
        predicted = ports - np.outer(across[unit], across[unit]) * 0.01 / 3000
        assert np.allclose(predicted, exact, rtol=0, atol=1e-3 * np.max(np.abs(exact - ports)))
    # Units near the fed end carry more of the current, so they weigh more
    assert across[0, 1] > across[63, 1]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.drawn_bank(tmp_path / "sense_bank.gds", 3000.0)


def test_missing_strap_fails(tmp_path):
    # The met1 strap from the unit to the source and the tap label is left out
    path, _ = single(tmp_path)
    library = gdstk.read_gds(str(path))
    cell = library.cells[0]
    strap = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (68, 20)
             and np.ptp(polygon.points[:, 0]) > 50]
    assert len(strap) == 1
    cell.remove(strap[0])
    library.write_gds(str(path))
    with pytest.raises(measure.MeasureError):
        model.drawn_bank(path, 3000.0)


def test_bank_without_every_branch_fails(tmp_path):
    path, _ = single(tmp_path)
    with pytest.raises(measure.MeasureError):
        model.drawn_bank(path, 3000.0)


def test_carry_steps_from_the_currents_at_their_codes():
    lsb = 50e-6
    current = {0: 0.0, 63: 63 * lsb, 64: 64.2 * lsb, 127: 127.2 * lsb, 128: 127.9 * lsb, 255: 255 * lsb}
    steps = model.carry_steps([current[code] for code in model.STEP_CODES])
    assert steps == pytest.approx([0.2, -0.3], abs=1e-9)


def test_linearity_refuses_a_falling_current():
    with pytest.raises(measure.MeasureError):
        model.linearity(-np.arange(256.0))


# Worst cases over the samples

def result(residual, inl_peak, dnl_peak):
    samples = len(residual)
    dnl = np.zeros((samples, 255))
    inl = np.zeros((samples, 256))
    dnl[:, 127] = dnl_peak
    inl[:, 128] = inl_peak
    return {"residual": np.array(residual), "codes": np.zeros(samples, dtype=int), "outside": np.zeros(samples, dtype=bool),
            "dnl": dnl, "inl": inl}


def test_figures_pick_the_largest_magnitude_in_either_order():
    residual, inl, dnl = [-0.25e-3, 0.1e-3, 0.2e-3], [0.3, 0.1, -0.6], [-0.5, 0.2, 0.4]
    first = model.figures(result(residual, inl, dnl))
    second = model.figures(result(residual[::-1], inl[::-1], dnl[::-1]))
    for figures in (first, second):
        assert figures["residual_max_mv"] == pytest.approx(0.25)
        assert figures["inl_max_lsb"] == pytest.approx(0.6)
        assert figures["dnl_max_lsb"] == pytest.approx(0.5)


def test_figures_count_the_yield():
    figures = model.figures(result([0.1e-3, 0.7e-3, 0.2e-3, 0.35e-3], [0.1, 0.1, 0.1, 1.2], [0.1, 0.1, 0.9, 0.1]))
    assert figures["yield_residual_pct"] == pytest.approx(75)
    assert figures["yield_dnl_pct"] == pytest.approx(75)
    assert figures["yield_residual_stretch_pct"] == pytest.approx(50)
    assert figures["yield_inl_stretch_pct"] == pytest.approx(75)
    assert figures["yield_pct"] == pytest.approx(50)
    assert figures["yield_all_pct"] == pytest.approx(25)


def test_worst_of_each_row():
    assert np.allclose(model.worst([[0.2, -0.7, 0.5], [0.9, -0.1, 0.0]]), [0.7, 0.9])
    assert np.allclose(model.worst([[0.5, -0.7, 0.2], [0.0, -0.1, 0.9]]), [0.7, 0.9])


# Mismatch samples

def test_no_mismatch_gives_the_same_residual_everywhere():
    p = parameters(offset_mid=2.0e-3)
    outcome = model.monte_carlo(p, samples=50)
    assert np.all(outcome["codes"] == 22)
    assert np.allclose(outcome["residual"], -0.08e-3, atol=1e-12)
    assert np.allclose(outcome["inl"], 0, atol=1e-9) and not np.any(outcome["outside"])


def test_quantisation_alone_stays_within_half_an_lsb():
    # An integration gain this high leaves no decision noise
    outcome = model.monte_carlo(parameters(pretrim_sigma=1e-3, integration_gain=1e9), samples=2000)
    inside = ~outcome["outside"]
    assert np.max(np.abs(outcome["residual"][inside])) <= 0.5 * LSB * (1 + 1e-9)
    assert np.max(np.abs(outcome["residual"][inside])) > 0.45 * LSB


def test_a_wide_offset_falls_outside_the_trim_range():
    outcome = model.monte_carlo(parameters(pretrim_sigma=5.12e-3), samples=4000)
    # 16 LSB is one sigma here, so about 32 % of the samples are out of reach
    assert np.mean(outcome["outside"]) == pytest.approx(0.317, abs=0.03)
    assert np.all(np.abs(outcome["residual"][outcome["outside"]]) > 0.5 * LSB)


def test_unit_mismatch_gives_the_expected_carry_spread():
    p = parameters(body_sigma=0.006, head_sigma=0.0)
    steps = model.monte_carlo(p, samples=4000)["dnl"][:, 127]
    # The 127 to 128 step compares 128 units with 127, each 0.6 % of an LSB: sigma 0.6 % x sqrt(255)
    assert np.std(steps) == pytest.approx(0.006 * 2800 / 3000 * math.sqrt(255), rel=0.05)


# Noise

def test_output_density_gives_the_output_noise():
    p = parameters(noise_density=np.linspace(60e-9, 10e-9, 41))
    figures = model.spectrum_figures(p.noise_frequency, model.output_density(p))
    assert figures[-1] == pytest.approx(model.output_noise(p), rel=1e-9)


def test_spot_densities_of_a_known_spectrum():
    frequency = np.logspace(3, 7, 41)
    density = 1e-9 * np.sqrt(1 + 1e5 / frequency)
    figures = model.spectrum_figures(frequency, density)
    assert figures[:3] == pytest.approx([1e-9 * math.sqrt(101), 1e-9 * math.sqrt(2), 1e-9 * math.sqrt(1.1)], rel=1e-9)


@pytest.mark.parametrize("values, worst", [([110.0, 95.0], 0.10), ([90.0, 105.0], -0.10), ([100.0, 100.0], 0.0)])
def test_noise_comparison_takes_the_worst_in_either_order(values, worst):
    references = [100.0, 100.0]
    assert model.worst_difference(values, references, relative=True) == pytest.approx(worst)
    assert model.worst_difference(values[::-1], references, relative=True) == pytest.approx(worst)
    # Swapping model and bench keeps the worst figure, with its sign and the other reference
    swapped = model.worst_difference(references, values, relative=True)
    assert abs(swapped) == pytest.approx(max(abs(100 / v - 1) for v in values))


def test_comparison_refuses_unequal_lists():
    with pytest.raises(measure.MeasureError):
        model.worst_difference([1.0, 2.0], [1.0], relative=True)
    with pytest.raises(measure.MeasureError):
        model.worst_difference([1.0], [0.0], relative=True)


def test_output_noise_of_a_flat_density():
    density, gain = 20e-9, 0.085
    p = parameters(noise_density=np.full(41, density), transfer=np.full(41, gain))
    band = 1e7 - 1e3
    resistors = 4 * model.BOLTZMANN * 300.15 * 255 / 3000
    assert model.output_noise(p) == pytest.approx(math.sqrt(density ** 2 * gain ** 2 * band + resistors * band), rel=1e-3)


def test_decision_noise_of_a_flat_density_is_its_average_over_the_integration():
    density = 20e-9
    p = parameters(noise_density=np.full(41, density), integration_gain=1e12)
    # White noise averaged over T has variance density^2 / (2 T); the band ends cut about 1 %
    assert model.decision_noise(p) == pytest.approx(density / math.sqrt(2 * model.INTEGRATION_S), rel=0.02)


def test_decision_noise_adds_the_sampled_kt_over_c():
    p = parameters(noise_density=np.full(41, 1e-15), integration_gain=300.0, gm=150e-6)
    capacitance = 150e-6 * model.INTEGRATION_S / 300.0
    expected = math.sqrt(2 * model.BOLTZMANN * 300.15 / capacitance) / 300.0
    assert model.decision_noise(p) == pytest.approx(expected, rel=1e-3)


# Simulation output

def test_values_reads_the_last_printed_number():
    text = "unit_ohm = 2.9e+03\nNote: something\nunit_ohm = 2.9955e+03\ngain                =  3.5e+04 at= 1\n"
    assert model.values(text, ["unit_ohm", "gain"]) == {"unit_ohm": 2995.5, "gain": 35000.0}


def test_values_refuses_a_missing_name():
    with pytest.raises(model.SimulationError):
        model.values("unit_ohm = 2995.5\n", ["unit_ohm", "head_ohm"])


@pytest.mark.parametrize("word", ["nan", "inf", "2.99x3", "failed"])
def test_values_refuses_a_garbled_number(word):
    with pytest.raises(model.SimulationError):
        model.values(f"unit_ohm = {word}\n", ["unit_ohm"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_simulate_reads_a_deck_and_refuses_a_failed_one(tmp_path):
    good = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert model.simulate(tmp_path, "good", good, ["half"])["half"] == pytest.approx(0.75)
    broken = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet half = v(nothing)\nprint half\n.endc\n.end\n"
    with pytest.raises(model.SimulationError):
        model.simulate(tmp_path, "broken", broken, ["half"])


def test_simulate_keeps_the_log_of_a_deck_that_timed_out(tmp_path, monkeypatch):
    def slow(*args, **kwargs):
        raise model.subprocess.TimeoutExpired(args[0], 300, output=b"Note: Starting dynamic gmin stepping\n", stderr=None)
    monkeypatch.setattr(model.subprocess, "run", slow)
    with pytest.raises(model.SimulationError, match="longer than 5 minutes"):
        model.simulate(tmp_path, "bank", "bank\n.end\n", ["mean"])
    assert (tmp_path / "bank.log").read_text() == "Note: Starting dynamic gmin stepping\n"


def test_environment_must_be_complete():
    with pytest.raises(measure.MeasureError):
        model.environment_from({"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h.spice"})


# Netlist and kit

NETLIST = """* cells
.subckt branch_switch avdd vss enable enable_b vgate gate tap vsense weight=1
XMT tap enable vsense vss sky130_fd_pr__nfet_g5v0d10v5 w={2*weight} l=0.5 nf={weight}
+ ad={0.58*weight}
.ends branch_switch
.subckt strongarm avdd vss inp inm clk out out_b
XM1 a inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
.ends strongarm
"""


def bank_netlist(fingers=lambda k: 2 ** k, unit="X0 top0 vss vss sky130_fd_pr__res_high_po_1p41 l=11.8 mult=1"):
    lines = [".subckt sense_bank iout vss avdd vcasc drain vss_sense " + " ".join(f"gate{k}" for k in range(7, -1, -1))
             + " " + " ".join(f"tap{k}" for k in range(7, -1, -1)), unit]
    for k in range(8):
        for finger in range(fingers(k)):
            lines.append(f"X{k}_{finger} drain gate{k} source{k} source{k} sky130_fd_pr__nfet_g5v0d10v5 "
                         f"ad=4.6 pd=32.6 as=4.6 ps=32.6 w=16 l=1")
    for finger in range(3):
        lines.append(f"XC{finger} drain vcasc iout drain sky130_fd_pr__nfet_g5v0d10v5 "
                     f"ad=2.3 pd=16.3 as=2.3 ps=16.3 w=16 l=0.5")
    lines.append("R182 vss vss_sense sky130_fd_pr__res_generic_m3 w=2 l=2")
    return "\n".join(lines + [".ends sense_bank", ""])


def test_instance_reads_sizes_with_the_weight():
    kind, size = model.instance(NETLIST, "branch_switch", "XMT", {"weight": 8})
    assert kind == "sky130_fd_pr__nfet_g5v0d10v5"
    assert size["w"] == 16 and size["l"] == 0.5 and size["nf"] == 8 and size["ad"] == pytest.approx(4.64)
    assert model.instance(NETLIST, "strongarm", "XM1")[1] == {"w": 8, "l": 1}


def test_instance_refuses_what_is_not_there():
    with pytest.raises(measure.MeasureError):
        model.instance(NETLIST, "strongarm", "XM2")
    with pytest.raises(measure.MeasureError):
        model.instance(NETLIST, "sense_unit2", "X1")
    with pytest.raises(measure.MeasureError):
        model.instance(NETLIST, "branch_switch", "XMT")


def test_kit_parameters_from_the_included_file(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT\n"
                      "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT\n"
                      "+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq\n"
                      "+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  head\n")
    header = f".param mismatch_factor=1\n.include {models}\n"
    kit = model.kit_parameters(header)
    assert kit["sw_mm_sky130_fd_pr__res_high_po"] == pytest.approx(0.0206)
    assert model.threshold_sigma(kit, "sky130_fd_pr__pfet_g5v0d10v5", 280, 3.5) == pytest.approx(0.012 / math.sqrt(980))
    models.write_text(models.read_text().replace("sw_mm_sky130_fd_pr__res_high_po =", "sw_mm_other ="))
    with pytest.raises(measure.MeasureError):
        model.kit_parameters(header)


def test_crossing_of_the_tap_mean():
    gate = np.linspace(1.0, 1.3, 301)
    mean = 0.55 * (gate - 0.9)
    where, slope = model.crossing(gate, mean, 0.15)
    assert where == pytest.approx(0.9 + 0.15 / 0.55) and slope == pytest.approx(0.55)
    with pytest.raises(measure.MeasureError):
        model.crossing(gate, mean, 0.5)


def test_bank_devices_add_up_each_branch():
    unit, branches = model.bank_devices(bank_netlist())
    assert unit == ("sky130_fd_pr__res_high_po_1p41", {"l": 11.8, "mult": 1})
    assert branches[7] == ("sky130_fd_pr__nfet_g5v0d10v5", 2048, 1) and branches[0][1] == 16
    # Unequal branches are read as they are drawn, in either order
    _, uneven = model.bank_devices(bank_netlist(fingers=lambda k: 3 if k == 2 else 1))
    assert uneven[2][1] == 48 and uneven[3][1] == 16


def test_bank_devices_refuse_a_missing_branch_or_unit():
    with pytest.raises(measure.MeasureError):
        model.bank_devices(bank_netlist(fingers=lambda k: 0 if k == 5 else 1))
    with pytest.raises(measure.MeasureError):
        model.bank_devices(bank_netlist(unit="* no unit"))
    with pytest.raises(measure.MeasureError):
        model.bank_devices(bank_netlist(unit="X0 top0 vss vss sky130_fd_pr__res_high_po w=1.41"))
    with pytest.raises(measure.MeasureError):
        model.bank_devices(bank_netlist().replace("gate3 source3", "vss source3", 1))


def test_bank_devices_leave_out_the_cascode_and_the_tie_but_no_other_device():
    _, branches = model.bank_devices(bank_netlist())
    assert branches[7][1:] == (2048, 1) and branches[6][1:] == (1024, 1)
    extra = bank_netlist().replace("R182", "XCD drain avdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nR182")
    with pytest.raises(measure.MeasureError, match="does not know"):
        model.bank_devices(extra)
