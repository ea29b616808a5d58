"""Aubris yield model"""

import contextlib
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, post, straps

BOLTZMANN = 1.380649e-23
BITS = 8
FULL_CODE = 255
TRIM_BITS = 5
TRIM_CODE = 16
VREF = 0.15
VOUT = 1.5
SAMPLES = 10000
SEED = 1

# vgate where the transconductor's offset is taken (vref_por, as in calibration), and the step for its gain
OFFSET_GATE_V = 1.2
GAIN_STEP_V = 0.1

# Calibration timing of the sequencer: zero released, two 500 ns clocks, strobe
ZERO_RELEASE_S = 0.2e-6
INTEGRATION_S = 1.0e-6

# Limits that the yield is counted against
RESIDUAL_LIMIT_MV = 0.6
DNL_LIMIT_LSB = 0.8
RESIDUAL_STRETCH_MV = 0.3
INL_STRETCH_LSB = 1.0

# Drawn bank, and the codes around the two largest carries
SENSE_GDS = "build/gds/sense_bank.gds"
STEP_CODES = (0, 63, 64, 127, 128, FULL_CODE)

# Mirror pairs of the transconductor, each with the same sensitivity in opposite sign
OTA_PAIRS = [("xm1", "xm2"), ("xm5", "xm6"), ("xm7", "xm8"), ("xm9", "xm10"), ("xm11", "xm12")]

# Noise band of the specification, and the spot frequencies compared with .noise
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 1e7
NOISE_SPOTS_HZ = (1e3, 1e5, 1e6)


class SimulationError(measure.MeasureError):
    """A block simulation failed or printed less than the model needs."""


# Netlist and kit parameters

def subcircuit(netlist, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends\b", text)
    if not match:
        raise measure.MeasureError(f"the netlist has no subcircuit {name}")
    return [line.split("$")[0].strip() for line in match[1].split("\n") if line.strip() and not line.startswith("*")]


def instance(netlist, cell, name, values=None):
    """Model and numeric parameters of one instance, with braced expressions evaluated from values."""
    for line in subcircuit(netlist, cell):
        words = line.split()
        if words[0].lower() != name.lower():
            continue
        models = [word for word in words[1:] if "=" not in word and word.lower().startswith("sky130_fd_pr__")]
        if not models:
            raise measure.MeasureError(f"{cell}.{name} is not a kit device")
        model = models[0]
        parameters = {}
        for key, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line):
            expression = expression.strip("{}")
            for symbol, value in (values or {}).items():
                expression = re.sub(rf"\b{symbol}\b", repr(value), expression)
            if not re.fullmatch(r"[\d.eE+\-*/() ]+", expression):
                raise measure.MeasureError(f"{cell}.{name}: cannot evaluate {key}={expression}")
            parameters[key.lower()] = float(eval(expression, {"__builtins__": {}}))
        return model, parameters
    raise measure.MeasureError(f"{cell} has no instance {name}")


def parameters_of(line):
    """Numeric parameters of an instance line."""
    found = {}
    for key, value in re.findall(r"(\w+)\s*=\s*([-+\d.eE]+)(?=\s|$)", line):
        found[key.lower()] = float(value)
    return found


def bank_devices(netlist):
    """The sense bank's unit resistor (model and sizes) and each branch's NMOS (model, total width, length).

    The bank is flat, as drawn and extracted: every unit and every finger is its own kit device, and a
    finger belongs to the branch whose gate port it sits on. The output cascode's fingers (on vcasc) and
    the met3 net tie of vss_sense belong to no branch.
    """
    unit, branches = None, {}
    for line in subcircuit(netlist, "sense_bank"):
        words = line.split()
        models = [word for word in words[1:] if "=" not in word and word.lower().startswith("sky130_fd_pr__")]
        if not models:
            continue
        model = models[0].lower()
        size = parameters_of(line)
        if model.startswith("sky130_fd_pr__res_high_po"):
            if "l" not in size or (model == "sky130_fd_pr__res_high_po" and "w" not in size):
                raise measure.MeasureError(f"sense_bank: {words[0]} has no size")
            unit = unit or (model, size)
        elif model == "sky130_fd_pr__res_generic_m3":
            continue
        elif model == "sky130_fd_pr__nfet_g5v0d10v5":
            gate = words[2].lower()
            if gate == "vcasc":
                continue
            match = re.fullmatch(r"gate(\d)", gate)
            if not match or "w" not in size or "l" not in size:
                raise measure.MeasureError(f"sense_bank: {words[0]} is on gate {gate}, or has no size")
            width, length = branches.get(int(match[1]), (0.0, size["l"]))
            if length != size["l"]:
                raise measure.MeasureError(f"sense_bank: branch {match[1]} mixes lengths")
            branches[int(match[1])] = (width + size["w"] * size.get("mult", 1), length)
        else:
            raise measure.MeasureError(f"sense_bank: {words[0]} is a {model}, which the model does not know")
    if unit is None:
        raise measure.MeasureError("sense_bank holds no res_high_po unit")
    missing = [k for k in range(BITS) if k not in branches]
    if missing:
        raise measure.MeasureError(f"sense_bank has no NMOS on gate{missing[0]}")
    return unit, {k: ("sky130_fd_pr__nfet_g5v0d10v5", *branches[k]) for k in range(BITS)}


def kit_parameters(header):
    """Mismatch coefficients from the models file that the header includes."""
    match = re.search(r"(?m)^\.include\s+\"?(\S*models_global\.spice)", header)
    if not match:
        raise measure.MeasureError("the header includes no models_global.spice")
    text = Path(match[1]).read_text()
    found = {}
    for name in ("sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head",
                 "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"):
        value = re.search(rf"(?m)^\+\s*{name}\s*=\s*([-+\d.eE]+)", text)
        if not value:
            raise measure.MeasureError(f"{match[1]} has no {name}")
        found[name] = float(value[1])
    factor = re.search(r"(?m)^\.param\s+mismatch_factor\s*=\s*([-+\d.eE]+)", header)
    if not factor:
        raise measure.MeasureError("the header sets no mismatch_factor")
    return {name: value * float(factor[1]) for name, value in found.items()}


def threshold_sigma(kit, model, width, length):
    """Threshold mismatch of one device in volts, as the kit draws it (coefficient over root area in um2)."""
    kind = "pfet" if "pfet" in model else "nfet"
    return kit[f"sw_mm_vth0_sky130_fd_pr__{kind}_g5v0d10v5"] / math.sqrt(width * length)


# Simulation

ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"^Warning from checkvalid|no such (vector|command)|Can't evaluate|Unable to open")


def values(text, names):
    """The last value printed under each name, as 'name = number'."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", text):
        found[name.lower()] = word
    result = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"no value of {name} was printed")
        try:
            number = float(found[name.lower()])
        except ValueError:
            raise SimulationError(f"{name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"{name} is not finite")
        result[name] = number
    return result


def simulate(folder, name, body, names, minutes=5):
    """Run one deck in the run folder and return its printed values."""
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    print(f"model: simulating {name}", file=sys.stderr, flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as expired:
        # Keep what ngspice printed before the time-out, its stepping notes among it
        partial = [part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                   for part in (expired.stdout, expired.stderr)]
        (folder / f"{name}.log").write_text("".join(partial))
        raise SimulationError(f"{name}.sp ran longer than {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{name}.sp failed: {errors[0] if errors else f'exit code {done.returncode}'}")
    return values(log, names)


def head(title, environment):
    return f"""{title}
.include "{environment['header']}"
.include "{environment['netlist']}"
"""


CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def unit_deck(environment, unit):
    model, size = unit
    sizes = " ".join(f"{key}={value:g}" for key, value in size.items() if key in ("w", "l"))
    # The fixed-width resistors wrap the scalable one as x0
    inner = "xunit" if model == "sky130_fd_pr__res_high_po" else "xunit.x0"
    return head("Aubris model: one sense unit", environment) + f"""
Vunit top 0 {VREF}
Xunit top 0 0 {model} {sizes}
{CONTROL}op
let unit_ohm = -{VREF} / i(vunit)
let head_ohm = @r.{inner}.rhead[resistance]
let body_ohm = @r.{inner}.rbody[resistance]
print unit_ohm head_ohm body_ohm
.endc
.end
"""


def bank_deck(environment):
    weights = " + ".join(f"{2 ** k} * v(tap{k})" for k in reversed(range(BITS)))
    taps = " ".join(f"tap{k}" for k in reversed(range(BITS)))
    return head("Aubris model: sense bank at code 255 from one gate line", environment) + f"""
Vavdd avdd 0 {{vdd}}
Viout iout_source 0 {VOUT}
Riout iout_source iout 1
Vgate gate_source 0 1.1
Rgate gate_source gate 10

* Cascode gate amplifier in run, from 10 uA and vref_por
Iibias avdd ibias 10u
Vref_por vref_por 0 1.2
Xbias avdd 0 ibias pbias pcasc nbias ncasc bias
Xcascode avdd 0 pbias vref_por avdd avdd drain vcasc cascode_amp

* Bank, with vss_sense on ground through its net tie
Xbank iout 0 avdd vcasc drain 0 {' '.join(['gate'] * BITS)} {taps} sense_bank

* Drains at the amplifier's reference, vcasc a cascode's Vgs above them and
* the amplifier's output 1.2 V below vcasc, so that the follower conducts
.nodeset v(drain)=0.5 v(vcasc)=1.4 v(xcascode.error)=0.2
{CONTROL}dc vgate 0.8 1.6 0.001
let mean = ({weights}) / {FULL_CODE}
wrdata bank.txt mean
.endc
.end
"""


def ota_deck(environment, devices):
    vdd = float(environment["vdd"])

    def trim(code, half):
        lines = []
        for k in range(TRIM_BITS):
            bit = (code >> k) & 1
            lines += [f"alter vt{k} dc = {vdd * bit}", f"alter vtb{k} dc = {vdd * (1 - bit)}"]
        return "\n".join(lines + [f"alter vh dc = {vdd * half}", f"alter vhb dc = {vdd * (1 - half)}"])

    sources = "\n".join(f"vt{k} t{k} 0 0\nrt{k} t{k} trim{k} 1k noisy=0\nvtb{k} tb{k} 0 0\nrtb{k} tb{k} trim_b{k} 1k noisy=0"
                        for k in range(TRIM_BITS))
    bits = " ".join(f"trim{k}" for k in reversed(range(TRIM_BITS)))
    complements = " ".join(f"trim_b{k}" for k in reversed(range(TRIM_BITS)))
    sensitivities = []
    for index, path in enumerate(devices):
        sensitivities.append(f"""let previous[0] = {path}[delvto]
let shifted = previous + 1e-3
alter {path}[delvto] = shifted
op
let sensitivity{index} = (v(inm) - v(inp) - reference) / 1e-3
print sensitivity{index}
let shifted = previous
alter {path}[delvto] = shifted""")
    return head("Aubris model: transconductor and trim DAC", environment) + f"""
* Tight tolerances need more than the default 100 iterations from the nodeset
.option reltol=1e-6 abstol=1e-14 vntol=1e-8 itl1=1000

* Supplies and references
vsupply supply 0 {{vdd}}
rsupply supply avdd 1
ibias avdd ibias 10u
ribias avdd ibias 100meg
vvref vref_src 0 {VREF} ac 1
rvref vref_src inp 1k noisy=0
vpor vref_por_src 0 1.2
rpor vref_por_src vref_por 1k noisy=0

* Trim code and half cell
{sources}
vh h 0 0
rh h half 1k noisy=0
vhb hb 0 0
rhb hb half_b 1k noisy=0

* Blocks, loaded by the compensation capacitor and the gates
xbias avdd 0 ibias pbias pcasc nbias ncasc bias
xota avdd 0 inp inm out fold_p fold_n pbias pcasc nbias ncasc gm_ota
xtrim avdd 0 {bits} {complements} half half_b fold_p fold_n pbias vref_por trim_dac
cload out 0 14p

* DC servo on inm holds the output at vset and opens above a few millihertz
vset set 0 {OFFSET_GATE_V}
gservo 0 servo out set 1u
rservo servo 0 1g noisy=0
cservo servo 0 1
binm inm_src 0 v = {VREF} + 0.05 * tanh(v(servo) / 0.05)
rinm inm_src inm 1k noisy=0

* Servo loop from its set point
.nodeset v(out)={OFFSET_GATE_V} v(servo)=0 v(inm)={VREF}

{CONTROL}let reference = 0
let previous = 0

* Input-referred noise at the fixed code, first so that its plot is noise1
{trim(TRIM_CODE, 0)}
noise v(out) vvref dec 10 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}
setplot noise1
wrdata ota_noise.txt inoise_spectrum

* Offset at the ends of the trim range
{trim(0, 0)}
op
let offset_code0 = v(inm) - v(inp)
print offset_code0
{trim(2 ** TRIM_BITS - 1, 0)}
op
let offset_code31 = v(inm) - v(inp)
print offset_code31

* Half cell at the fixed code
{trim(TRIM_CODE, 1)}
op
let offset_half = v(inm) - v(inp)
print offset_half

* Gain from two output levels
{trim(TRIM_CODE, 0)}
alter vset dc = {OFFSET_GATE_V - GAIN_STEP_V}
op
let offset_low = v(inm) - v(inp)
print offset_low
alter vset dc = {OFFSET_GATE_V}

* Fixed code, with the devices' operating points
op
let offset_fixed = v(inm) - v(inp)
let reference[0] = offset_fixed
let gm_input = @m.xota.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
print offset_fixed gm_input

* Offset per volt of threshold on each device
{chr(10).join(sensitivities)}

.endc
.end
"""


def core_deck(environment, root):
    return head("Aubris model: core at code 255 and the fixed trim code", environment) + f"""
.include "{root / 'spice/aubris_core.spice'}"
.option reltol=1e-6 abstol=1e-14 vntol=1e-8
.param code={FULL_CODE} trim_code={TRIM_CODE} vout={VOUT} ac_ref=1
.include "{root / 'benches/core_bench.inc'}"
{CONTROL}op
let sink = -i(viout)
let gate = v(vgate)
let tap_vgs = @m.xcore.xswitch0.xmt.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let tap_vth = @m.xcore.xswitch0.xmt.msky130_fd_pr__nfet_g5v0d10v5[vth]
print sink gate tap_vgs tap_vth
{chr(10).join(f"let switch{k} = 1 / (1 / @m.xcore.xswitch{k}.xmt.msky130_fd_pr__nfet_g5v0d10v5[gds] + @r.xcore.xswitch{k}.rt[resistance]){chr(10)}print switch{k}" for k in range(BITS))}
ac dec 10 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}
let transfer = mag(i(viout))
wrdata core_transfer.txt transfer
.endc
.end
"""


def steps_deck(environment, root):
    """The core with the drawn bank at the codes around the two largest carries, as the DNL bench runs them."""
    points = []
    for code in STEP_CODES:
        points.append(f"alter vcode dc = {code}\nop\nlet sink{code} = -i(viout)\nprint sink{code}")
    return head("Aubris model: carry steps of the core on transistors", environment) + f"""
.include "{root / 'spice/aubris_core.spice'}"
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 itl1=400
.param code=0 trim_code={TRIM_CODE} vout={VOUT} ac_ref=0
.include "{root / 'benches/core_bench.inc'}"
{CONTROL}
{chr(10).join(points)}
.endc
.end
"""


def noise_deck(environment, root):
    """The noise bench's own deck, on the netlists of this run."""
    lines = (root / "benches/noise.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            line = f'.include "{(root / "benches" / words[1]).resolve()}"'
        body.append(line)
    return head(lines[0], environment) + "\n".join(body) + "\n"


def calibration_deck(environment, root):
    """The core in calibration with enables low, integrating from the zero phase at two trim codes."""
    sources = []
    for k in range(TRIM_BITS):
        sources += [f"Vtrim{k} trim{k}_source 0 {{dvdd * (floor(trim_code / {2 ** k}) - 2 * floor(trim_code / {2 ** (k + 1)}))}}",
                    f"Rtrim{k} trim{k}_source trim{k} 200"]
    for k in range(BITS):
        sources += [f"Venable{k} enable{k}_source 0 0", f"Renable{k} enable{k}_source enable{k} 200"]
    release, end = ZERO_RELEASE_S, ZERO_RELEASE_S + INTEGRATION_S
    trims = " ".join(f"trim{k}" for k in reversed(range(TRIM_BITS)))
    enables = " ".join(f"enable{k}" for k in reversed(range(BITS)))
    return head("Aubris model: integration gain in calibration", environment) + f"""
.include "{root / 'spice/aubris_core.spice'}"
.param trim_code={TRIM_CODE}

* Supplies and references
Vavdd avdd_source 0 {{vdd}}
Ravdd avdd_source avdd 0.5
Vdvdd dvdd_source 0 {{dvdd}}
Rdvdd dvdd_source dvdd 1
Vref vref_source vss_sense {VREF}
Rref vref_source vref 50
Vref_por vref_por_source 0 1.2
Rref_por vref_por_source vref_por 500
Bibias avdd ibias I = 10u * min(1, max(0, (v(avdd) - v(ibias)) / 0.2))
Ribias avdd ibias 100meg
Viout iout_source 0 {VOUT}
Riout iout_source iout 1

* Calibration inputs on DVDD: half on, zero released once
{chr(10).join(sources)}
Vhalf half_source 0 {{dvdd}}
Rhalf half_source half 200
Vcal cal_source 0 {{dvdd}}
Rcal cal_source cal 200
Vzero zero_source 0 pwl(0 {{dvdd}} {release:g} {{dvdd}} {release + 5e-9:g} 0)
Rzero zero_source zero 200
Vstrobe strobe_source 0 0
Rstrobe strobe_source strobe 200
Rdisable disable 0 200
Rarm arm 0 200
Ccompare compare 0 5f
Creset rst_n 0 5f
Ctrip trip 0 5f

Xcore avdd dvdd 0 iout vref vref_por ibias vss_sense {trims} half cal zero strobe
+ {enables} compare rst_n vgate vsense disable arm trip aubris_core

{CONTROL}save v(vgate) v(xcore.vcompare)
tran 5n {end:g}
meas tran gate_fixed find v(vgate) at={end:g}
meas tran compare_fixed find v(xcore.vcompare) at={end:g}
alterparam trim_code={TRIM_CODE - 1}
reset
tran 5n {end:g}
meas tran gate_below find v(vgate) at={end:g}
meas tran compare_below find v(xcore.vcompare) at={end:g}
.endc
.end
"""


# Parameters

@dataclass
class Parameters:
    """Everything the model equations take, from block simulations at one corner and the kit's mismatch data."""

    unit_ohm: float
    head_ohm: float
    body_ohm: float
    head_sigma: float
    body_sigma: float
    offset_mid: float
    trim_lsb: float
    half_step: float
    gain: float
    gm: float
    vgate_calibration: float
    vgate_run: float
    feedback: float
    integration_gain: float
    pretrim_sigma: float
    cell_sigma: float
    latch_sigma: float
    nmos_sigma: np.ndarray
    tap_sigma: np.ndarray
    ports: np.ndarray
    across: np.ndarray
    gate_ohm: np.ndarray
    switch_siemens: np.ndarray
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    transfer: np.ndarray
    temperature: float

    @property
    def loop_gain(self):
        return self.gain * self.feedback

    @property
    def integration_capacitance(self):
        return self.gm * INTEGRATION_S / self.integration_gain


# Equations

def sense_voltage(parameters, offset):
    """vsense that the loop holds: Vref plus the input offset taken at vgate 1.2 V, less the gain error at vgate in run."""
    return VREF + offset - (parameters.vgate_run - parameters.vgate_calibration) / parameters.gain


def trim_offset(parameters, offset_mid, codes, cells=None, half=0):
    """Input offset at each trim code: every unit cell steers half its step one way or the other."""
    codes = np.asarray(codes)
    cells = np.zeros(codes.shape + (2 ** TRIM_BITS - 1,)) if cells is None else np.broadcast_to(cells, codes.shape + (2 ** TRIM_BITS - 1,))
    owner = np.repeat(np.arange(TRIM_BITS), [2 ** k for k in range(TRIM_BITS)])
    steer = 2 * ((codes[..., None] >> owner) & 1) - 1
    return offset_mid - 0.5 * parameters.trim_lsb * np.sum(steer * (1 + cells), axis=-1) + half


def search(parameters, offset_mid, cells, half_step, threshold):
    """Successive approximation with the half cell on: keep a bit while the trimmed offset plus the half step is above the latch's threshold."""
    offset_mid = np.asarray(offset_mid, dtype=float)
    threshold = np.broadcast_to(threshold, offset_mid.shape + (TRIM_BITS,))
    decided = np.zeros(offset_mid.shape, dtype=int)
    for bit in reversed(range(TRIM_BITS)):
        trial = decided | (1 << bit)
        remaining = trim_offset(parameters, offset_mid, trial, cells, half_step)
        decided = np.where(remaining > threshold[..., bit], trial, decided)
    return decided


def full_scale(parameters, offset, code=FULL_CODE):
    return code * sense_voltage(parameters, offset) / parameters.unit_ohm


def ideal_ports(unit_ohm):
    """Port matrix and unit voltages of a bank without straps, each tap on its own source."""
    branch = np.diag(unit_ohm / 2.0 ** np.arange(BITS))
    ports = np.block([[branch, branch], [branch, branch]])
    owner = np.repeat(np.arange(BITS), [2 ** k for k in range(BITS)])
    across = np.zeros((FULL_CODE, 2 * BITS))
    across[np.arange(FULL_CODE), owner] = unit_ohm / 2.0 ** owner
    across[np.arange(FULL_CODE), BITS + owner] = unit_ohm / 2.0 ** owner
    return ports, across


def bank_ports(parameters, conductance_change):
    """Port matrix of each sample, moved to first order by each unit's conductance change."""
    change = np.atleast_2d(conductance_change)
    weighted = change[:, :, None] * parameters.across[None]
    return parameters.ports[None] - np.matmul(weighted.transpose(0, 2, 1), parameters.across)


def code_currents(parameters, conductance_change, threshold_shift, switch_siemens, sense):
    """Sink current at every code, for each sample row.

    Each enabled branch NMOS sees the common gate less its threshold shift, its own 1/gm and the voltage
    at its source in the bank's network. Each enabled tap switch joins its tap label to vsense, which the
    loop holds at sense, and draws no net current from it. The currents of the switches flow in the bank,
    so the taps are not taken to be equal. Where the port matrix has a last Kelvin port, sense is taken
    above that node's voltage, as vref is referred to vss_sense.
    """
    ports = bank_ports(parameters, conductance_change)
    samples = ports.shape[0]
    shift = np.broadcast_to(threshold_shift, (samples, BITS))
    switch = np.broadcast_to(switch_siemens, (samples, BITS))
    currents = np.zeros((samples, 2 ** BITS))
    for code in range(1, 2 ** BITS):
        on = np.nonzero((code >> np.arange(BITS)) & 1)[0]
        count = len(on)
        sources, taps = on, BITS + on

        # Unknowns: NMOS currents, tap switch currents, gate level
        system = np.zeros((samples, 2 * count + 1, 2 * count + 1))
        given = np.zeros((samples, 2 * count + 1))
        system[:, :count, :count] = ports[:, sources][:, :, sources] + np.diag(parameters.gate_ohm[on])
        system[:, :count, count:2 * count] = ports[:, sources][:, :, taps]
        system[:, :count, -1] = -1
        given[:, :count] = -shift[:, on]
        system[:, count:2 * count, :count] = switch[:, on, None] * ports[:, taps][:, :, sources]
        system[:, count:2 * count, count:2 * count] = switch[:, on, None] * ports[:, taps][:, :, taps] + np.eye(count)
        given[:, count:2 * count] = switch[:, on] * sense
        if ports.shape[-1] > 2 * BITS:
            system[:, count:2 * count, :count] -= switch[:, on, None] * ports[:, None, -1, sources]
            system[:, count:2 * count, count:2 * count] -= switch[:, on, None] * ports[:, None, -1, taps]
        system[:, -1, count:2 * count] = 1
        solution = np.linalg.solve(system, given[..., None])[..., 0]
        currents[:, code] = np.sum(solution[:, :count], axis=1)
    return currents


def gate_resistance(ports, widths, feedback):
    """1/gm of each branch, scaled as 1 over its width, so that the bank has the simulated feedback.

    The feedback is the slope of the taps' weighted mean against the common gate, all branches on and
    no tap switch, as the bank deck measures it.
    """
    widths = np.asarray(widths, dtype=float)
    weights = 2.0 ** np.arange(BITS) / FULL_CODE

    def slope(scale):
        currents = np.linalg.solve(ports[:BITS, :BITS] + np.diag(scale / widths), np.ones(BITS))
        return float(weights @ (ports[BITS:2 * BITS, :BITS] @ currents))

    if not 0 < feedback < slope(0.0):
        raise measure.MeasureError(f"a feedback of {feedback:.4g} is outside what the bank's network allows")
    low, high = 0.0, 1.0
    while slope(high) > feedback:
        high *= 10
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if slope(middle) > feedback else (low, middle)
    return 0.5 * (low + high) / widths


def drawn_bank(gds, unit_ohm):
    """Port matrix and unit voltages of the drawn bank, from its strap and contact network, with its Kelvin port last."""
    print(f"model: strap network of {gds}", file=sys.stderr, flush=True)
    try:
        with contextlib.redirect_stdout(sys.stderr):
            network = straps.build(straps.read_layout(gds, "sense_bank"))
        return straps.ports(network, unit_ohm, kelvin=True)
    except straps.StrapError as error:
        raise measure.MeasureError(f"strap network: {error}") from None


def linearity(currents):
    """DNL of every step and INL of every code in LSB, against the end points, for each sample row."""
    currents = np.atleast_2d(currents)
    lsb = (currents[:, -1] - currents[:, 0]) / (currents.shape[1] - 1)
    if not np.all(lsb > 0):
        raise measure.MeasureError("the current does not rise with the code")
    dnl = np.diff(currents, axis=1) / lsb[:, None] - 1
    inl = (currents - currents[:, :1]) / lsb[:, None] - np.arange(currents.shape[1])
    return dnl, inl


def worst(values):
    """Largest magnitude of each row."""
    return np.max(np.abs(np.atleast_2d(values)), axis=1)


def decision_noise(parameters):
    """Noise at one latch decision, input-referred: the transconductor's noise averaged over the integration
    and the kT/C of vgate and vcompare sampled at the end of the zero phase."""
    # Resample the density on a linear grid, because the window's nulls are 1 MHz apart
    frequency = np.linspace(parameters.noise_frequency[0], parameters.noise_frequency[-1], 100001)
    power = np.exp(np.interp(np.log(frequency), np.log(parameters.noise_frequency), np.log(parameters.noise_density ** 2)))
    averaged = np.trapezoid(power * np.sinc(frequency * INTEGRATION_S) ** 2, frequency)
    sampled = 2 * BOLTZMANN * (parameters.temperature + 273.15) / parameters.integration_capacitance / parameters.integration_gain ** 2
    return math.sqrt(averaged + sampled)


def output_noise(parameters):
    """Sink current noise over the band: the transconductor's input noise through the loop, and the sense resistors."""
    density = parameters.noise_density * parameters.transfer
    loop = measure.rms(parameters.noise_frequency, density, NOISE_LOW_HZ, NOISE_HIGH_HZ)
    resistors = 4 * BOLTZMANN * (parameters.temperature + 273.15) * FULL_CODE / parameters.unit_ohm
    return math.sqrt(loop ** 2 + resistors * (NOISE_HIGH_HZ - NOISE_LOW_HZ))


def output_density(parameters):
    """Sink current noise density at each frequency of the model, the sum of the two parts of output_noise."""
    resistors = 4 * BOLTZMANN * (parameters.temperature + 273.15) * FULL_CODE / parameters.unit_ohm
    return np.sqrt((parameters.noise_density * parameters.transfer) ** 2 + resistors)


def spectrum_figures(frequency, density):
    """Density at the spot frequencies and rms over the band, in the order of noise_names."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    spots = [float(np.exp(np.interp(math.log(spot), np.log(frequency), np.log(density)))) for spot in NOISE_SPOTS_HZ]
    return np.array(spots + [measure.rms(frequency, density, NOISE_LOW_HZ, NOISE_HIGH_HZ)])


def noise_names():
    spots = [f"{spot / 1e6:g}mhz" if spot >= 1e6 else f"{spot / 1e3:g}khz" for spot in NOISE_SPOTS_HZ]
    return [f"density_{spot}" for spot in spots] + ["rms"]


def worst_difference(values, references, relative=False):
    """The signed difference of largest magnitude between two lists, as a fraction of the reference if relative."""
    values, references = np.asarray(values, dtype=float), np.asarray(references, dtype=float)
    if values.shape != references.shape or values.size == 0:
        raise measure.MeasureError("the two lists to compare differ in length or are empty")
    difference = values - references
    if relative:
        if np.any(references == 0):
            raise measure.MeasureError("a reference value is zero")
        difference = difference / references
    return measure.worst(difference)[0]


def carry_steps(currents):
    """The 63 to 64 and 127 to 128 steps in LSB of the end-point line, from the currents at STEP_CODES."""
    current = dict(zip(STEP_CODES, currents))
    lsb = (current[FULL_CODE] - current[0]) / FULL_CODE
    if not lsb > 0:
        raise measure.MeasureError("the current does not rise from code 0 to full scale")
    return np.array([(current[64] - current[63]) / lsb - 1, (current[128] - current[127]) / lsb - 1])


def monte_carlo(parameters, samples=SAMPLES, seed=SEED):
    """Residual offset, linearity and trim range over mismatch samples."""
    generator = np.random.default_rng(seed)

    # Draw the offset, the trim cells and the latch
    offset = parameters.offset_mid + parameters.pretrim_sigma * generator.standard_normal(samples)
    cells = parameters.cell_sigma * generator.standard_normal((samples, 2 ** TRIM_BITS - 1))
    half = parameters.half_step * (1 + parameters.cell_sigma * generator.standard_normal(samples))
    latch = parameters.latch_sigma / parameters.integration_gain * generator.standard_normal(samples)
    noise = decision_noise(parameters) * generator.standard_normal((samples, TRIM_BITS))

    # Trim and take the residual in run
    codes = search(parameters, offset, cells, half, latch[:, None] + noise)
    residual = sense_voltage(parameters, trim_offset(parameters, offset, codes, cells)) - VREF
    outside = np.abs(offset - parameters.offset_mid) > (2 ** (TRIM_BITS - 1)) * parameters.trim_lsb

    # Draw every unit resistor, branch NMOS and tap switch
    units = (parameters.body_ohm * (1 + parameters.body_sigma * generator.standard_normal((samples, FULL_CODE)))
             + parameters.head_ohm * (1 + parameters.head_sigma * generator.standard_normal((samples, FULL_CODE))))
    change = 1 / units - 1 / (parameters.body_ohm + parameters.head_ohm)
    shift = parameters.nmos_sigma * generator.standard_normal((samples, BITS))
    switch = parameters.switch_siemens * (1 + parameters.tap_sigma * generator.standard_normal((samples, BITS)))
    sense = sense_voltage(parameters, parameters.offset_mid)
    dnl, inl = linearity(code_currents(parameters, change, shift, switch, sense))

    return {"residual": residual, "codes": codes, "outside": outside, "dnl": dnl, "inl": inl}


def figures(result):
    """Worst cases and yield over the samples."""
    residual, dnl, inl = np.abs(result["residual"]), worst(result["dnl"]), worst(result["inl"])
    rows = {
        "residual": residual <= RESIDUAL_LIMIT_MV * 1e-3,
        "dnl": dnl <= DNL_LIMIT_LSB,
        "residual_stretch": residual <= RESIDUAL_STRETCH_MV * 1e-3,
        "inl_stretch": inl <= INL_STRETCH_LSB,
    }
    inside = ~result["outside"]
    found = {
        "samples": len(residual),
        "residual_max_mv": 1e3 * float(np.max(residual)),
        "residual_sigma_mv": 1e3 * float(np.std(result["residual"])),
        "outside_range_pct": 100 * float(np.mean(result["outside"])),
        "inl_max_lsb": float(np.max(inl)),
        "dnl_max_lsb": float(np.max(dnl)),
        "step_128_sigma_lsb": float(np.std(result["dnl"][:, 127])),
        "step_129_sigma_lsb": float(np.std(result["dnl"][:, 128])),
    }
    for name, passed in rows.items():
        found[f"yield_{name}_pct"] = 100 * float(np.mean(passed))
    found["yield_pct"] = 100 * float(np.mean(rows["residual"] & rows["dnl"] & inside))
    found["yield_all_pct"] = 100 * float(np.mean(np.logical_and.reduce(list(rows.values())) & inside))
    return found


# Block simulations

def block_parameters(environment, root):
    folder = Path(environment["dir"])
    if not (root / SENSE_GDS).exists():
        raise measure.MeasureError(f"{SENSE_GDS} is missing, so the bank's strap network is unknown (make layout)")
    netlist = Path(environment["netlist"]).read_text()
    kit = kit_parameters(Path(environment["header"]).read_text())

    # Unit resistor and its mismatch
    resistor_unit, branch_nmos = bank_devices(netlist)
    unit = simulate(folder, "model_unit", unit_deck(environment, resistor_unit), ["unit_ohm", "head_ohm", "body_ohm"])
    resistor = resistor_unit[1]
    if "w" not in resistor:
        # A fixed-width resistor carries its width in its name (res_high_po_1p41)
        resistor = {"w": float(resistor_unit[0].rsplit("_", 1)[1].replace("p", ".")), **resistor}
    body_sigma = kit["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(resistor["w"] * resistor["l"])
    head_sigma = kit["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(resistor["w"])

    # Strap and contact network of the drawn bank
    ports, across = drawn_bank(root / SENSE_GDS, unit["unit_ohm"])

    # Transconductor, trim DAC and their mismatch sensitivities
    devices, sigmas = [], []
    for first, _ in OTA_PAIRS:
        model, size = instance(netlist, "gm_ota", first)
        devices.append(f"@m.xota.{first}.m{model}")
        sigmas.append(threshold_sigma(kit, model, size["w"], size["l"]))
    for name in ("XA", "XB", "XT"):
        model, size = instance(netlist, "trim_dac_cell", name)
        devices.append(f"@m.xtrim.xc4_0.{name.lower()}.m{model}")
        sigmas.append(threshold_sigma(kit, model, size["w"], size["l"]))
    sensitivity_names = [f"sensitivity{index}" for index in range(len(devices))]
    ota = simulate(folder, "model_ota", ota_deck(environment, devices),
                   ["offset_code0", "offset_code31", "offset_half", "offset_low", "offset_fixed", "gm_input", *sensitivity_names])
    sensitivity = [ota[name] for name in sensitivity_names]
    trim_lsb = (ota["offset_code0"] - ota["offset_code31"]) / (2 ** TRIM_BITS - 1)
    if not trim_lsb > 0:
        raise measure.MeasureError(f"the trim LSB is {trim_lsb:.3g} V, not positive")
    gain = GAIN_STEP_V / (ota["offset_low"] - ota["offset_fixed"])
    if not gain > 1:
        raise measure.MeasureError(f"the transconductor's gain is {gain:.3g}")
    pairs = len(OTA_PAIRS)
    cells = 2 ** TRIM_BITS
    pretrim = math.sqrt(2 * sum((s * v) ** 2 for s, v in zip(sensitivity[:pairs], sigmas[:pairs]))
                        + cells * sum((s * v) ** 2 for s, v in zip(sensitivity[pairs:pairs + 2], sigmas[pairs:pairs + 2])))
    cell_sigma = 2 * abs(sensitivity[-1]) * sigmas[-1] / trim_lsb
    noise = measure.read_table(folder / "ota_noise.txt", ["frequency", "inoise_spectrum"])

    # Sense bank: vgate and feedback at code 255
    target = VREF + ota["offset_fixed"]
    simulate(folder, "model_bank", bank_deck(environment), [])
    bank = measure.read_table(folder / "bank.txt", ["v-sweep", "mean"])
    gate, mean = measure.single(bank, "v-sweep"), measure.single(bank, "mean")
    vgate_run, feedback = crossing(gate, mean, target)
    gate_ohm = gate_resistance(ports, [branch_nmos[k][1] for k in range(BITS)], feedback)

    # Core: transfer to the sink and the tap switch overdrive
    switch_names = [f"switch{k}" for k in range(BITS)]
    core = simulate(folder, "model_core", core_deck(environment, root), ["sink", "gate", "tap_vgs", "tap_vth", *switch_names])
    transfer = measure.read_table(folder / "core_transfer.txt", ["frequency", "transfer"])
    frequency = measure.single(noise, "frequency")
    if not np.allclose(measure.single(transfer, "frequency"), frequency, rtol=1e-6):
        raise measure.MeasureError("the noise and the loop transfer are on different frequencies")
    overdrive = core["tap_vgs"] - core["tap_vth"]
    if not overdrive > 0:
        raise measure.MeasureError(f"the tap switch has {overdrive:.3g} V of overdrive")

    # Integration gain in calibration
    calibration = simulate(folder, "model_calibration", calibration_deck(environment, root),
                           ["gate_fixed", "compare_fixed", "gate_below", "compare_below"])
    swing = (calibration["gate_below"] - calibration["compare_below"]) - (calibration["gate_fixed"] - calibration["compare_fixed"])
    integration_gain = swing / trim_lsb
    if not integration_gain > 0:
        raise measure.MeasureError(f"the integration gain is {integration_gain:.3g}")

    # Branch NMOS, tap switches and latch input pair
    nmos_sigma, tap_sigma = [], []
    for k in range(BITS):
        model, width, length = branch_nmos[k]
        nmos_sigma.append(threshold_sigma(kit, model, width, length))
        model, size = instance(netlist, "branch_switch", "XMT", {"weight": 2 ** k})
        tap_sigma.append(threshold_sigma(kit, model, size["w"], size["l"]) / overdrive)
    model, size = instance(netlist, "strongarm", "XM1")
    latch_sigma = math.sqrt(2) * threshold_sigma(kit, model, size["w"], size["l"])

    parameters = Parameters(
        unit_ohm=unit["unit_ohm"], head_ohm=unit["head_ohm"], body_ohm=unit["body_ohm"],
        head_sigma=head_sigma, body_sigma=body_sigma,
        offset_mid=0.5 * (ota["offset_code0"] + ota["offset_code31"]), trim_lsb=trim_lsb,
        half_step=ota["offset_half"] - ota["offset_fixed"], gain=gain, gm=ota["gm_input"],
        vgate_calibration=OFFSET_GATE_V, vgate_run=vgate_run, feedback=feedback, integration_gain=integration_gain,
        pretrim_sigma=pretrim, cell_sigma=cell_sigma, latch_sigma=latch_sigma,
        nmos_sigma=np.array(nmos_sigma), tap_sigma=np.array(tap_sigma),
        ports=ports, across=across, gate_ohm=gate_ohm, switch_siemens=np.array([core[name] for name in switch_names]),
        noise_frequency=frequency, noise_density=measure.single(noise, "inoise_spectrum"),
        transfer=measure.single(transfer, "transfer"), temperature=float(environment["temp"]))
    return parameters, ota["offset_fixed"], core["sink"]


def transistor_steps(environment, root):
    """The carry steps of the core on transistors, with the drawn bank, at this run's corner."""
    names = [f"sink{code}" for code in STEP_CODES]
    found = simulate(Path(environment["dir"]), "model_steps", steps_deck(environment, root), names, minutes=10)
    return carry_steps([found[name] for name in names])


def bench_noise(environment, root):
    """Output noise density of the noise bench's deck, with the channel terms that the kit gives wrong estimated."""
    folder = Path(environment["dir"])
    simulate(folder, "model_noise", noise_deck(environment, root), [], minutes=15)
    frequency, total, _, _ = post.noise_spectrum(folder)
    return frequency, total


def crossing(scale, signal, level):
    """Where a rising signal crosses a level, and its slope there."""
    above = np.nonzero(signal >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasureError(f"the sweep never crosses {level:.4g}")
    k = above[0]
    slope = (signal[k] - signal[k - 1]) / (scale[k] - scale[k - 1])
    if not slope > 0:
        raise measure.MeasureError("the tap mean does not rise with vgate")
    return float(scale[k - 1] + (level - signal[k - 1]) / slope), float(slope)


# Report

def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def environment_from(variables):
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}
    missing = [variable for variable in names.values() if not variables.get(variable)]
    if missing:
        raise measure.MeasureError(f"{missing[0]} is not set")
    return {key: variables[variable] for key, variable in names.items()}


def main():
    root = Path.cwd()
    try:
        environment = environment_from(os.environ)
        parameters, offset_fixed, transistors = block_parameters(environment, root)
        steps = transistor_steps(environment, root)
        frequency, bench_density = bench_noise(environment, root)
    except measure.MeasureError as error:
        sys.stderr.write(f"aubris.model: {error}\n")
        return 1

    # Block figures
    show("unit_ohm", parameters.unit_ohm)
    show("head_ohm", parameters.head_ohm)
    show("unit_sigma_pct", 100 * math.hypot(parameters.body_sigma * parameters.body_ohm, parameters.head_sigma * parameters.head_ohm) / parameters.unit_ohm)
    show("trim_lsb_mv", 1e3 * parameters.trim_lsb)
    show("half_step_mv", 1e3 * parameters.half_step)
    show("offset_fixed_mv", 1e3 * offset_fixed)
    show("ota_gain_db", 20 * math.log10(parameters.gain))
    show("gm_us", 1e6 * parameters.gm)
    show("noise_1k_nv", 1e9 * float(np.interp(1e3, parameters.noise_frequency, parameters.noise_density)))
    show("noise_100k_nv", 1e9 * float(np.interp(1e5, parameters.noise_frequency, parameters.noise_density)))
    show("vgate_v", parameters.vgate_run)
    show("loop_gain_db", 20 * math.log10(parameters.loop_gain))
    show("integration_gain", parameters.integration_gain)
    show("integration_cap_ff", 1e15 * parameters.integration_capacitance)
    show("pretrim_sigma_mv", 1e3 * parameters.pretrim_sigma)
    show("trim_cell_sigma_pct", 100 * parameters.cell_sigma)
    show("decision_noise_uv", 1e6 * decision_noise(parameters))

    # Full scale at the fixed trim code against the transistors
    model = full_scale(parameters, trim_offset(parameters, parameters.offset_mid, TRIM_CODE))
    agreement = 100 * (model - transistors) / transistors
    show("fs_model_ma", 1e3 * model)
    show("fs_transistor_ma", 1e3 * transistors)
    show("fs_agree_signed_pct", agreement)
    show("fs_agree_pct", abs(agreement))

    # Carry steps of the drawn bank without mismatch, against the transistors
    nominal = code_currents(parameters, np.zeros(FULL_CODE), np.zeros(BITS), parameters.switch_siemens,
                            sense_voltage(parameters, parameters.offset_mid))
    dnl, _ = linearity(nominal)
    model_steps = np.array([dnl[0, 63], dnl[0, 127]])
    for name, value, step in zip(("step_64", "step_128"), model_steps, steps):
        show(f"{name}_model_lsb", value)
        show(f"{name}_transistor_lsb", step)
    show("dnl_nominal_max_lsb", float(np.max(np.abs(dnl))))
    show("step_agree_lsb", worst_difference(model_steps, steps))

    # Output noise at code 255
    # Both sides are estimates from .noise, because ngspice has no periodic noise analysis, and the
    # bench side is the noise bench's own deck, run here on this run's netlists.
    print("noise estimates from .noise: model (transconductor and units) against the noise bench's deck", flush=True)
    if not np.allclose(frequency, parameters.noise_frequency, rtol=1e-6):
        sys.stderr.write("aubris.model: the noise bench and the model are on different frequencies\n")
        return 1
    model_noise = spectrum_figures(parameters.noise_frequency, output_density(parameters))
    bench_noise_figures = spectrum_figures(frequency, bench_density)
    for name, value, reference in zip(noise_names(), model_noise, bench_noise_figures):
        unit, scale = ("ua", 1e6) if name == "rms" else ("pa", 1e12)
        show(f"noise_estimate_{name}_model_{unit}", scale * value)
        show(f"noise_estimate_{name}_bench_{unit}", scale * reference)
    show("noise_estimate_agree_pct", 100 * worst_difference(model_noise, bench_noise_figures, relative=True))
    show("noise_irms_ua", 1e6 * output_noise(parameters))

    # Mismatch samples
    print(f"model: {SAMPLES} mismatch samples", file=sys.stderr, flush=True)
    for name, value in figures(monte_carlo(parameters)).items():
        show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
