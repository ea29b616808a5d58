"""Datasheet curves from bench runs"""

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from . import measure, post

LIMIT_BYTES = 100_000
DPI = 100
COMP_CORNERS = ("tt", "ss_cold", "ff_hot")
CODE_BITS = [f"code{k}" for k in range(7, -1, -1)]
TRIM_BITS = ["trim4", "trim3", "trim2", "trim1", "trim0"]
SAMPLE_COLOUR = "#8db6dc"
GROUP_NAMES = {"ota": "transconductor", "trim": "trim DAC", "bias": "bias mirror", "bank_mos": "bank NMOS",
               "bank_res": "bank resistors", "cal": "calibration switch", "bench": "bench", "wells": "p-well diodes"}


def bench_folder(run, bench, corner):
    """The folder of one corner's run inside a `signoff sim` output folder."""
    where = Path(run) / "spec" / bench / corner
    if not where.is_dir():
        raise measure.MeasureError(f"{run}: no run of {bench} at {corner} ({where} is missing)")
    return where


def sample_folders(run, bench, corner):
    """Every mismatch sample's folder of one corner, in sample order."""
    folders = sorted((Path(run) / "spec" / bench).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise measure.MeasureError(f"{run}: no mismatch samples of {bench} at {corner}")
    return folders


def bus_value(columns, names, high):
    """The integer on a bus at every sample, most significant bit first."""
    value = np.zeros(len(columns[names[0]][0]), dtype=int)
    for name in names:
        value = 2 * value + (columns[name][0] > high)
    return value


def save(figure, path):
    """Write a PNG and refuse one that is too large for the documents."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Reduce the picture to 64 colours, which keeps a line plot small with no visible loss
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size >= LIMIT_BYTES:
        path.unlink()
        raise measure.MeasureError(f"{path} would be {size} bytes, not under {LIMIT_BYTES}")
    print(f"plots: wrote {path} ({size / 1000:.1f} kB)", flush=True)
    return size


# Power-up and code steps

def read_power_up(where):
    columns = measure.read_table(where / "top.txt", ["time", "source", "good", "ready", "sink", *TRIM_BITS, *CODE_BITS])
    time = columns["time"][0]
    if len(time) < 2 or not np.all(np.diff(time) >= 0):
        raise measure.MeasureError(f"{where / 'top.txt'}: the time does not rise")
    high = 0.5 * max(float(np.max(columns[name][0])) for name in CODE_BITS)
    if not high > 0:
        raise measure.MeasureError(f"{where / 'top.txt'}: the code bus never rises")
    return {
        "time": time,
        "avdd": measure.single(columns, "source"),
        "good": measure.single(columns, "good"),
        "ready": measure.single(columns, "ready"),
        "trim": bus_value(columns, TRIM_BITS, high),
        "steps": measure.code_steps(time, [columns[name][0] for name in CODE_BITS], high),
        "iout": measure.single(columns, "sink"),
    }


def plot_power_up(record, path):
    time = 1e6 * record["time"]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 6.4), gridspec_kw={"height_ratios": [1.2, 0.8, 0.8, 1.6]})

    # Draw the supply and the reset
    axes[0].plot(time, record["avdd"], label="AVDD source")
    axes[0].plot(time, record["good"], label="power_good")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", fontsize=8)

    # Draw ready and the trim code
    axes[1].plot(time, record["ready"], color="C2")
    axes[1].set_ylabel("ready (V)")
    axes[2].step(time, record["trim"], where="post", color="C3")
    axes[2].set_ylabel("trim code")
    axes[2].set_ylim(-1, 32)
    axes[2].set_yticks([0, 8, 16, 24, 31])

    # Draw iout and label each step with its code
    axes[3].plot(time, 1e3 * record["iout"], color="C0")
    axes[3].set_ylabel("iout (mA)")
    axes[3].set_ylim(-0.8, 15)
    ends = [begin for begin, _ in record["steps"][1:]] + [record["time"][-1]]
    for (begin, code), end in zip(record["steps"], ends):
        axes[3].text(1e6 * 0.5 * (begin + end), 13.6, f"{code}", ha="center", fontsize=8)
    axes[3].set_xlabel("time (us)")
    axes[3].set_xlim(time[0], time[-1])
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.align_ylabels(axes)
    figure.tight_layout()
    return save(figure, path)


# Linearity

def linearity(currents):
    return measure.dnl(currents), measure.inl(currents)


def plot_linearity(samples, nominal, path):
    codes = np.arange(256)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for index, currents in enumerate(samples):
        steps, integral = linearity(currents)
        label = f"{len(samples)} mismatch samples" if index == 0 else None
        axes[0].plot(codes[1:], steps, color=SAMPLE_COLOUR, linewidth=0.7, label=label)
        axes[1].plot(codes, integral, color=SAMPLE_COLOUR, linewidth=0.7, label=label)
    steps, integral = linearity(nominal)
    axes[0].plot(codes[1:], steps, color="black", linewidth=1.0, label="no mismatch")
    axes[1].plot(codes, integral, color="black", linewidth=1.0, label="no mismatch")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[1].set_xlim(0, 255)
    axes[1].set_xticks([0, 32, 64, 96, 128, 160, 192, 224, 255])
    axes[0].legend(loc="upper left", fontsize=8, ncol=2)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.align_ylabels(axes)
    figure.tight_layout()
    return save(figure, path)


# Output compliance

def read_compliance(where):
    columns = measure.read_table(where / "comp.txt", ["pin", "current"])
    pin, current = measure.single(columns, "pin"), measure.single(columns, "current")
    measure.compliance_pct(pin, current)
    order = np.argsort(pin)
    return pin[order], current[order]


def plot_compliance(curves, path):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for corner, (pin, current) in curves.items():
        reference = float(np.interp(2.5, pin, current))
        axes[0].plot(pin, 1e3 * current, label=corner)
        axes[1].plot(pin, 1e6 * (current - reference) / reference, label=corner)
    for axis in axes:
        axis.axvspan(0.7, 5.0, color="0.92", zorder=0)
        axis.grid(alpha=0.3)
    axes[0].ticklabel_format(axis="y", useOffset=False)
    axes[0].set_ylabel("iout (mA)")
    axes[1].set_ylabel("change from 2.5 V (ppm)")
    axes[1].set_xlabel("iout voltage (V)")
    axes[0].legend(loc="lower center", bbox_to_anchor=(0.5, 0.55), ncol=3, fontsize=8)
    figure.align_ylabels(axes)
    figure.tight_layout()
    return save(figure, path)


# Output noise

def read_noise(where):
    frequency, total, contributions, _ = post.noise_spectrum(where)
    groups = {}
    for (device, _), density in contributions.items():
        groups.setdefault(post.group(device), []).append(density)
    shares = {name: np.sqrt(sum(density ** 2 for density in densities)) for name, densities in groups.items()}
    return frequency, total, shares


def plot_noise(frequency, total, shares, path, shown=4):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.loglog(frequency, 1e9 * total, color="black", label="total")
    largest = sorted(shares, key=lambda name: -measure.rms(frequency, shares[name], frequency.min(), frequency.max()))
    for name in largest[:shown]:
        axis.loglog(frequency, 1e9 * shares[name], linewidth=0.9, label=GROUP_NAMES.get(name, name))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(r"iout noise (nA/$\sqrt{\mathrm{Hz}}$)")
    axis.set_xlim(frequency.min(), frequency.max())
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, path)


# Output impedance

def read_zout(where):
    """|Zout| at each code of the zout bench, checked as its post checks it."""
    curves = {}
    for code in post.ZOUT_CODES:
        frequency, admittance = post.zout_curve(where, code)
        measure.parallel_equivalent(frequency, admittance, post.C_PIN_HZ)
        if np.any(admittance == 0):
            raise measure.MeasureError(f"{where / f'zout{code}.txt'}: an admittance is 0")
        curves[code] = (frequency, np.abs(1 / admittance))
    return curves


def plot_zout(curves, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for code, (frequency, impedance) in curves.items():
        axis.loglog(frequency, impedance, label=f"code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zout| at iout (Ohm)")
    axis.set_xlim(min(frequency.min() for frequency, _ in curves.values()), max(frequency.max() for frequency, _ in curves.values()))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, path)


# Laser fault

def read_fault(where):
    names = ["supply", "pin_voltage", "sink", "fault", "disable"]
    columns = measure.read_table(where / "headroom.txt", ["time", *names])
    time = columns["time"][0]
    if len(time) < 2 or not np.all(np.diff(time) >= 0):
        raise measure.MeasureError(f"{where / 'headroom.txt'}: the time does not rise")
    return {"time": time, **{name: measure.single(columns, name) for name in names}}


def plot_fault(record, path):
    time = 1e6 * record["time"]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6), gridspec_kw={"height_ratios": [1.2, 1.4, 0.8]})

    # Draw the laser's supply and the pin
    axes[0].plot(time, record["supply"], label="laser supply")
    axes[0].plot(time, record["pin_voltage"], label="iout pin")
    axes[0].axhline(0.7, color="0.5", linestyle=":", linewidth=0.8)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower left", fontsize=8)

    # Draw iout
    axes[1].plot(time, 1e3 * record["sink"], color="C2")
    axes[1].set_ylabel("iout (mA)")
    axes[1].set_ylim(-0.8, 15)

    # Draw fault and disable
    axes[2].plot(time, record["fault"], color="C3", label="fault")
    axes[2].plot(time, record["disable"], color="C4", linestyle="--", label="disable")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper left", fontsize=8)
    axes[2].set_xlabel("time (us)")
    axes[2].set_xlim(time[0], time[-1])
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.align_ylabels(axes)
    figure.tight_layout()
    return save(figure, path)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m aubris.plots", description="Draw the datasheet's curves from `signoff sim` output folders.")
    parser.add_argument("--top", default="build/sim/top_tt", help="run of top at tt")
    parser.add_argument("--dnl-samples", default="build/sim/dnl_tt_mc", help="run of dnl at tt with mismatch")
    parser.add_argument("--dnl", default="build/sim/dnl_tt", help="run of dnl at tt without mismatch")
    parser.add_argument("--comp", default="build/sim/comp_{corner}", help="runs of comp, {corner} standing for each corner")
    parser.add_argument("--noise", default="build/sim/noise_tt", help="run of noise at tt")
    parser.add_argument("--zout", default="build/sim/zout_tt", help="run of zout at tt")
    parser.add_argument("--headroom", default="build/sim/headroom_tt", help="run of headroom at tt")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    out = Path(options.out)
    try:
        # Read every input before drawing, so that a bad one leaves no plot behind
        print("plots: reading the runs", flush=True)
        power_up = read_power_up(bench_folder(options.top, "top", "tt"))
        samples = [post.code_currents(where) for where in sample_folders(options.dnl_samples, "dnl", "tt")]
        nominal = post.code_currents(bench_folder(options.dnl, "dnl", "tt"))
        curves = {corner: read_compliance(bench_folder(options.comp.format(corner=corner), "comp", corner)) for corner in COMP_CORNERS}
        noise = read_noise(bench_folder(options.noise, "noise", "tt"))
        impedance = read_zout(bench_folder(options.zout, "zout", "tt"))
        fault = read_fault(bench_folder(options.headroom, "headroom", "tt"))

        plot_power_up(power_up, out / "power_up.png")
        plot_linearity(samples, nominal, out / "dnl_inl.png")
        plot_compliance(curves, out / "compliance.png")
        plot_noise(*noise, out / "noise.png")
        plot_zout(impedance, out / "zout.png")
        plot_fault(fault, out / "fault.png")
    except measure.MeasureError as error:
        sys.stderr.write(f"aubris.plots: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
