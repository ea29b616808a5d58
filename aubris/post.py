"""Print a bench's figures from the files that its deck wrote in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(where)


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def code_currents(where):
    """The sink current at each of the 256 codes, in code order."""
    table = measure.read_table(where / "dnl.txt", ["v-sweep", "sink"])
    codes, currents = table["v-sweep"][0], measure.single(table, "sink")
    whole = np.abs(codes - np.round(codes)) < 1e-6
    currents = currents[whole][np.argsort(codes[whole])]
    if len(currents) != 256:
        raise measure.MeasureError(f"{where / 'dnl.txt'} holds {len(currents)} codes, not 256")
    return currents


def dnl(where):
    currents = code_currents(where)
    steps = measure.dnl(currents)
    value, index = measure.worst(steps)
    show("max_lsb", abs(value))
    show("worst_step", index + 1)
    show("step_64_lsb", steps[63])
    show("step_128_lsb", steps[127])
    show("step_129_lsb", steps[128])
    show("inl_lsb", abs(measure.worst(measure.inl(currents))[0]))
    show("fs_ma", 1e3 * currents[-1])


COMP_LOW = 0.7
COMP_HIGH = 5.0


def comp(where):
    table = measure.read_table(where / "comp.txt", ["pin", "current", "drains", "gate"])
    pin, current, drains, gate = (measure.single(table, name) for name in ("pin", "current", "drains", "gate"))
    show("dev_pct", abs(measure.compliance_pct(pin, current, low=COMP_LOW, high=COMP_HIGH)))

    # Motion of the drains and vgate over the pin's range
    show("drain_motion_mv", 1e3 * measure.motion(pin, drains, COMP_LOW, COMP_HIGH))
    show("gate_motion_mv", 1e3 * measure.motion(pin, gate, COMP_LOW, COMP_HIGH))
    show("drain_0v7_v", measure.at_voltage(pin, drains, COMP_LOW, tolerance=1e-6))


def loop(where):
    for code in (1, 255):
        table = measure.read_table(where / f"loop{code}.txt", ["frequency", "closed"])
        real, imaginary = table["closed"]
        margin, crossing = measure.phase_margin(table["frequency"][0], measure.loop_gain(real + 1j * imaginary))
        show(f"pm{code}_deg", margin)
        show(f"ugf{code}_mhz", crossing / 1e6)
        yield margin


CASC_CODES = (1, 128, 255)


def transient_fallback(where):
    """Refuse a run in which an operating point came from ngspice's transient fallback, which need not be settled."""
    log = where / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"{log}: missing")
    if "Transient op started" in log.read_text(errors="replace"):
        raise measure.MeasureError("an operating point fell back to ngspice's transient op, so the loop was linearized off its DC point")


def casc_response(where, name, code):
    """Frequency, closed-loop response and vref_por over the reference, from one file of benches/casc_loop.sp."""
    path = where / f"{name}{code}.txt"
    table = measure.read_table(path, ["frequency", "closed", "source"])
    if len(table["closed"]) != 2 or len(table["source"]) != 2:
        raise measure.MeasureError(f"{path} holds no real and imaginary parts")
    (real, imaginary), (source_real, source_imaginary) = table["closed"], table["source"]
    return table["frequency"][0], real + 1j * imaginary, source_real + 1j * source_imaginary


def casc_loop(where):
    transient_fallback(where)
    margins, side_errors, probe_errors = [], [], []
    for code in CASC_CODES:
        frequency, driven, driven_source = casc_response(where, "casc_loop", code)
        probed_frequency, probed, probed_source = casc_response(where, "casc_probe", code)
        if not np.array_equal(frequency, probed_frequency):
            raise measure.MeasureError(f"the two runs at code {code} have other frequencies")

        # The reference's own response, with every path that bypasses it taken out
        closed, _ = measure.separate_paths(driven, driven_source, probed, probed_source)
        gain = measure.loop_gain(closed)
        show(f"gain{code}_low", abs(gain[0]))

        # A loop whose gain never reaches 1 is stable whatever its phase
        if np.max(np.abs(gain)) < 1:
            print(f"code {code}: loop gain at most {np.max(np.abs(gain)):.3g}, no unity crossing", flush=True)
            continue
        margin, crossing = measure.phase_margin(frequency, gain)

        # Margins read from each run alone, against the separated one
        through_reference, _ = measure.phase_margin(frequency, measure.loop_gain(driven))
        through_probe, _ = measure.phase_margin(frequency, measure.loop_gain(probed))
        print(f"code {code}: {margin:.2f} deg at {crossing / 1e6:.3g} MHz; from vref_por alone {through_reference:.2f} deg, "
              f"from the probe alone {through_probe:.2f} deg", flush=True)
        show(f"pm{code}_deg", margin)
        show(f"ugf{code}_mhz", crossing / 1e6)
        margins.append(margin)
        side_errors.append(through_reference - margin)
        probe_errors.append(through_probe - margin)
    if not margins:
        raise measure.MeasureError("the cascode's loop gain stays below 1 at every code")
    show("pm_deg", min(margins))
    show("vref_por_error_deg", measure.worst(side_errors)[0])
    show("probe_error_deg", measure.worst(probe_errors)[0])


LSB = 50e-6
TRIM_LSB_MV = 0.32
CODE_BITS = [f"code{k}" for k in range(7, -1, -1)]


def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise measure.MeasureError(f"SIGNOFF_{name} is not set")
    return float(value)


def full_scale(time, sink, replica, finish):
    """Code-255 current over the 0.8 us before finish less 0.1 us, and its error in percent against 255 x the replica's current."""
    full = measure.mean_between(time, sink, finish - 0.9e-6, finish - 0.1e-6)
    expected = 255 * measure.mean_between(time, replica, finish - 0.9e-6, finish - 0.1e-6)
    if not expected > 0:
        raise measure.MeasureError(f"the unit resistor's replica carries {expected / 255:.3g} A")
    return full, 100 * (full - expected) / expected


def top(where):
    names = ["source", "ready", "sink", "supply", "replica"]
    table = measure.read_table(where / "top.txt", ["time", *names, "trim4", "trim3", "trim2", "trim1", "trim0", *CODE_BITS])
    time = table["time"][0]
    source, ready, sink, supply, replica = (measure.single(table, name) for name in names)
    start = measure.first_crossing(time, source, min(2.97, corner_value("VDD")) - 1e-6)
    show("start_us", 1e6 * start)

    # Read the code schedule from the bench's own code bus
    steps = measure.code_steps(time, [measure.single(table, name) for name in CODE_BITS], 0.5 * corner_value("DVDD"))
    if steps[0][1] != 128 or len(steps) < 2:
        raise measure.MeasureError(f"the run starts at code {steps[0][1]} with {len(steps) - 1} steps, not at 128 with steps")
    if 255 not in [code for _, code in steps[1:]]:
        raise measure.MeasureError("the run never steps to code 255")
    ends = [begin for begin, _ in steps[1:]] + [float(time[-1])]
    first = steps[1][0]

    # Power-up: ready asserted and the code-128 current within 1 % of its final value
    released = measure.first_crossing(time, ready, 0.5 * max(ready))
    final = measure.mean_between(time, sink, first - 1.9e-6, first - 0.1e-6)
    steady = measure.settled(time, sink, final, 0.01 * final, start, first - 0.1e-6)
    show("ready_us", 1e6 * (max(released, steady) - start))
    show("trim_code", trim_code(table, 0.5 * max(ready)))
    show("i128_ma", 1e3 * final)
    show("iq_ua", 1e6 * measure.mean_between(time, supply, first - 1.9e-6, first - 0.1e-6))

    # Full scale against the unit resistor of this run, at the end of the first code-255 step
    finish = next(end for (_, code), end in zip(steps, ends) if code == 255)
    full, error = full_scale(time, sink, replica, finish)
    show("fs_ma", 1e3 * full)
    show("fs_error_pct", error)

    # Peak of every step, up and down, and its overshoot in LSB above the higher of the two settled levels
    settled_levels = [measure.mean_between(time, sink, end - 0.6e-6, end - 0.1e-6) for end in ends]
    for k in range(1, len(steps)):
        (begin, code), finish = steps[k], ends[k]
        previous = steps[k - 1][1]
        chosen = (time >= begin) & (time < finish)
        if not np.any(chosen):
            raise measure.MeasureError(f"no samples in the step to code {code} at {1e6 * begin:.4g} us")
        peak = float(max(sink[chosen]))
        show(f"peak{k}_{previous}_to_{code}_ma", 1e3 * peak)
        show(f"overshoot{k}_{previous}_to_{code}_lsb", (peak - max(settled_levels[k - 1], settled_levels[k])) / LSB)


def trim_code(table, high, when=None):
    """The trim code that the logic drives at a given time, by default at the end of the run."""
    bits = ["trim4", "trim3", "trim2", "trim1", "trim0"]
    missing = [name for name in bits if name not in table]
    if missing:
        raise measure.MeasureError(f"no column {missing[0]}")
    if when is None:
        levels = [table[name][0][-1] for name in bits]
    else:
        time = table["time"][0]
        if not time[0] <= when <= time[-1]:
            raise measure.MeasureError(f"{when:.3g} s is outside the run")
        levels = [np.interp(when, time, table[name][0]) for name in bits]
    return sum(int(level > high) << (4 - k) for k, level in enumerate(levels))


def cal(where):
    bits = ["trim4", "trim3", "trim2", "trim1", "trim0"]
    table = measure.read_table(where / "cal.txt", ["time", "ready", "error", *bits])
    time = table["time"][0]
    ready = measure.single(table, "ready")
    measure.first_crossing(time, ready, 0.5 * max(ready))
    error = measure.mean_between(time, measure.single(table, "error"), 23e-6, 24e-6)
    code = trim_code(table, 0.5 * corner_value("DVDD"))
    show("residual_mv", abs(1e3 * error))
    show("residual_signed_mv", 1e3 * error)
    show("trim_code", code)
    # The trim LSB follows the input pair's gm, so its nominal value serves for this estimate
    show("pretrim_estimate_mv", 1e3 * error + (code - 15.5) * TRIM_LSB_MV)


def switch_replacements(where):
    """Fully-on switches whose channel noise the kit gives wrong, each with a resistor in its own path."""
    names = ["tap_gds", "gate_n_gds", "gate_p_gds", "tap_line", "line"]
    table = measure.read_table(where / "switches.txt", ["index", *names])
    tap, gate_n, gate_p, tap_line, line = (measure.single(table, name) for name in names)
    replacements = {}
    for k in range(8):
        switch = f"m.xcore.xswitch{k}"
        replacements[f"{switch}.xmt.msky130_fd_pr__nfet_g5v0d10v5"] = (
            (f"r.xcore.xswitch{k}.rt", "thermal"), 1 / (tap[k] * tap_line[k]), ())
        replacements[f"{switch}.xmgn.msky130_fd_pr__nfet_g5v0d10v5"] = (
            (f"r.xcore.xswitch{k}.rg", "thermal"), 1 / ((gate_n[k] + gate_p[k]) * line[k]),
            (f"{switch}.xmgp.msky130_fd_pr__pfet_g5v0d10v5",))
    return replacements


def drain_resistance(width_um, fingers):
    """Drain resistance of an nfet_g5v0d10v5 as the PDK's subcircuit sets it: rsh x nrd."""
    return (89.1 * fingers / width_um + 443.5) * 0.14 / width_um


def drain_replacements(where, unknown):
    """Every other device with a bad channel term, estimated through its own drain resistance."""
    names = [line.strip() for line in Path("benches/noise_devices.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    table = measure.read_table(where / "devices.txt", None)
    replacements = {}
    for device in unknown:
        if device not in names:
            raise measure.MeasureError(f"{device} has a bad channel term and is not among the queried devices")
        k = names.index(device)
        gds, width, fingers = (float(table[f"{key}_{k}"][0][0]) for key in ("gds", "w", "nf"))
        if not gds > 0 or not width > 0 or not fingers >= 1:
            raise measure.MeasureError(f"{device}: gds {gds:.3g}, w {width:.3g}, nf {fingers:.3g}")
        # The channel and the drain resistance are in series, so their output densities scale as their resistances
        replacements[device] = ((device, "rd"), 1 / (gds * drain_resistance(1e6 * width, fingers)), ())
    return replacements


def group(device):
    parts = device.split(".")
    if len(parts) < 3 or parts[1] != "xcore":
        return "bench"
    block = parts[2]
    if device.startswith("d."):
        return "wells"
    if block == "xbank":
        return "bank_mos" if device.startswith("m.") else "bank_res"
    return block.lstrip("x")


def noise_spectrum(where):
    """Frequency, corrected output density and each generator's part, from the files of the noise deck."""
    columns = measure.read_table(where / "noise.txt", None, finite=False)
    if "frequency" not in columns:
        raise measure.MeasureError("noise.txt has no frequency column")
    frequency = columns["frequency"][0]
    terms = measure.noise_terms(columns)
    replacements = switch_replacements(where)
    unknown = measure.unknown_channels(terms, replacements)
    replacements |= drain_replacements(where, unknown)
    total, contributions = measure.corrected_noise(terms, replacements)
    return frequency, total, contributions, len(unknown)


def noise(where):
    frequency, total, contributions, unknown = noise_spectrum(where)
    show("estimated_channels", unknown)
    show("irms_ua", 1e6 * measure.rms(frequency, total, 1e3, 1e7))
    groups = {}
    for (device, _), density in contributions.items():
        groups.setdefault(group(device), []).append(density)
    for name, densities in sorted(groups.items()):
        combined = np.sqrt(sum(density ** 2 for density in densities))
        show(f"noise_{name}_ua", 1e6 * measure.rms(frequency, combined, 1e3, 1e7))
    replaced = np.sqrt(sum(contributions[(device, "id")] ** 2 for device in switch_replacements(where) if (device, "id") in contributions))
    show("switch_estimate_ua", 1e6 * measure.rms(frequency, replaced, 1e3, 1e7))


def r1(where):
    table = measure.read_table(where / "r1.txt", ["index", "sink"])
    current = measure.single(table, "sink")
    if len(current) != 4:
        raise measure.MeasureError(f"r1.txt holds {len(current)} points, not 4")
    lsb = current[1] - current[0]
    shifted = current[3] - current[2]
    show("step_lsb", lsb / LSB)
    show("shifted_step_lsb", shifted / LSB)
    show("step_error_lsb", (shifted - lsb) / lsb)


BOLTZMANN = 1.380649e-23


def noise_ka(where):
    table = measure.read_table(where / "path.txt", ["index", "path", "channel", "body"])
    path, channel, body = (float(measure.single(table, name)[0]) for name in ("path", "channel", "body"))
    columns = measure.read_table(where / "noise.txt", None, finite=False)
    frequency = columns["frequency"][0]
    switch = "m.xm.msky130_fd_pr__nfet_g5v0d10v5"
    total, _ = measure.corrected_noise(measure.noise_terms(columns), {switch: (("r.xr.rbody", "thermal"), 1 / (channel * body), ())})
    kelvin = corner_value("TEMP") + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin / path) * math.sqrt(1e7 - 1e3)
    estimate = measure.rms(frequency, total, 1e3, 1e7)
    show("expected_na", 1e9 * expected)
    show("estimate_na", 1e9 * estimate)
    show("error_pct", 100 * (estimate - expected) / expected)

    # The same switch (w 8, nf 1 in the deck) estimated through its own drain resistance, as the noise bench does for logic devices
    through_drain = {switch: ((switch, "rd"), 1 / (channel * drain_resistance(8.0, 1)), ())}
    total, _ = measure.corrected_noise(measure.noise_terms(columns), through_drain)
    drain_estimate = measure.rms(frequency, total, 1e3, 1e7)
    show("drain_error_pct", 100 * (drain_estimate - expected) / expected)


# Supply events of benches/order.sp, in us
ORDER_DIP_US = 50
ORDER_END_US = 86
DVDD_ON = 1.0


def order(where):
    names = ["avdd_source", "dvdd_source", "dvdd", "ready", "sink", "replica", "cal"]
    table = measure.read_table(where / "order.txt", ["time", *names])
    time = table["time"][0]
    avdd_source, dvdd_source, dvdd, ready, sink, replica, cal = (measure.single(table, name) for name in names)
    high = 0.5 * corner_value("DVDD")
    dip = ORDER_DIP_US * 1e-6

    # Current while AVDD is up and DVDD is still off
    start = measure.first_crossing(time, avdd_source, min(2.97, corner_value("VDD")) - 1e-6)
    powered = measure.first_crossing(time, dvdd, DVDD_ON, after=start)
    chosen = (time >= start) & (time <= powered)
    show("iout_before_ua", 1e6 * max(abs(sink[chosen])))

    # Power-up from DVDD: ready asserted and the code-128 current within 1 % of its final value
    supplied = measure.first_crossing(time, dvdd_source, min(1.71, corner_value("DVDD")) - 1e-6)
    released = measure.first_crossing(time, ready, high, after=supplied)
    final = measure.mean_between(time, sink, dip - 2.5e-6, dip - 0.1e-6)
    steady = measure.settled(time, sink, final, 0.01 * final, supplied, dip - 0.1e-6)
    show("ready_us", 1e6 * (max(released, steady) - supplied))
    show("i128_ma", 1e3 * final)
    expected = 128 * measure.mean_between(time, replica, dip - 2.5e-6, dip - 0.1e-6)
    show("i128_error_pct", 100 * (final - expected) / expected)

    # DVDD dropout: the current while DVDD is off, then a new calibration back to the same current
    lost = measure.first_crossing(time, dvdd, DVDD_ON, rising=False, after=dip)
    returned = measure.first_crossing(time, dvdd, DVDD_ON, after=lost)
    chosen = (time >= lost) & (time <= returned)
    show("iout_dip_ua", 1e6 * max(abs(sink[chosen])))
    end = ORDER_END_US * 1e-6
    after = measure.mean_between(time, sink, end - 2.5e-6, end - 0.1e-6)
    show("i128_after_ma", 1e3 * after)
    try:
        resupplied = measure.first_crossing(time, dvdd_source, min(1.71, corner_value("DVDD")) - 1e-6, after=lost)
        measure.first_crossing(time, ready, high, rising=False, after=dip)
        again = measure.first_crossing(time, ready, high, after=measure.first_crossing(time, cal, high, after=lost))
        steady = measure.settled(time, sink, after, 0.01 * after, resupplied, end - 0.1e-6)
    except measure.MeasureError as error:
        print(f"no recovery from the dropout: {error}", flush=True)
        show("dip_recovered", 0)
        return
    show("dip_ready_us", 1e6 * (max(again, steady) - resupplied))
    show("dip_recovered", int(abs(after - final) <= 0.01 * final))


# Code step of benches/code0.sp, in us
CODE0_STEP_US = 34
CODE0_END_US = 42


def code0(where):
    bits = ["trim4", "trim3", "trim2", "trim1", "trim0"]
    names = ["source", "ready", "sink", "replica", "error"]
    table = measure.read_table(where / "code0.txt", ["time", *names, *bits])
    time = table["time"][0]
    source, ready, sink, replica, error = (measure.single(table, name) for name in names)
    high = 0.5 * corner_value("DVDD")
    step, end = CODE0_STEP_US * 1e-6, CODE0_END_US * 1e-6

    # Power-up at code 0
    start = measure.first_crossing(time, source, min(2.97, corner_value("VDD")) - 1e-6)
    released = measure.first_crossing(time, ready, high)
    if released >= step:
        raise measure.MeasureError(f"ready at {1e6 * released:.3g} us, after the code step at {CODE0_STEP_US} us")
    show("ready_us", 1e6 * (released - start))
    chosen = (time >= released) & (time <= step)
    show("i0_ua", 1e6 * max(abs(sink[chosen])))
    code = sum(int(measure.single(table, name)[-1] > high) << (4 - k) for k, name in enumerate(bits))
    show("trim_code", code)

    # Step to code 128
    final = measure.mean_between(time, sink, end - 0.9e-6, end - 0.1e-6)
    expected = 128 * measure.mean_between(time, replica, end - 0.9e-6, end - 0.1e-6)
    show("i128_error_pct", 100 * (final - expected) / expected)
    show("residual_mv", abs(1e3 * measure.mean_between(time, error, end - 0.9e-6, end - 0.1e-6)))
    show("overshoot_lsb", (max(sink[time >= step]) - final) / LSB)


def drift(where):
    names = ["trim_code", "dvdd_level", "residual_cold", "residual_hot", "pretrim_cold", "pretrim_hot"]
    table = measure.read_table(where / "drift.txt", ["index", *names])
    values = {name: measure.single(table, name) for name in names}
    if len(values["trim_code"]) != 1:
        raise measure.MeasureError(f"drift.txt holds {len(values['trim_code'])} rows, not 1")
    code = float(values["trim_code"][0])
    if code != round(code) or not 0 <= code <= 31:
        raise measure.MeasureError(f"trim code {code:g} is not a 5-bit code")
    cold, hot = float(values["residual_cold"][0]), float(values["residual_hot"][0])
    show("trim_code", code)
    show("residual_cold_mv", abs(1e3 * cold))
    show("residual_hot_mv", abs(1e3 * hot))
    show("drift_mv", 1e3 * (hot - cold))
    show("pretrim_cold_mv", 1e3 * float(values["pretrim_cold"][0]))
    show("pretrim_hot_mv", 1e3 * float(values["pretrim_hot"][0]))


# Sample times of benches/latch_cal.sp, in us
LATCH_RELEASE_US = 0.3
LATCH_RELEASED_US = 0.4
LATCH_STROBE_US = 1.3
LATCH_AFTER_US = 1.32


def latch_cal(where):
    names = ["gate", "sense", "input", "before", "released", "strobed", "after", "gate_strobed", "gate_after",
             "decision", "trim"]
    table = measure.read_table(where / "latch_cal.txt", ["index", *names])
    rows = {name: measure.single(table, name) for name in names}
    if len(rows["gate"]) < 3:
        raise measure.MeasureError(f"latch_cal.txt holds {len(rows['gate'])} trials, fewer than 3")
    for name in names:
        if np.any(np.abs(rows[name]) >= 1e6):
            raise measure.MeasureError(f"latch_cal.txt: a trial has no {name}")

    # Read every decision, refusing a level that is neither low nor high
    level = corner_value("DVDD")
    compare = rows["decision"]
    if np.any((compare > 0.2 * level) & (compare < 0.8 * level)):
        raise measure.MeasureError("a decision is neither low nor high")
    high = compare >= 0.8 * level

    # Fit the difference at the strobe against the vgate current, with no vsense current
    plain = rows["sense"] == 0
    gate, strobed = rows["gate"][plain], rows["strobed"][plain]
    if len(np.unique(gate)) < 2:
        raise measure.MeasureError("fewer than two vgate currents without a vsense current")
    slope, offset = np.polyfit(gate, strobed, 1)
    if not slope > 0:
        raise measure.MeasureError(f"vgate falls with the current into it ({slope:.3g} V/A)")
    show("trim_code", rows["trim"][0])
    show("null_na", -1e9 * offset / slope)

    # Gain from the known input step, against the fit at the same vgate current
    stepped = ~plain
    if not np.any(stepped):
        raise measure.MeasureError("no trial with an input step")
    drift = rows["strobed"][stepped] - (offset + slope * rows["gate"][stepped])
    step = rows["input"][stepped] - np.mean(rows["input"][plain])
    if np.any(np.abs(step) < 1e-9):
        raise measure.MeasureError("an input step is below 1 nV")
    gain = float(np.mean(drift / step))
    if not gain > 0:
        raise measure.MeasureError(f"the integration gain is {gain:.3g}, not positive")
    show("gain", gain)

    # Bracket the flip between the highest low decision and the lowest high one
    if not np.any(high) or np.all(high):
        raise measure.MeasureError("every trial decided the same way, so the flip is outside the search")
    below = np.nonzero(~high)[0][np.argmax(rows["strobed"][~high])]
    above = np.nonzero(high)[0][np.argmin(rows["strobed"][high])]
    lower, upper = rows["strobed"][below], rows["strobed"][above]
    if not lower < upper:
        raise measure.MeasureError(f"a low decision at {1e3 * lower:.4g} mV lies above a high one at {1e3 * upper:.4g} mV")
    threshold = 0.5 * (lower + upper)
    show("threshold_mv", 1e3 * threshold)
    show("resolution_mv", 1e3 * (upper - lower))
    show("input_referred_uv", 1e6 * threshold / gain)

    # Zero-switch injection, the step at release with the integration taken out
    flip = np.array([below, above])
    rate = (rows["strobed"][flip] - rows["released"][flip]) / (LATCH_STROBE_US - LATCH_RELEASED_US)
    injection = float(np.mean(rows["released"][flip] - rows["before"][flip]
                              - rate * (LATCH_RELEASED_US - LATCH_RELEASE_US)))
    show("injection_mv", 1e3 * injection)
    show("injection_uv", 1e6 * injection / gain)
    show("effective_uv", 1e6 * (threshold - injection) / gain)

    # Kickback on either side of the flip, with the integration after the strobe taken out
    kick = rows["after"][flip] - rows["strobed"][flip] - rate * (LATCH_AFTER_US - LATCH_STROBE_US)
    show("kick_diff_mv", 1e3 * measure.worst(kick)[0])
    show("kick_gate_mv", 1e3 * float(np.mean(rows["gate_after"][flip] - rows["gate_strobed"][flip])))


def peak_before(time, signal, end):
    """Largest magnitude of a signal from the start of the run up to a given time."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    chosen = time <= end
    if np.count_nonzero(chosen) < 2:
        raise measure.MeasureError(f"fewer than two samples before {end:.3g} s")
    return float(np.max(np.abs(signal[chosen])))


def release(time, good):
    """Time at which power_good first rises through half the corner's supply."""
    return measure.first_crossing(time, good, 0.5 * corner_value("VDD"))


def ramp(where):
    names = ["source", "avdd", "sink", "supply", "good"]
    table = measure.read_table(where / "ramp.txt", ["time", *names])
    time = table["time"][0]
    source, avdd, sink, supply, good = (measure.single(table, name) for name in names)

    # Current before power_good
    released = release(time, good)
    show("release_us", 1e6 * released)
    show("release_v", float(np.interp(released, time, avdd)))
    show("iout_before_ua", 1e6 * peak_before(time, sink, released))

    # Current that the references push back into AVDD before its ramp
    if source[0] > 0.01:
        raise measure.MeasureError(f"the AVDD source starts at {source[0]:.3g} V, not 0 V")
    show("supply_start_ua", 1e6 * supply[0])


def late_arrival(time, reference, bias_on):
    """Time at which the late input starts to arrive (a tenth of its level): vref_por if it starts at 0 V, else ibias."""
    late_reference = reference[0] < 0.12
    late_bias = bias_on[0] < 0.1
    if late_reference == late_bias:
        raise measure.MeasureError("exactly one of vref_por and ibias must start off")
    if late_reference:
        return "vref_por", measure.first_crossing(time, reference, 0.12)
    return "ibias", measure.first_crossing(time, bias_on, 0.1)


def late_ref(where):
    names = ["source", "reference", "bias_on", "ready", "sink", "replica", "good"]
    table = measure.read_table(where / "late_ref.txt", ["time", *names, "trim4", "trim3", "trim2", "trim1", "trim0"])
    time = table["time"][0]
    source, reference, bias_on, ready, sink, replica, good = (measure.single(table, name) for name in names)
    high = 0.5 * corner_value("DVDD")
    end = time[-1]

    # power_good must wait for the late reference
    late, arrival = late_arrival(time, reference, bias_on)
    print(f"late input: {late}", flush=True)
    released = release(time, good)
    show("release_after_arrival_us", 1e6 * (released - arrival))
    if released < arrival:
        raise measure.MeasureError(f"power_good rose at {1e6 * released:.3g} us, before {late} at {1e6 * arrival:.3g} us")
    show("iout_before_ua", 1e6 * peak_before(time, sink, released))

    # Calibration from the arrival, then the code-128 current
    ready_at = measure.first_crossing(time, ready, high, after=released)
    final = measure.mean_between(time, sink, end - 2.5e-6, end - 0.1e-6)
    steady = measure.settled(time, sink, final, 0.01 * final, released, end - 0.1e-6)
    show("ready_us", 1e6 * (max(ready_at, steady) - arrival))
    show("trim_code", trim_code(table, high))
    show("i128_ma", 1e3 * final)
    expected = 128 * measure.mean_between(time, replica, end - 2.5e-6, end - 0.1e-6)
    show("i128_error_pct", 100 * (final - expected) / expected)


# Pin waveform of benches/dropout.sp, in us
DROPOUT_FALL_US = 2.0
DROPOUT_RETURN_US = 7.1
DROPOUT_BACK_US = 8.1


def dropout(where):
    names = ["pin_voltage", "sink", "gate", "low", "cc"]
    table = measure.read_table(where / "dropout.txt", ["time", *names])
    time = table["time"][0]
    pin, sink, gate, low, cc = (measure.single(table, name) for name in names)
    fall, back = DROPOUT_FALL_US * 1e-6, DROPOUT_BACK_US * 1e-6
    end = time[-1]

    # Current before the dip, and the pin's lowest level
    before = measure.mean_between(time, sink, fall - 1e-6, fall - 0.1e-6)
    show("i_code_ma", 1e3 * before)
    show("pin_low_v", min(pin))
    dip = (time >= fall) & (time <= back)
    show("gate_max_v", max(gate[dip]))
    show("monitor_low", float(max(low[dip]) > 0.5 * corner_value("VDD")))

    # Peak and settling once the pin starts back
    peak, settle, done = measure.recovery(time, sink, before, DROPOUT_RETURN_US * 1e-6, back, end - 0.1e-6)
    if not done:
        print("iout did not settle within 1 % before the end of the run", flush=True)
    show("peak_over_lsb", peak / LSB)
    show("recover_us", 1e6 * settle)
    final = measure.mean_between(time, sink, end - 1e-6, end - 0.1e-6)
    show("final_error_pct", 100 * (final - before) / before)


# Clock gap of benches/disable.sp, in us
CLOCK_STOP_US = 48.0
CLOCK_START_US = 61.0


def disable(where):
    bits = ["trim4", "trim3", "trim2", "trim1", "trim0"]
    names = ["ready", "sink", "disable", "recal", "clock", "cal", "gate"]
    table = measure.read_table(where / "disable.txt", ["time", *names, *bits])
    time = table["time"][0]
    ready, sink, request, recal, clock, cal, gate = (measure.single(table, name) for name in names)
    high = 0.5 * corner_value("DVDD")
    end = time[-1]

    # Both disable pulses, the first with the clock running and the second with it stopped
    pulses = measure.pulses(time, request, high)
    if len(pulses) != 2:
        raise measure.MeasureError(f"disable shows {len(pulses)} pulses, not 2")
    stop, start = CLOCK_STOP_US * 1e-6, CLOCK_START_US * 1e-6
    if not (pulses[0][1] < stop < pulses[1][0] and pulses[1][1] < start):
        raise measure.MeasureError("the second disable pulse is not inside the clock's gap")
    if max(clock[(time > stop + 0.1e-6) & (time < start - 0.1e-6)]) > high:
        raise measure.MeasureError("the clock runs inside its gap")

    # Full-scale current before the first pulse, and the trim code that it ran with
    before = measure.mean_between(time, sink, pulses[0][0] - 1e-6, pulses[0][0] - 0.1e-6)
    show("i255_ma", 1e3 * before)
    code = trim_code(table, high, pulses[0][0])
    show("trim_code", code)

    # Each pulse, off then back, each window ending at the next event
    # Both windows are longer than the 10 us allowed, so a current that never
    # settles reads as the whole window and fails.
    windows = [stop, start]
    off, level, back, over = [], [], [], []
    for (rise, fall), until in zip(pulses, windows):
        off_at, peak_off = measure.turn_off(time, sink, rise, fall, 5e-6)
        off.append(off_at - rise)
        level.append(peak_off)
        peak, settle, done = measure.recovery(time, sink, before, fall, fall, until)
        back.append(settle)
        over.append(peak)
        if not done:
            print(f"iout did not settle within 1 % in the {1e6 * (until - fall):.3g} us after disable fell", flush=True)
    for k, label in enumerate(["running", "stopped"]):
        print(f"clock {label}: off {1e9 * off[k]:.0f} ns, {1e6 * level[k]:.3g} uA while disabled, "
              f"back in {1e6 * back[k]:.3g} us, peak {over[k] / LSB:.3g} LSB above", flush=True)
    show("off_us", 1e6 * max(off))
    show("off_peak_ua", 1e6 * max(level))
    show("on_us", 1e6 * max(back))
    show("overshoot_lsb", max(over) / LSB)

    # Trim, ready and cal untouched by either pulse
    span = (time >= pulses[0][0] - 1e-6) & (time <= start)
    kept = (trim_code(table, high, start) == code and min(ready[span]) > high and max(cal[span]) < high)
    show("kept", float(kept))

    # Calibration on request
    requested = measure.first_crossing(time, recal, high, after=start)
    dropped = measure.first_crossing(time, ready, high, rising=False, after=requested)
    released = measure.first_crossing(time, ready, high, after=dropped)
    show("recal_taken_us", 1e6 * (dropped - requested))
    show("recal_ready_us", 1e6 * (released - requested))
    # The code is applied on the clock edge that raises ready, so the window ends just before it
    off_at, level = measure.turn_off(time, sink, dropped, released - 0.2e-6, 5e-6)
    show("recal_off_us", 1e6 * (off_at - dropped))
    show("recal_iout_ua", 1e6 * level)
    final = measure.mean_between(time, sink, end - 1.5e-6, end - 0.1e-6)
    settle, done = measure.settling(time, sink, final, 0.01 * abs(final), released, end - 0.1e-6)
    if not done:
        print("iout did not settle within 1 % after the calibration on request", flush=True)
    show("recal_settle_us", 1e6 * (settle - released))
    show("recal_error_pct", 100 * (final - before) / before)
    show("recal_trim_code", trim_code(table, high, end))
    show("gate_v", float(np.interp(end, time, gate)))


# Ramps and dips of benches/pin.sp, in V and us
PIN_RAMP_LOW = 0.7
PIN_RAMP_HIGH = 5.0
PIN_DIPS = 3
# The drive adds back the stand-in's drop at 50 uA a code, and the current
# differs by up to 15 % at the resistor corners.
PIN_TOLERANCE = 5e-3
DIP_WINDOW_US = 2.0


def pin(where):
    names = ["drive", "pin_voltage", "sink"]
    table = measure.read_table(where / "pin.txt", ["time", *names])
    time = table["time"][0]
    drive, pin_voltage, sink = (measure.single(table, name) for name in names)

    # Both ramps against the current settled at 0.7 V before them
    start, end = measure.ramp_window(time, pin_voltage, PIN_RAMP_LOW, PIN_RAMP_HIGH, tolerance=PIN_TOLERANCE)
    static = measure.mean_between(time, sink, start - 1e-6, start - 0.1e-6)
    deviation = measure.largest_deviation(time, sink, static, start, end)
    print(f"ramps from {1e6 * start:.3g} to {1e6 * end:.3g} us: {deviation / LSB:+.3g} LSB from {1e3 * static:.5g} mA", flush=True)
    show("static_ma", 1e3 * static)
    show("ramp_dev_lsb", abs(deviation) / LSB)

    # Dips from the level that the pin returns to, against the code's current settled before them
    base = float(max(pin_voltage[time > end]))
    found = measure.dips(time, pin_voltage, base, after=end)
    if len(found) != PIN_DIPS:
        raise measure.MeasureError(f"the pin dips {len(found)} times from {base:.3g} V after the ramps, not {PIN_DIPS}")
    code_current = measure.mean_between(time, sink, found[0][0] - 1e-6, found[0][0] - 0.1e-6)
    show("i_code_ma", 1e3 * code_current)
    peaks = []
    for k, (fall, back, lowest) in enumerate(found, 1):
        until = back + DIP_WINDOW_US * 1e-6
        if k < len(found) and until > found[k][0]:
            raise measure.MeasureError(f"dip {k + 1} starts before the window of dip {k} ends")
        peak = measure.peak_above(time, sink, code_current, fall, until)
        print(f"dip {k} to {lowest:.3g} V at {1e6 * fall:.3g} us: peak {peak / LSB:.3g} LSB above the code's current", flush=True)
        show(f"dip{k}_peak_lsb", peak / LSB)
        peaks.append(peak)
    show("dip_peak_lsb", max(peaks) / LSB)
    show("pin_low_v", min(pin_voltage))


def sag(where):
    names = ["supply", "pin_voltage", "sink"]
    table = measure.read_table(where / "sag.txt", ["time", *names])
    time = table["time"][0]
    supply, pin_voltage, sink = (measure.single(table, name) for name in names)

    # The code's current before the laser's supply starts to fall
    start = measure.first_crossing(time, supply, supply[0] - 1e-3, rising=False)
    code_current = measure.mean_between(time, sink, start - 1e-6, start - 0.1e-6)
    show("i_code_ma", 1e3 * code_current)
    show("supply_low_v", min(supply))
    show("pin_low_v", min(pin_voltage))

    # Peak and fall of the current from the sag to the end of the run
    end = float(time[-1])
    show("peak_over_lsb", measure.peak_above(time, sink, code_current, start, end) / LSB)
    show("fall_under_lsb", measure.peak_above(time, -sink, -code_current, start, end) / LSB)


def headroom(where):
    names = ["ready", "fault", "sink", "pin_voltage", "supply", "disable", "trip", "arm", "gate"]
    table = measure.read_table(where / "headroom.txt", ["time", *names])
    time = table["time"][0]
    ready, fault, sink, pin_voltage, supply, request, trip = (measure.single(table, name) for name in names[:7])
    high = 0.5 * corner_value("DVDD")
    end = float(time[-1])

    # Read the events from the laser's supply and the disable source
    full = float(supply[0])
    dropout = measure.first_crossing(time, supply, full - 0.1, rising=False)
    back = measure.first_crossing(time, supply, full - 0.1, after=dropout)
    sag = measure.first_crossing(time, supply, full - 0.01, rising=False, after=back)
    restored = measure.first_crossing(time, supply, full - 0.01, after=sag)
    pulses = measure.pulses(time, request, high)
    if len(pulses) != 1 or not restored < pulses[0][0]:
        raise measure.MeasureError("the run does not hold one disable pulse after the supply is back")
    rise, fall = pulses[0]
    ready_at = measure.first_crossing(time, ready, high)
    if not ready_at < dropout - 1e-6:
        raise measure.MeasureError("the calibration is not over before the dropout")

    # Take the code's current before the dropout
    code_current = measure.mean_between(time, sink, dropout - 1e-6, dropout - 0.1e-6)
    show("i_code_ma", 1e3 * code_current)

    # Check the dropout's return, with no fault up to the sag
    peak, settle, done = measure.recovery(time, sink, code_current, back, back, sag)
    quiet = max(measure.window(time, fault, dropout, sag)) < high
    show("dropout_return_us", 1e6 * settle)
    show("dropout_peak_lsb", peak / LSB)
    show("dropout_kept", float(done and quiet))

    # Time the fault and count the restarts from the pin's first fall out of compliance
    out = measure.first_crossing(time, pin_voltage, 0.7, rising=False, after=sag)
    raised = measure.first_crossing(time, fault, high, after=sag)
    if not raised < rise:
        raise measure.MeasureError("the fault did not rise before the disable pulse")
    show("fault_us", 1e6 * (raised - out))
    show("trips", measure.rises(time, trip, high, out, raised))
    show("restarts", measure.rises(time, sink, 0.1 * code_current, out, raised))

    # Hold the output off while latched, before and after the supply comes back
    # The microsecond after each edge of the supply is left out, because the
    # laser then charges the pin's capacitance.
    returning = measure.first_crossing(time, supply, float(min(supply[time > sag])) + 0.01, after=sag)
    latched = [measure.window(time, sink, raised + 1e-6, returning), measure.window(time, sink, restored + 1e-6, rise)]
    show("off_ua", 1e6 * max(max(abs(part)) for part in latched))
    show("edge_ua", 1e6 * max(abs(measure.window(time, sink, returning, restored + 1e-6))))

    # Reset by disable, then the current's return
    cleared = max(measure.window(time, fault, fall + 2e-6, end)) < high
    peak, settle, done = measure.recovery(time, sink, code_current, fall, fall, end)
    if not done:
        raise measure.MeasureError(f"iout did not settle within 1 % in the {1e6 * (end - fall):.3g} us after disable fell")
    show("reset_cleared", float(cleared))
    show("reset_return_us", 1e6 * settle)
    show("reset_overshoot_lsb", peak / LSB)


def open_laser(where):
    names = ["ready", "fault", "sink", "pin_voltage", "code", "disable", "closed", "trip", "arm", "gate"]
    table = measure.read_table(where / "open.txt", ["time", *names])
    time = table["time"][0]
    ready, fault, sink, pin_voltage, code, request, closed = (measure.single(table, name) for name in names[:7])
    high = 0.5 * corner_value("DVDD")
    end = float(time[-1])

    # Read the code step and the two disable pulses
    step = measure.first_crossing(time, code, high)
    pulses = measure.pulses(time, request, high)
    if len(pulses) != 2 or not pulses[0][1] < step < pulses[1][0]:
        raise measure.MeasureError("the run does not hold a disable pulse before the code step and one after")
    (short_rise, _), (rise, fall) = pulses
    ready_at = measure.first_crossing(time, ready, high)

    # Check calibration, code 0 and a disable pulse with the pin out of compliance
    quiet = ready_at < short_rise and max(measure.window(time, fault, time[0], step)) < high
    show("ready_us", 1e6 * ready_at)
    show("quiet", float(quiet))

    # Time the fault from the code step, and again from the reset
    raised = measure.first_crossing(time, fault, high, after=step)
    if not raised < rise:
        raise measure.MeasureError("the fault did not rise before the disable pulse")
    cleared = measure.first_crossing(time, fault, high, rising=False, after=raised)
    if not cleared > fall:
        raise measure.MeasureError("the fault fell before disable was released")
    again = measure.first_crossing(time, fault, high, after=cleared)
    show("fault_us", 1e6 * (raised - step))
    show("cleared_us", 1e6 * (cleared - fall))
    show("again_us", 1e6 * (again - fall))

    # Hold the output off while latched, also once the laser's contact closes
    # The microsecond after the contact closes is left out, because the laser
    # then charges the pin's capacitance.
    contact = measure.first_crossing(time, closed, 0.5, after=again)
    latched = [measure.window(time, sink, raised + 1e-6, rise), measure.window(time, sink, again + 1e-6, contact),
               measure.window(time, sink, contact + 1e-6, end)]
    show("off_ua", 1e6 * max(max(abs(part)) for part in latched))
    show("edge_ma", 1e3 * max(abs(measure.window(time, sink, contact, contact + 1e-6))))
    show("pin_end_v", float(pin_voltage[-1]))


def kelvin(where):
    names = ["ready", "sink", "replica", "code", "ground", "pin_voltage", "sense"]
    table = measure.read_table(where / "kelvin.txt", ["time", *names])
    time = table["time"][0]
    ready, sink, replica, code, ground, pin_voltage, sense = (measure.single(table, name) for name in names)
    high = 0.5 * corner_value("DVDD")
    finish = float(time[-1])

    # Calibrated, at code 255 and settled within 0.1 % before the window
    released = measure.first_crossing(time, ready, high)
    if min(code[time >= finish - 0.9e-6]) < high:
        raise measure.MeasureError("the code bus is not at 255 at the end of the run")
    full, error = full_scale(time, sink, replica, finish)
    steady = measure.settled(time, sink, full, 1e-3 * full, released, finish - 0.9e-6)
    show("ready_at_us", 1e6 * released)
    show("settle_us", 1e6 * (steady - released))

    # The pin's range on the laser, before and after the current turns on
    show("pin_low_v", min(pin_voltage))
    show("pin_high_v", max(pin_voltage))

    # Full scale against the unit resistor, as top reads it
    show("fs_ma", 1e3 * full)
    show("fs_error_pct", error)
    show("ground_mv", 1e3 * measure.mean_between(time, ground, finish - 0.9e-6, finish - 0.1e-6))
    show("sense_ma", 1e3 * measure.mean_between(time, sense, finish - 0.9e-6, finish - 0.1e-6))


def unpowered(where):
    names = ["pin_voltage", "sink", "drain", "junction"]
    table = measure.read_table(where / "unpowered.txt", ["v-sweep", *names])
    pin_voltage, sink, drain, junction = (measure.single(table, name) for name in names)

    # Largest pin current over the pin's range
    value, at = measure.worst_in_sweep(pin_voltage, sink, PIN_RAMP_LOW, PIN_RAMP_HIGH)
    print(f"largest iout {1e9 * value:+.4g} nA at {at:.3g} V on the pin", flush=True)
    show("iout_ua", 1e6 * abs(value))
    show("iout_5v_na", 1e9 * measure.at_voltage(pin_voltage, sink, PIN_RAMP_HIGH))

    # Drains and the cascode's p-well junction
    show("drain_5v_v", measure.at_voltage(pin_voltage, drain, PIN_RAMP_HIGH))
    show("drain_peak_v", measure.worst_in_sweep(pin_voltage, drain, PIN_RAMP_LOW, PIN_RAMP_HIGH)[0])
    show("junction_5v_na", 1e9 * measure.at_voltage(pin_voltage, junction, PIN_RAMP_HIGH))


def casc_start(where):
    names = ["source", "ready", "pin_voltage", "sink", "replica"]
    table = measure.read_table(where / "casc_start.txt", ["time", *names])
    time = table["time"][0]
    source, ready, pin_voltage, sink, replica = (measure.single(table, name) for name in names)
    finish = float(time[-1])

    # Power-up to ready, and the current before it
    start = measure.first_crossing(time, source, min(2.97, corner_value("VDD")) - 1e-6)
    released = measure.first_crossing(time, ready, 0.5 * corner_value("DVDD"))
    show("ready_us", 1e6 * (released - start))
    show("iout_before_ua", 1e6 * peak_before(time, sink, released))

    # Full scale against the unit resistor, the peak above it and the settling from ready
    # The peak's window holds the final one, so the peak is never below the final current.
    full, error = full_scale(time, sink, replica, finish)
    peak = measure.peak_above(time, sink, full, float(time[0]), finish - 0.1e-6)
    settle, done = measure.settling(time, sink, full, 0.01 * full, released, finish - 0.9e-6)
    if not done:
        raise measure.MeasureError("iout does not settle within 1 % before the final window")
    settle -= released
    print(f"start at {1e6 * released:.4g} us: peak {peak / LSB:.3g} LSB above {1e3 * full:.5g} mA, "
          f"within 1 % after {1e6 * settle:.3g} us", flush=True)
    show("fs_ma", 1e3 * full)
    show("fs_error_pct", error)
    show("peak_lsb", peak / LSB)
    show("settle_us", 1e6 * settle)
    show("pin_low_v", float(min(pin_voltage[time >= released])))


# Steps of benches/casc_step.sp, each from code 0
CASC_STEP_CODES = (1, 255)


def casc_step(where):
    names = ["code", "sink", "replica"]
    table = measure.read_table(where / "casc_step.txt", ["time", *names])
    time = table["time"][0]
    code, sink, replica = (measure.single(table, name) for name in names)
    finish = float(time[-1])

    # Read the schedule from the code level, each step running until the code leaves it
    rises = measure.crossings(time, code, 0.5)
    falls = measure.crossings(time, code, 0.5, rising=False)
    if len(rises) != len(CASC_STEP_CODES):
        raise measure.MeasureError(f"the code rises from 0 {len(rises)} times, not {len(CASC_STEP_CODES)}")
    peaks = []
    for expected, rise in zip(CASC_STEP_CODES, rises):
        until = min([fall for fall in falls if fall > rise] + [finish])
        reached = int(round(float(max(measure.window(time, code, rise, until)))))
        if reached != expected:
            raise measure.MeasureError(f"the step at {1e6 * rise:.4g} us reaches code {reached}, not {expected}")

        # Current at the end of the step, its peak and its settling from the edge
        # The peak's window holds the final one and stops short of the next edge.
        final = measure.mean_between(time, sink, until - 0.9e-6, until - 0.1e-6)
        target = expected * measure.mean_between(time, replica, until - 0.9e-6, until - 0.1e-6)
        peak = measure.peak_above(time, sink, final, rise, until - 0.1e-6)
        settle, done = measure.settling(time, sink, final, 0.01 * final, rise, until - 0.9e-6)
        if not done:
            raise measure.MeasureError(f"iout does not settle within 1 % after the step to code {expected}")
        settle -= rise
        print(f"step 0 to {expected} at {1e6 * rise:.4g} us: peak {peak / LSB:.3g} LSB above {1e6 * final:.5g} uA, "
              f"within 1 % after {1e6 * settle:.3g} us", flush=True)
        show(f"peak{expected}_lsb", peak / LSB)
        show(f"settle{expected}_us", 1e6 * settle)
        show(f"i{expected}_error_pct", 100 * (final - target) / target)
        peaks.append(peak)
    show("peak_lsb", max(peaks) / LSB)


ZOUT_CODES = (1, 128, 255)
# At codes 128 and 255 the loop's part of the admittance is as large as the
# capacitance's up to about 100 MHz, so the pin's capacitance is read at 1 GHz.
C_PIN_HZ = 1e9


def zout_curve(where, code):
    """Frequency and complex admittance into the pin at one code, from benches/zout.sp."""
    table = measure.read_table(where / f"zout{code}.txt", ["frequency", "admittance"])
    if len(table["admittance"]) != 2:
        raise measure.MeasureError(f"{where / f'zout{code}.txt'} holds no real and imaginary admittance")
    real, imaginary = table["admittance"]
    return table["frequency"][0], real + 1j * imaginary


def zout(where):
    capacitances = []
    for code in ZOUT_CODES:
        frequency, admittance = zout_curve(where, code)
        for at, label, scale, unit in ((1e3, "1khz", 1e6, "megohm"), (1e6, "1mhz", 1e3, "kohm"), (100e6, "100mhz", 1.0, "ohm")):
            value = measure.at_frequency(frequency, admittance, at)
            if value == 0:
                raise measure.MeasureError(f"no admittance at {at:.3g} Hz at code {code}")
            show(f"zout{code}_{label}_{unit}", abs(1 / value) / scale)
        capacitance, conductance = measure.parallel_equivalent(frequency, admittance, C_PIN_HZ)
        show(f"c_pin{code}_pf", 1e12 * capacitance)
        show(f"g_pin{code}_ms", 1e3 * conductance)
        capacitances.append(capacitance)

        # A negative conductance could ring with an inductive bias path
        least, where_least = measure.least_conductance(frequency, admittance)
        show(f"g_least{code}_us", 1e6 * least)
        show(f"g_least{code}_mhz", where_least / 1e6)
    show("c_pin_pf", 1e12 * max(capacitances))


FIGURES = {"dnl": dnl, "comp": comp, "top": top, "cal": cal, "noise": noise, "noise_ka": noise_ka, "r1": r1,
           "order": order, "code0": code0, "drift": drift,
           "latch_cal": latch_cal, "ramp": ramp, "late_ref": late_ref, "dropout": dropout, "disable": disable,
           "pin": pin, "sag": sag, "kelvin": kelvin, "unpowered": unpowered, "zout": zout, "casc_loop": casc_loop,
           "casc_start": casc_start, "casc_step": casc_step, "headroom": headroom, "open_laser": open_laser}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in (*FIGURES, "loop"):
        sys.stderr.write(f"usage: python3 -m aubris.post {{{'|'.join((*FIGURES, 'loop'))}}}\n")
        return 2
    try:
        where = folder()
        if argv[0] == "loop":
            show("pm_deg", min(loop(where)))
        else:
            FIGURES[argv[0]](where)
    except measure.MeasureError as error:
        sys.stderr.write(f"aubris.post {argv[0]}: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
