"""Figures of Aubris's benches, computed from what the decks write."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A bench's output is missing, garbled or cannot give the figure."""


def read_table(path, names, finite=True):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    header = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names against rows of {data.shape[-1]} values")
    if finite and not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), []).append(data[:, index])
    if names is None:
        return {name: values for name, values in columns.items()}
    found = {}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header)})")
        found[name] = columns[name.lower()]
    return found


def single(columns, name):
    return columns[name][0]


def dnl(currents):
    """DNL of every step in LSB, against the end-point LSB (code 0 to the top code)."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) < 3:
        raise MeasureError("DNL needs at least three codes")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise MeasureError(f"the current does not rise with the code (LSB {lsb:.3g} A)")
    return np.diff(currents) / lsb - 1.0


def inl(currents):
    """INL of every code in LSB, against the end-point line."""
    currents = np.asarray(currents, dtype=float)
    codes = np.arange(len(currents))
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise MeasureError(f"the current does not rise with the code (LSB {lsb:.3g} A)")
    return (currents - currents[0]) / lsb - codes


def worst(values):
    """The value of largest magnitude, with its sign and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def compliance_pct(voltage, current, at=2.5, low=0.7, high=5.0):
    """Worst deviation of the current from its value at `at`, over low..high, in percent."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    if voltage.min() > low + 1e-6 or voltage.max() < high - 1e-6:
        raise MeasureError(f"the sweep covers {voltage.min():.3g} to {voltage.max():.3g} V, not {low} to {high} V")
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    reference = float(np.interp(at, voltage, current))
    if not reference > 0:
        raise MeasureError(f"no current at {at} V")
    chosen = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    deviation, _ = worst(current[chosen] - reference)
    return 100.0 * deviation / reference


def swept(voltage, values, low, high, tolerance=0.02):
    """A DC sweep's values in voltage order, refused unless the sweep reaches from low to high."""
    voltage, values = np.asarray(voltage, dtype=float), np.asarray(values, dtype=float)
    if voltage.shape != values.shape or voltage.ndim != 1 or voltage.size < 2:
        raise MeasureError("the sweep has another length than its voltage, or fewer than two points")
    if voltage.min() > low + tolerance or voltage.max() < high - tolerance:
        raise MeasureError(f"the sweep covers {voltage.min():.3g} to {voltage.max():.3g} V, not {low} to {high} V")
    order = np.argsort(voltage)
    return voltage[order], values[order]


def worst_in_sweep(voltage, values, low, high, tolerance=0.02):
    """The value of largest magnitude over low..high of a DC sweep, with its sign and the voltage where it lies."""
    voltage, values = swept(voltage, values, low, high, tolerance)
    chosen = (voltage >= low - tolerance) & (voltage <= high + tolerance)
    value, index = worst(values[chosen])
    return value, float(voltage[chosen][index])


def at_voltage(voltage, values, at, tolerance=0.02):
    """A DC sweep's value at one voltage, interpolated, and held at the end point within the tolerance."""
    voltage, values = swept(voltage, values, at, at, tolerance)
    return float(np.interp(at, voltage, values))

def motion(voltage, signal, low, high):
    """Largest minus smallest value of a signal over low..high of a sweep, both ends interpolated."""
    voltage, signal = swept(voltage, signal, low, high, tolerance=1e-6)
    chosen = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    values = np.concatenate([signal[chosen], np.interp([low, high], voltage, signal)])
    return float(values.max() - values.min())


def loop_gain(h):
    """Loop gain T of a unity-feedback loop from its closed-loop response H = T / (1 + T)."""
    h = np.asarray(h, dtype=complex)
    if np.any(np.abs(1 - h) == 0):
        raise MeasureError("the closed-loop response is exactly 1")
    return h / (1 - h)


def separate_paths(first, first_source, second, second_source):
    """Closed-loop response to the reference alone, and the side path, from two runs.

    Each run gives the response of the drains to the reference (first, second) and vref_por over the
    reference (first_source, second_source). A path from vref_por that bypasses the reference adds its
    own transfer times the source ratio, so two runs that drive the two in different ratios give both.
    """
    first, first_source, second, second_source = (np.asarray(values, dtype=complex)
                                                   for values in (first, first_source, second, second_source))
    if not first.shape == first_source.shape == second.shape == second_source.shape:
        raise MeasureError("the two runs have other lengths")
    spread = first_source - second_source
    if np.any(np.abs(spread) < 0.5 * np.maximum(np.abs(first_source), np.abs(second_source))):
        raise MeasureError("the two runs drive vref_por and the reference in nearly the same ratio")
    side = (first - second) / spread
    return second - side * second_source, side


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of the loop gain, and that frequency."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to 1")
    k = below[0]
    fraction = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase = np.unwrap(np.angle(gain))
    # A negative-feedback loop gain starts at 0 degrees, and loses phase from there
    phase = phase - 2 * math.pi * round(phase[0] / (2 * math.pi))
    at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(at), crossing


def rms(frequency, density, low, high):
    """RMS over low..high of a noise density given in units per root hertz."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.min() > low * 1.0001 or frequency.max() < high * 0.9999:
        raise MeasureError(f"the density covers {frequency.min():.3g} to {frequency.max():.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    chosen = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    return float(math.sqrt(np.trapezoid(density[chosen] ** 2, frequency[chosen])))


def first_crossing(time, signal, level, rising=True, after=0.0):
    """Time at which the signal first crosses the level in the given direction, after a given time."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal >= level if rising else signal <= level
    for k in range(1, len(time)):
        if time[k] > after and above[k] and not above[k - 1]:
            fraction = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
            return float(time[k - 1] + fraction * (time[k] - time[k - 1]))
    raise MeasureError(f"the signal never crosses {level:.4g} {'upwards' if rising else 'downwards'} after {after:.3g} s")


def settled(time, signal, final, tolerance, start, end):
    """Time after which the signal stays within final +- tolerance, searched between start and end."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    chosen = np.nonzero((time >= start) & (time <= end))[0]
    if chosen.size == 0:
        raise MeasureError(f"no samples between {start:.3g} and {end:.3g} s")
    outside = chosen[np.abs(signal[chosen] - final) > tolerance]
    if outside.size == 0:
        return float(time[chosen[0]])
    if outside[-1] == chosen[-1]:
        raise MeasureError(f"the signal is still outside {final:.4g} +- {tolerance:.3g} at {time[chosen[-1]]:.3g} s")
    return float(time[outside[-1] + 1])


def crossings(time, signal, level, rising=True):
    """Every time at which the signal crosses the level in the given direction."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasureError("the signal has another length than the time")
    above = signal >= level if rising else signal <= level
    found = []
    for k in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        fraction = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
        found.append(float(time[k - 1] + fraction * (time[k] - time[k - 1])))
    return found


def rises(time, signal, level, start, end):
    """Number of upward crossings of the level between two times, both inside the run."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.3g} to {end:.3g} s is outside the run ({time[0]:.3g} to {time[-1]:.3g} s)")
    return sum(1 for when in crossings(time, signal, level) if start < when <= end)


def ramp_window(time, drive, low, high, tolerance=1e-3):
    """Start and end of the drive's first ramp from low up to high and back down to low."""
    time, drive = np.asarray(time, dtype=float), np.asarray(drive, dtype=float)
    top = first_crossing(time, drive, high - tolerance)
    starts = [when for when in crossings(time, drive, low + tolerance) if when < top]
    if not starts:
        raise MeasureError(f"the drive does not rise from {low:.4g} V before it reaches {high:.4g} V")
    end = first_crossing(time, drive, low + tolerance, rising=False, after=top)
    return starts[-1], end


def dips(time, drive, base, tolerance=1e-3, after=0.0):
    """Every dip of the drive below its base level that starts after a time, as (start, back, lowest).

    start and back are the crossings of base - tolerance; a dip that has not come back by the end of
    the run is an error.
    """
    time, drive = np.asarray(time, dtype=float), np.asarray(drive, dtype=float)
    level = base - tolerance
    falls = [when for when in crossings(time, drive, level, rising=False) if when > after]
    found = []
    for start in falls:
        back = first_crossing(time, drive, level, after=start)
        chosen = (time >= start) & (time <= back)
        lowest = float(min(drive[chosen])) if chosen.any() else float(np.interp(start, time, drive))
        found.append((start, back, lowest))
    return found


def window(time, signal, start, end):
    """The signal's samples between two times, at least two of them inside the run."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasureError("the signal has another length than the time")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.3g} to {end:.3g} s is outside the run ({time[0]:.3g} to {time[-1]:.3g} s)")
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"fewer than two samples between {start:.3g} and {end:.3g} s")
    return signal[chosen]


def largest_deviation(time, signal, reference, start, end):
    """The deviation of largest magnitude of the signal from a reference between two times, with its sign."""
    return worst(window(time, signal, start, end) - reference)[0]


def peak_above(time, signal, reference, start, end):
    """Largest value of the signal above a reference between two times (negative if it stays below)."""
    return float(max(window(time, signal, start, end))) - reference


def code_steps(time, bits, high, merge=100e-9):
    """Every change of the code on a bus (bits most significant first), as (time, code) from the start.

    Changes closer than merge are one step, which takes the code at its end, so the skew of a
    bus's edges gives no code between two steps.
    """
    time = np.asarray(time, dtype=float)
    if not bits:
        raise MeasureError("no code bits")
    levels = [np.asarray(bit, dtype=float) for bit in bits]
    if any(level.shape != time.shape for level in levels):
        raise MeasureError("a code bit has another length than the time")
    codes = np.zeros(len(time), dtype=int)
    for level in levels:
        codes = 2 * codes + (level > high)
    changes = np.nonzero(np.diff(codes))[0] + 1
    steps = [(float(time[0]), int(codes[0]))]
    for index in changes:
        if time[index] - steps[-1][0] < merge and len(steps) > 1:
            steps[-1] = (steps[-1][0], int(codes[index]))
        else:
            steps.append((float(time[index]), int(codes[index])))
    return [step for k, step in enumerate(steps) if k == 0 or step[1] != steps[k - 1][1]]


def pulses(time, signal, level):
    """Every high pulse of a signal as (rise, fall), both crossings of the level."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasureError("the signal has another length than the time")
    found = []
    after = float(time[0]) - 1.0
    while True:
        try:
            rise = first_crossing(time, signal, level, after=after)
        except MeasureError:
            return found
        fall = first_crossing(time, signal, level, rising=False, after=rise)
        found.append((rise, fall))
        after = fall


def turn_off(time, signal, start, end, level, wait=1e-6):
    """First time after start from which the signal stays below level until end, and its peak from start + wait to end.

    A signal that never stays below the level gives end, so the time is then a lower bound.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    chosen = np.nonzero((time >= start) & (time <= end))[0]
    later = (time >= start + wait) & (time <= end)
    if chosen.size == 0 or not later.any():
        raise MeasureError(f"no samples between {start:.3g} and {end:.3g} s")
    above = chosen[np.abs(signal[chosen]) >= level]
    if above.size and above[-1] == chosen[-1]:
        off = float(time[chosen[-1]])
    else:
        off = float(time[chosen[0] if above.size == 0 else above[-1] + 1])
    return off, float(max(np.abs(signal[later])))


def settling(time, signal, final, tolerance, start, end):
    """Time after which the signal stays within final +- tolerance, and whether it does so before end.

    A signal still outside at end gives end, so the time is then a lower bound.
    """
    try:
        return settled(time, signal, final, tolerance, start, end), True
    except MeasureError:
        if not np.any((np.asarray(time) >= start) & (np.asarray(time) <= end)):
            raise
        return float(end), False


def recovery(time, signal, reference, start, back, end):
    """Peak of the signal above the reference between start and end, its settling within 1 % after back, and whether it settled."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasureError("the signal has another length than the time")
    if not reference > 0:
        raise MeasureError(f"reference {reference:.4g} is not a positive current")
    chosen = (time >= start) & (time <= end)
    if not chosen.any() or not back < end <= time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.3g} s, before the window {start:.3g} to {end:.3g} s")
    peak = float(max(signal[chosen])) - reference
    settle, done = settling(time, signal, reference, 0.01 * reference, back, end)
    return peak, settle - back, done


def at_frequency(frequency, values, at):
    """A complex response at one frequency, interpolated on a logarithmic frequency axis."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=complex)
    if frequency.shape != values.shape or frequency.size < 2:
        raise MeasureError("the response has another length than the frequency, or fewer than two points")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasureError("the frequency does not rise from above 0 Hz")
    if not frequency[0] * 0.9999 <= at <= frequency[-1] * 1.0001:
        raise MeasureError(f"{at:.3g} Hz is outside the sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    where = math.log(min(max(at, frequency[0]), frequency[-1]))
    axis = np.log(frequency)
    return complex(np.interp(where, axis, values.real), np.interp(where, axis, values.imag))


def capacitance(frequency, admittance, at):
    """Capacitance of an admittance at a frequency where it is capacitive (its imaginary part the larger)."""
    value = at_frequency(frequency, admittance, at)
    if not value.imag > abs(value.real):
        raise MeasureError(f"the admittance {value.real:.3g} {value.imag:+.3g}j S at {at:.3g} Hz is not capacitive")
    return value.imag / (2 * math.pi * at)


def parallel_equivalent(frequency, admittance, at):
    """Capacitance and conductance in parallel that give an admittance at a frequency; it must not be inductive."""
    value = at_frequency(frequency, admittance, at)
    if not value.imag > 0:
        raise MeasureError(f"the admittance {value.real:.3g} {value.imag:+.3g}j S at {at:.3g} Hz is not capacitive")
    return value.imag / (2 * math.pi * at), value.real


def least_conductance(frequency, admittance):
    """Smallest real part of an admittance over its sweep, and the frequency where it falls."""
    frequency, admittance = np.asarray(frequency, dtype=float), np.asarray(admittance)
    if len(frequency) < 2 or len(frequency) != len(admittance):
        raise MeasureError("an admittance sweep needs at least two points and one value for each")
    index = int(np.argmin(admittance.real))
    return float(admittance.real[index]), float(frequency[index])


def mean_between(time, signal, start, end):
    """Time-weighted mean of a signal between two times."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {start:.3g} to {end:.3g} s is outside the run ({time[0]:.3g} to {time[-1]:.3g} s)")
    grid = np.linspace(start, end, 2001)
    return float(np.mean(np.interp(grid, time, signal)))


MOS_TERMS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def noise_terms(columns):
    """Every generator's output density from ngspice's noise plot, keyed by device and term."""
    terms = {}
    for name, values in columns.items():
        if name.startswith("onoise.") and name.rsplit(".", 1)[-1] in MOS_TERMS:
            device, term = name[len("onoise."):].rsplit(".", 1)
        elif name.startswith("onoise_") and name.rsplit("_", 1)[-1] in ("thermal", "1overf"):
            device, term = name[len("onoise_"):].rsplit("_", 1)
        else:
            continue
        terms[(device, term)] = values[0]
    if not terms:
        raise MeasureError("the noise plot holds no generator")
    return terms


def unknown_channels(terms, replacements):
    """Devices whose channel term is negative or not a number and that have no estimate."""
    return sorted(device for (device, term), values in terms.items()
                  if term == "id" and device not in replacements
                  and (not np.all(np.isfinite(values)) or np.any(values < 0))
                  and not any(device in also for _, _, also in replacements.values()))


def corrected_noise(terms, replacements, leave_out=()):
    """Output density with each bad channel term replaced.

    replacements maps a device whose channel term is negative or not a number to (reference, ratio, also):
    the reference generator's density times the square root of ratio stands in for the device's channel
    noise, and the channel terms of the devices in also are dropped with it (a parallel pair).
    """
    kept = {key: values for key, values in terms.items() if not (key[0] in leave_out and key[1] == "id")}
    estimated = {}
    for device, (reference, ratio, also) in replacements.items():
        if reference not in terms:
            raise MeasureError(f"no generator {reference} to estimate {device} from")
        for name in (device, *also):
            kept.pop((name, "id"), None)
        estimated[device] = terms[reference] * math.sqrt(ratio)
    bad = [key for key, values in kept.items() if not np.all(np.isfinite(values)) or np.any(values < 0)]
    if bad:
        raise MeasureError(f"negative or unknown noise left in {', '.join(f'{d}.{t}' for d, t in bad[:5])}")
    contributions = {**{key: values for key, values in kept.items()}, **{(device, "id"): values for device, values in estimated.items()}}
    total = np.sqrt(sum(values ** 2 for values in contributions.values()))
    return total, contributions
