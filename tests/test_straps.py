"""Known answers for the strap and contact network."""

import math

import gdstk
import numpy as np
import pytest

from aubris import straps

BODY = 11.8
WIDTH = 1.41


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x, y, count, pitch=0.35, size=0.17):
    for k in range(count):
        centre = x + (k - (count - 1) / 2) * pitch
        box(cell, layer, centre - size / 2, y - size / 2, centre + size / 2, y + size / 2)


def unit(cell, x, top_metal=True, bottom_metal=True, top_licon=True):
    """One res_high_po unit, body from y 0 to 11.8, with li1, mcon and met1 over each head."""
    box(cell, (66, 20), x, -2.5, x + WIDTH, BODY + 2.5)
    box(cell, (66, 13), x, 0, x + WIDTH, BODY)
    centre = x + WIDTH / 2
    for y, licon, metal in ((-1.25, True, bottom_metal), (BODY + 1.25, top_licon, top_metal)):
        if licon:
            for row in range(5):
                cuts(cell, (66, 44), centre, y - 0.72 + row * 0.36, 3, pitch=0.36)
        box(cell, (67, 20), x, y - 1.0, x + WIDTH, y + 1.0)
        cuts(cell, (67, 44), centre, y, 3)
        if metal:
            box(cell, (68, 20), x, y - 1.0, x + WIDTH, y + 1.0)
    return centre


def feed(cell, x, y):
    """NMOS source contacts under li1, with mcon up to met1 at (x, y)."""
    box(cell, (65, 20), x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box(cell, (67, 20), x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    cuts(cell, (66, 44), x, y, 2)
    cuts(cell, (67, 44), x, y, 3)


def label(cell, text, x, y, layer=68):
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=5))


def save(tmp_path, cell, name="bank.gds"):
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def line(tmp_path, count=64, pitch=4.0, strap=1.0, tap_at=None, vss_labels=True):
    """Units in a row under one met1 strap, fed at its left end."""
    cell = gdstk.Cell("sense_bank")
    centres = [unit(cell, k * pitch, top_metal=False) for k in range(count)]
    start = centres[0] - pitch / 2
    y = BODY + 1.25
    box(cell, (68, 20), start - 0.5, y - strap / 2, centres[-1] + 0.5, y + strap / 2)
    feed(cell, start, y)
    tap = start if tap_at is None else tap_at
    label(cell, f"tap{int(math.log2(count))}", tap, y)
    for centre in centres if vss_labels else centres[1:]:
        label(cell, "vss", centre, -1.25)
    return save(tmp_path, cell), start, centres


def expected_line(start, centres, strap):
    """Added resistance of a fed line when every unit carries the same current."""
    positions = [start, *centres]
    count = len(centres)
    drops = np.cumsum([straps.SHEET["met1"] * (b - a) / strap * (count - k) / count
                       for k, (a, b) in enumerate(zip(positions, positions[1:]))])
    return np.mean(drops)


# Uniform line

def test_line_fed_at_one_end_gives_a_third_at_the_end_tap(tmp_path):
    path, start, centres = line(tmp_path)
    network = straps.build(straps.read_layout(path))
    whole = straps.SHEET["met1"] * (centres[-1] + 2.0 - start)
    figures = straps.solve(network, 6, r_unit=1e9)
    assert figures["collector"] == pytest.approx(expected_line(start, centres, 1.0), rel=1e-6)
    assert figures["collector"] == pytest.approx(whole / 3, rel=1e-3)
    assert figures["ground"] == pytest.approx(0, abs=1e-12)


def test_line_of_real_units_stays_near_a_third(tmp_path):
    path, start, centres = line(tmp_path, strap=10.0)
    network = straps.build(straps.read_layout(path))
    whole = straps.SHEET["met1"] * (centres[-1] + 2.0 - start) / 10.0
    assert straps.solve(network, 6)["collector"] == pytest.approx(whole / 3, rel=0.01)


def test_line_tapped_at_the_mean_potential_point_reads_about_zero(tmp_path):
    length = 64 * 4.0
    path, start, centres = line(tmp_path, tap_at=-1.295 + (1 - 1 / math.sqrt(3)) * length)
    network = straps.build(straps.read_layout(path))
    figures = straps.solve(network, 6, r_unit=1e9)
    whole = straps.SHEET["met1"] * length
    assert abs(figures["collector"]) < 0.01 * whole / 3


# Known network

def single(tmp_path, strap=1.0, tap_end=True):
    """One unit, 100 um of met1 to its source and 50 um of met2 to vss."""
    cell, centre = single_cell(strap, tap_end)
    return save(tmp_path, cell), centre


def single_cell(strap=1.0, tap_end=True):
    cell = gdstk.Cell("sense_bank")
    centre = unit(cell, 0.0)
    y = BODY + 1.25
    box(cell, (68, 20), 0, y - strap / 2, centre + 100.5, y + strap / 2)
    feed(cell, centre + 100, y)
    label(cell, "tap0", centre + 100.4 if tap_end else centre, y)
    cuts(cell, (68, 44), centre, -1.25, 2, pitch=0.4, size=0.15)
    box(cell, (69, 20), 0, -1.75, centre + 50.5, -0.75)
    label(cell, "vss", centre + 50, -1.25, layer=69)
    return cell, centre


def test_known_network_gives_its_strap_and_via_resistance(tmp_path):
    path, centre = single(tmp_path)
    figures = straps.solve(straps.build(straps.read_layout(path)), 0)
    assert figures["collector"] == pytest.approx(0.125 * 100 / 1.0, rel=1e-9)
    assert figures["ground"] == pytest.approx(4.5 / 2 + 0.125 * 50 / 1.0, rel=1e-9)
    assert figures["added"] == pytest.approx(12.5 + 2.25 + 6.25, rel=1e-9)


def test_known_network_scales_with_strap_width(tmp_path):
    path, _ = single(tmp_path, strap=2.0)
    figures = straps.solve(straps.build(straps.read_layout(path)), 0)
    assert figures["collector"] == pytest.approx(0.125 * 100 / 2.0, rel=1e-9)


def test_tap_at_the_head_leaves_the_strap_out(tmp_path):
    path, _ = single(tmp_path, tap_end=False)
    figures = straps.solve(straps.build(straps.read_layout(path)), 0)
    assert figures["collector"] == pytest.approx(0, abs=1e-9)


def test_error_in_lsb_at_the_branch_code():
    assert straps.error_lsb(7, 0.030) == pytest.approx(-16384 * 0.030 / (3000 + 128 * 0.030), rel=1e-12)
    assert straps.error_lsb(7, 0.030) == pytest.approx(-0.1636, abs=1e-4)
    assert straps.error_lsb(0, 0.030 * 128) == pytest.approx(-3.84 / 3003.84, rel=1e-12)
    assert straps.error_lsb(3, -0.1) > 0
    assert straps.budget(0) == pytest.approx(3.84)


# Netlist with the network added

EXTRACTED = """* sense_bank, extracted by Magic
.subckt sense_bank iout vss gate0 tap0
X0 tap0 vss vss sky130_fd_pr__res_high_po_1p41 l=11.8
X1 iout gate0 tap0 tap0 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=16 l=1
Cw0 tap0 vss 1.5e-15
Cw1 iout vss 2e-15
.ends sense_bank
"""


def read_resistors(text):
    found = []
    for row in text.splitlines():
        words = row.split()
        if words and words[0].startswith("Rstrap"):
            found.append((words[1], words[2], float(words[3])))
    return found


def test_rewritten_netlist_carries_the_network(tmp_path):
    path, _ = single(tmp_path)
    network = straps.build(straps.read_layout(path))
    (tmp_path / "magic.spice").write_text(EXTRACTED)
    count = straps.rewrite(network, tmp_path / "magic.spice", tmp_path / "pex.spice")
    text = (tmp_path / "pex.spice").read_text()
    lines = text.splitlines()
    assert lines[2] == ".subckt sense_bank iout vss gate0 tap0"
    assert "XR0_0 unit0_0_top unit0_0_bottom vss sky130_fd_pr__res_high_po_1p41 l=11.8" in lines
    assert any(row.startswith("XM0_0 iout gate0 source0 source0 ") for row in lines)
    assert "Cw0 tap0 vss 1.5e-15" in lines and "Cw1 iout vss 2e-15" in lines
    resistors = read_resistors(text)
    assert len(resistors) == count and 0 < count <= 6

    # Solve the written network again: source0 fed, vss held, one unit
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} - {"vss"})
    where = {n: k for k, n in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors + [("unit0_0_top", "unit0_0_bottom", 3000.0)]:
        for first, second in ((a, b), (b, a)):
            if first in where:
                matrix[where[first], where[first]] += 1 / value
                if second in where:
                    matrix[where[first], where[second]] -= 1 / value
    current = np.zeros(len(nodes))
    current[where["source0"]] = 1.0
    voltage = np.linalg.solve(matrix, current)
    assert voltage[where["tap0"]] == pytest.approx(3000 + 12.5 + 2.25 + 6.25, rel=1e-9)


# Kelvin return through a net tie

def kelvin(tmp_path, marker=(8.0, 9.0), sense_label=True):
    """single(), with a met3 line rising from the vss strap 30 um short of its label, a 1 um net tie and a vss_sense pin."""
    cell, centre = single_cell()
    x = centre + 20
    cuts(cell, (69, 44), x, -1.25, 2, pitch=0.4, size=0.2)
    box(cell, (70, 20), x - 0.5, -1.75, x + 0.5, 8.0)
    box(cell, (70, 20), x - 0.5, 8.0, x + 0.5, 9.0)
    if marker:
        box(cell, (70, 13), x - 0.5, marker[0], x + 0.5, marker[1])
    box(cell, (70, 20), x - 0.5, 9.0, x + 0.5, 10.0)
    if sense_label:
        label(cell, "vss_sense", x, 9.5, layer=70)
    return save(tmp_path, cell)


TIED = EXTRACTED.replace("iout vss gate0 tap0", "iout vss vss_sense gate0 tap0").replace(
    "Cw0", "R7 vss vss_sense sky130_fd_pr__res_generic_m3 w=1 l=1\nCw0")


def test_kelvin_node_reads_the_strap_where_the_line_joins_it(tmp_path):
    network = straps.build(straps.read_layout(kelvin(tmp_path)))
    assert [set(tie.sides) for tie in network.ties] == [{"vss", "vss_sense"}]
    sense, heads = straps.kelvin(network, {0: 1e-3})
    assert sense["vss_sense"] == pytest.approx(0.125 * 30 / 1.0 * 1e-3, rel=1e-9)
    assert heads == pytest.approx((4.5 / 2 + 0.125 * 50) * 1e-3, rel=1e-9)
    # The line carries no current, so the branch's figures are those without it
    plain = straps.build(straps.read_layout(single(tmp_path)[0]))
    assert straps.solve(network, 0) == pytest.approx(straps.solve(plain, 0), rel=1e-12)


def test_rewritten_tie_reads_the_kelvin_node(tmp_path):
    network = straps.build(straps.read_layout(kelvin(tmp_path)))
    (tmp_path / "magic.spice").write_text(TIED)
    straps.rewrite(network, tmp_path / "magic.spice", tmp_path / "pex.spice")
    text = (tmp_path / "pex.spice").read_text()
    assert "R7 tie0_vss vss_sense sky130_fd_pr__res_generic_m3 w=1 l=1" in text.splitlines()

    # Solve the written network with the tie as its sheet resistance
    resistors = read_resistors(text) + [("tie0_vss", "vss_sense", 0.047), ("unit0_0_top", "unit0_0_bottom", 3000.0)]
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} - {"vss"})
    where = {n: k for k, n in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        for first, second in ((a, b), (b, a)):
            if first in where:
                matrix[where[first], where[first]] += 1 / value
                if second in where:
                    matrix[where[first], where[second]] -= 1 / value
    current = np.zeros(len(nodes))
    current[where["source0"]] = 1.0
    voltage = np.linalg.solve(matrix, current)
    assert voltage[where["vss_sense"]] == pytest.approx(3.75, rel=1e-9)


def test_kelvin_port_is_the_vss_side_of_the_tie(tmp_path):
    network = straps.build(straps.read_layout(kelvin(tmp_path)))
    resistance, across = straps.ports(network, 3000.0, branches=[0], kelvin=True)
    assert resistance.shape == (3, 3) and across.shape == (1, 3)
    assert resistance[2, 0] == pytest.approx(3.75, rel=1e-9) and resistance[0, 2] == pytest.approx(3.75, rel=1e-9)
    assert np.allclose(resistance[:2, :2], straps.ports(network, 3000.0, branches=[0])[0], rtol=1e-12)
    with pytest.raises(straps.StrapError, match="no net tie"):
        straps.ports(straps.build(straps.read_layout(single(tmp_path)[0])), 3000.0, branches=[0], kelvin=True)


def test_tie_without_its_marker_shorts_the_labels(tmp_path):
    with pytest.raises(straps.StrapError, match="vss and vss_sense are shorted|vss_sense and vss are shorted"):
        straps.build(straps.read_layout(kelvin(tmp_path, marker=None)))


def test_marker_that_covers_no_rectangle_exactly_fails(tmp_path):
    with pytest.raises(straps.StrapError, match="covers 0 met3 rectangles"):
        straps.build(straps.read_layout(kelvin(tmp_path, marker=(8.0, 8.5))))


def test_tie_without_the_vss_sense_label_fails(tmp_path):
    with pytest.raises(straps.StrapError, match="not two labelled nets"):
        straps.build(straps.read_layout(kelvin(tmp_path, sense_label=False)))


def test_netlist_without_the_drawn_tie_fails(tmp_path):
    network = straps.build(straps.read_layout(kelvin(tmp_path)))
    (tmp_path / "magic.spice").write_text(EXTRACTED)
    with pytest.raises(straps.StrapError, match="no net tie"):
        straps.rewrite(network, tmp_path / "magic.spice", tmp_path / "pex.spice")


def test_netlist_tie_that_is_not_drawn_fails(tmp_path):
    path, _ = single(tmp_path)
    network = straps.build(straps.read_layout(path))
    (tmp_path / "magic.spice").write_text(TIED)
    with pytest.raises(straps.StrapError, match="no drawn net tie"):
        straps.rewrite(network, tmp_path / "magic.spice", tmp_path / "pex.spice")


# Missing and garbled inputs

def test_missing_layout_fails(tmp_path):
    with pytest.raises(straps.StrapError, match="missing"):
        straps.read_layout(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "bank.gds").write_bytes(b"not a stream file")
    with pytest.raises(straps.StrapError):
        straps.read_layout(tmp_path / "bank.gds")


def test_head_without_contact_fails(tmp_path):
    cell = gdstk.Cell("sense_bank")
    unit(cell, 0.0, top_licon=False)
    label(cell, "tap0", 0.7, BODY + 1.25)
    label(cell, "vss", 0.7, -1.25)
    with pytest.raises(straps.StrapError, match="no contact|no licon"):
        straps.build(straps.read_layout(save(tmp_path, cell)))


def test_wrong_unit_count_fails(tmp_path):
    path, _, _ = line(tmp_path, count=3)
    with pytest.raises(straps.StrapError, match="units"):
        straps.build(straps.read_layout(path))


def test_unit_off_the_vss_port_fails(tmp_path):
    path, _, _ = line(tmp_path, count=4, vss_labels=False)
    with pytest.raises(straps.StrapError, match="not vss"):
        straps.build(straps.read_layout(path))


def test_missing_netlist_fails(tmp_path):
    path, _ = single(tmp_path)
    network = straps.build(straps.read_layout(path))
    with pytest.raises(straps.StrapError, match="missing"):
        straps.rewrite(network, tmp_path / "none.spice", tmp_path / "pex.spice")


def test_garbled_netlist_fails(tmp_path):
    path, _ = single(tmp_path)
    network = straps.build(straps.read_layout(path))
    (tmp_path / "magic.spice").write_text(EXTRACTED.replace(".ends sense_bank\n", ""))
    with pytest.raises(straps.StrapError, match="subckt"):
        straps.rewrite(network, tmp_path / "magic.spice", tmp_path / "pex.spice")


def test_netlist_with_a_unit_too_many_fails(tmp_path):
    path, _ = single(tmp_path)
    network = straps.build(straps.read_layout(path))
    extra = EXTRACTED.replace("Cw0", "X2 tap0 vss vss sky130_fd_pr__res_high_po_1p41 l=11.8\nCw0")
    (tmp_path / "magic.spice").write_text(extra)
    with pytest.raises(straps.StrapError, match="more units"):
        straps.rewrite(network, tmp_path / "magic.spice", tmp_path / "pex.spice")


def test_lanes_only_add_resistance_across_a_strap(tmp_path):
    path, _ = single(tmp_path, strap=4.0)
    layout = straps.read_layout(path)
    line = straps.solve(straps.build(layout), 0)["collector"]
    assert straps.solve(straps.build(layout, lane=10.0), 0)["collector"] == pytest.approx(line, rel=1e-9)
    lanes = straps.solve(straps.build(layout, lane=0.5), 0)["collector"]
    assert line < lanes < 1.2 * line


def test_whole_port_takes_its_strap_out(tmp_path):
    path, _ = single(tmp_path)
    figures = straps.solve(straps.build(straps.read_layout(path), whole={"vss"}), 0)
    assert figures["ground"] == pytest.approx(4.5 / 2, rel=1e-9)


# Parallel fingers

def test_merge_fingers_joins_either_orientation_and_keeps_the_first_name():
    lines = [
        "* bank",
        "XM7_0 drain gate7 source7 body7 sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=1",
        "XM7_1 source7 gate7 drain body7 sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=1",
        "XM7_2 drain gate7 source7 body7 sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.29 as=4.64 ps=32.58 w=16 l=1",
        "XM7_3 source7 gate7 drain body7 sky130_fd_pr__nfet_g5v0d10v5 ad=4.64 pd=32.58 as=2.32 ps=16.29 w=16 l=1",
        "XM7_4 drain gate7 source7 body7 sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=1",
        "XR7_0 unit7_0_top unit7_0_bottom vss sky130_fd_pr__res_high_po_1p41 l=11.8",
        "XM0_0 drain gate0 source0 body0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1",
    ]
    merged = straps.merge_fingers(lines)
    assert merged[0] == "* bank"
    assert merged[1] == ("XM7_0 drain gate7 source7 body7 sky130_fd_pr__nfet_g5v0d10v5 "
                         "ad=2.32 as=2.32 pd=16.29 ps=16.29 w=16 l=1 m=3 mult=3")
    assert merged[2] == ("XM7_2 drain gate7 source7 body7 sky130_fd_pr__nfet_g5v0d10v5 "
                         "ad=2.32 as=4.64 pd=16.29 ps=32.58 w=16 l=1 m=2 mult=2")
    assert merged[3].startswith("XR7_0 ")
    assert merged[4].endswith("w=16 l=1") and merged[4].startswith("XM0_0 ")
    assert len(merged) == 5


def test_merge_fingers_keeps_other_nets_and_lengths_apart():
    lines = [
        "XA drain vcasc iout drain sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5",
        "XB drain vcasc iout drain sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=1",
        "XC drain vcasc out drain sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5",
    ]
    assert [line.split()[0] for line in straps.merge_fingers(lines)] == ["XA", "XB", "XC"]
    assert not any("m=" in line for line in straps.merge_fingers(lines))


def test_merge_fingers_refuses_a_device_it_cannot_scale():
    with pytest.raises(straps.StrapError):
        straps.merge_fingers(["XA d g s b sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=2",
                              "XB d g s b sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=2"])
