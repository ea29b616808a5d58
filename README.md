# Aubris

Aubris is an 8-bit programmable current sink for the bias of a laser in an optical-link transmitter, on SKY130. It sinks code x 50 uA into the pin iout, up to 12.75 mA, anywhere from 0.7 to 5.0 V. Eight binary-weighted sense branches (an nfet_g5v0d10v5 over 2^i res_high_po units of 3 kOhm) share one folded-cascode transconductor. The transconductor senses the enabled branches' source taps through tap switches weighted like the branches, so it regulates the current-weighted mean of the taps and the current is code x Vref / R_unit whatever each branch's Vgs. A common-gate cascode, drawn with the bank, sits between iout and the branches, and an amplifier on its gate holds the branches' drains at 5/12 of vref_por whatever the pin does, and vref returns through its own Kelvin pin, vss_sense, from the bank's ground plate. At power-up a successive-approximation search through a StrongARM latch trims the transconductor's offset with a 5-bit DAC, and a power-on reset holds everything off until AVDD, DVDD, vref_por and ibias are valid, in any order. The sense bank is drawn in gdstk, clean in DRC and LVS, and every bench of the whole circuit simulates it as extracted, with the strap and contact resistance that `aubris/straps.py` computes from the drawn geometry.

```
 vref ──────────────┐                          ┌── cal_switch: vsense = vref, vgate and vcompare held, Cc out
 vsense (weighted) ─┤ gm_ota (PMOS in, folded) ├─ vgate ─┬─ branch_switch x8 ── gate[i] ─┐
        ▲           └──▲── fold nodes ◄─ trim_dac (5 bit + half-LSB cell)  │            │
        │              │                             strongarm ◄ vref_por ─┘            │
        └─ 2^i unit tap switches ◄ tap[i] ── sense_bank: NMOS (own p-well, DNW) over 2^i x 3k ─┴─ cascode ─ iout
 cascode_amp (pair on the drains, follower) ─ vcasc  vss plate ─ net tie ─ vss_sense (Kelvin return of vref)
 avdd ─ por (divider, comparator, switched-tap hysteresis, DVDD and reference detectors) ─ power_good
 bias (mirror from ibias) ─ all analog blocks
 DVDD: sar_cal (SystemVerilog, d_cosim in ngspice) ◄ level_down ◄ latch, power_good
                                                  ► level_up ► trim, cal, zero, strobe, enable[7:0]
```

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Technology | | SKY130 (sky130A) | | |
| AVDD | 2.97 | 3.3 | 3.63 | V |
| DVDD | 1.71 | 1.8 | 1.89 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Output current step | | 50 | | uA |
| Full scale (code 255) | | 12.75 | | mA |
| Output voltage | 0.7 | | 5.0 | V |
| Clock | | 2 | | MHz |

## Results

Every figure below comes from the full `signoff run` of CI in a clean clone, with fixed seeds, of the circuit before the output cascode and the Kelvin return were added; the tables have not been redrawn for this version, whose own run leaves each row's figure in build/signoff/aubris/spec/table.md, and the new rows are given below them. Unless a row says model or logic, it is a transistor simulation of the whole circuit in which the sense bank is the drawn layout, extracted by Magic with its strap and contact network added (`build/pex/sense_bank.spice`), and every other block is its schematic. The sign-off labels these rows "schematic" because the configuration is of kind models, but its netlists hold the extracted bank. The logic rows come from the Icarus bench and the routed flow. The corners are tt (27 C, 3.3 V), ss_cold (-40 C, 2.97 V, high resistance and capacitance) and ff_hot (85 C, 3.63 V, low). Mismatch runs give the worst of their samples.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Residual offset after trim (12 samples) | at most 0.6 mV | 0.160 | 0.134 | 0.168 | cal |
| Worst DNL over all codes at 1.5 V (8 samples) | at most 0.8 LSB | 0.268 | 0.269 | 0.274 | dnl |
| Worst DNL, sense bank extracted (8 samples, analog configuration) | at most 0.8 LSB | 0.268 | | | dnl |
| Full-scale current, whole circuit | 12.6225 to 12.8775 mA | 12.780 | | | top |
| Full-scale error against 255 x Vref / R_unit | within 1 % | 0.081 | 0.087 | 0.071 | top |
| Power-up to calibrated code-128 current | at most 30 us | 18.19 | 18.18 | 18.20 | top |
| AVDD quiescent current | at most 300 uA | 114.4 | | | top |
| Compliance, 0.7 to 5.0 V at code 255 | at most 1 % | 0.0024 | 0.0024 | 0.0027 | comp |
| Phase margin, worst of codes 1 and 255 | at least 45 deg | 77.4 | 78.2 | 76.7 | loop |
| Output noise at code 255, 1 kHz to 10 MHz (estimate from .noise) | at most 15 uA rms | 2.46 | 2.09 | 2.89 | noise |
| Rising reset threshold | 2.55 to 2.85 V | 2.721 | 2.717 | 2.723 | por |
| Reset hysteresis | at least 50 mV | 120.0 | 120.6 | 114.8 | por |
| Model full scale against transistors at trim code 16 | within 0.5 % | 0.025 | 0.017 | 0.038 | model |
| Logic bench failures | 0 | 0 | | | sar_rtl |
| Logic routed with the stock flow: violations, worst setup and hold slack at slow and fast with a 5 % derate | 0, 0 ns, 0 ns | 0, 397 ns, 0.144 ns | | | sar_flow |

The Python model (bench `model`) takes its parameters from block simulations at the same corner, the bank extracted, and runs 10,000 seeded samples. It reads the drawn bank (build/gds/sense_bank.gds) and builds the same strap and contact network as `aubris/straps.py` does for the extraction, so every unit weighs in its branch as its place in the network makes it, the branches share the vss strap, and the tap switches' currents flow in the bank. The model stops with an error if the GDS is missing. The figures below are from the model runs of the same CI run, except the CPU time, which is from `signoff sim signoff/aubris.toml model` at each corner.

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Worst residual offset (mV, stretch limit 0.3) | 0.232 | 0.218 | 0.241 |
| Worst INL (LSB, stretch limit 1) | 0.280 | 0.279 | 0.288 |
| Worst DNL (LSB) | 0.405 | 0.394 | 0.424 |
| Sigma of the 127 to 128 step (LSB) | 0.098 | 0.095 | 0.102 |
| Sigma of the 128 to 129 step (LSB) | 0.0072 | 0.0071 | 0.0075 |
| Yield of the residual offset (0.6 mV), the DNL (0.8 LSB), both stretch rows, and all together | 100 % | 100 % | 100 % |
| Samples whose offset is outside the trim range | 0 | 0 | 0 |
| Bench CPU time (s) | 85 | 92 | 96 |

The project adds rows of its own for the cases that its design reviews raised:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| 128 to 129 step change with a 3 mV shift on the LSB NMOS | within 0.1 LSB | 0.0033 | 0.0043 | 0.0027 | r1 |
| Switch noise estimate against 4kT/R, through the series wire | within 2 % | -0.28 | -0.49 | 0.06 | noise_ka |
| The same, through the switch's own drain resistance | within 2 % | -0.27 | -0.25 | -0.29 | noise_ka |
| iout while DVDD is absent after AVDD | at most 5 uA | 0.021 | 0.024 | 0.047 | order |
| Code-128 current after DVDD comes up last | within 1 % | 0.050 | 0.052 | 0.037 | order |
| Recalibration after a DVDD dropout | 1 | 1 | 1 | 1 | order |
| Code-128 current after a power-up at code 0 | within 1 % | 0.049 | 0.052 | 0.036 | code0 |
| Overshoot of the 0 to 128 step after a power-up at code 0 | at most 1 LSB | 4e-7 | 6e-7 | 2e-6 | code0 |
| Residual at 85 C with the code found at -40 C (4 samples) | at most 0.6 mV | 0.137 | 0.142 | 0.181 | drift |
| Latch threshold in calibration, referred to the input | within 50 uV | 4.7 | 15.7 | -16.4 | latch_cal |
| Largest iout before power_good, references on from the start or following AVDD | at most 5 uA | 1.38 | 0.55 | 0.74 | ramp |
| Code-128 current with vref_por or ibias 20 us after AVDD | within 1 % | 0.050 | 0.052 | 0.036 | late_ref |
| Model 63 to 64 and 127 to 128 steps without mismatch against the core on transistors with the extracted bank (worst difference) | within 0.05 LSB | -0.0007 | -0.0009 | 0.0032 | model |
| Model output noise at code 255 against the noise bench's deck, worst of 1 kHz, 100 kHz and 1 MHz and the rms (both estimates from .noise) | within 10 % | -0.45 | -0.74 | -0.33 | model |
| Peak above the code's current after a 5 us pin dropout to 0 V or 0.2 V, codes 128 and 255 | at most 1 LSB | 6e-7 | 4e-6 | 0.0006 | dropout |
| Disable to iout below 5 uA, clock running or stopped, code 255 | at most 1 us | 0.044 | 0.043 | 0.048 | disable |
| iout while disabled, from 1 us after disable | at most 5 uA | 0.0014 | 0.0006 | 0.042 | disable |
| Disable falling to within 1 % of the code-255 current | at most 10 us | 1.52 | 1.48 | 1.58 | disable |
| Peak above the code-255 current after disable falls | at most 1 LSB | -0.0004 | -0.0004 | -0.0007 | disable |
| Trim code kept, ready high and no calibration through both disable pulses | 1 | 1 | 1 | 1 | disable |
| iout during a calibration on request | at most 5 uA | 3.12 | 2.85 | 2.98 | disable |
| Code-255 current after a calibration on request, against before it | within 1 % | 3e-5 | 2e-5 | 2e-5 | disable |

`signoff run signoff/aubris.toml` ends with SIGNOFF PASS in CI (38 of 38 rows, 4 of 4 planted faults), and so does `signoff run signoff/sense_bank.toml` (DRC, LVS, extraction, the extracted DNL row and the planted layout fault). The drawn bank is DRC-clean in the kit's KLayout deck and in Magic's full rules, and LVS matches. The worst DNL rose from 0.200 LSB in the previous CI run to 0.268 LSB at tt when the pin monitor and the disable gate were added. Every sample's figures changed while the nominal DNL stayed at 0.103 LSB, which points to a new draw of the mismatch rather than a change of the bank, but no run has separated the two. The block benches, `dropout` and `top` were also run once at the crossings of the corners (slow and cold at high supply, fast and hot at low supply, and the passives against the transistors), outside CI, with the drawn bank extracted. Every run passed, and the figures are in [doc/crossings.rst](doc/crossings.rst). The last CI run (.ci/run in a clean clone with nothing beside it and an empty HOME) took 78 minutes of wall time and 468 CPU-minutes on 8 cores, far above the 30 minutes aimed at. The largest shares are the residual-offset and DNL mismatch runs (about 117 and 86 minutes of run time under load), because every transient bench simulates the extracted bank's 255 NMOS fingers, 255 units and 1774 strap resistors. On a 2-core machine this CI would take about four hours. The sign-off's own tables of the last run are left in build/signoff/NAME/spec/table.md.

The rows of the output pin and the Kelvin return are new in this version. Their figures come from the clean-clone CI run of this version (`signoff run signoff/aubris.toml`, SIGNOFF OPEN with 39 of 41 rows met and the two pin rows on the pending list), bank extracted:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Largest iout change during 1 V/us pin ramps, 0.7 to 5.0 V and back, code 128 / 255 (LSB) | at most 1 | 0.74 / 3.04 | 0.47 / 1.72 | 1.26 / 5.84 | pin (unmet, pending) |
| Peak above the code's current after dips from 1.5 V to 0.7, 0.8 and 1.0 V, code 128 / 255 (LSB) | at most 1 | 1.52 / 5.62 | 1.02 / 3.30 | 2.65 / 10.95 | pin (unmet, pending) |
| Full-scale error with 50 mOhm and 1 nH in the vss return, vref on vss_sense (%) | within 0.15 | 0.139 | 0.139 | 0.135 | kelvin |
| Compliance, 0.7 to 5.0 V at code 255 (%) | at most 1 | 0.00006 | 0.00007 | 0.00026 | comp |

The same run gives every locked row met: residual offset 0.159 / 0.148 / 0.151 mV, worst DNL 0.233 / 0.242 / 0.239 LSB, power-up 18.26 / 18.25 / 18.32 us, noise 2.27 / 1.99 / 2.51 uA rms, phase margin 77.5 / 78.3 / 76.8 deg, full-scale error 0.138 / 0.139 / 0.131 %, quiescent 195.4 uA and full scale 12.787 mA at tt (tt / ss_cold / ff_hot), and 4 of 4 planted faults caught; `signoff run signoff/sense_bank.toml` gives SIGNOFF PASS. The full-scale error rose from about 0.08 % to 0.14 % with the cascode and the Kelvin return (every corner); which of the two moved it was not separated. With vref on the board ground instead, the error at tt was -0.324 % (kelvin bench with kelvin=0, schematic bank, `signoff sim`). The 255 to 0 step now peaks 31.8 / 28.0 / 35.9 LSB for under 1 ns (26.7 / 24.2 / 28.9 before), and the 128 to 0 step 3.8 / 3.5 / 4.5 LSB. That run took 50 minutes of wall time on 8 cores (spec stage 2368 s, faults 308 s, the drawn bank's configuration 4 minutes); CPU time was not measured.

The pin rows miss their limit. The cascode keeps DC changes of the pin off the bank, but fast pin edges still reach vgate through the cascode's gate and the bank's drains; the attempts so far, down to 2.05 LSB for the dip with a regulated cascode on the schematic bank, are in [doc/failures.rst](doc/failures.rst). The quiescent current rose from 114 uA to 195.4 uA at tt (CI run, `top`) with the cascode's follower bias.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| iout | sink | pin, 0.7 to 5.0 V | laser bias current, code x 50 uA |
| avdd | supply | AVDD | analog supply, 2.97 to 3.63 V |
| dvdd | supply | DVDD | logic supply, 1.71 to 1.89 V |
| vss | ground | | one ground for both domains |
| vref | input | AVDD | 150 mV reference of the current loop, its source returned to vss_sense |
| vss_sense | ground sense | | Kelvin return of vref from the bank's ground plate; connect it to vref's return alone, never to the ground plane, or it carries sink current (0.37 mA and -0.32 % of full scale through 50 mOhm at tt) |
| vref_por | input | AVDD | 1.2 V reference of the power-on reset, the zero phase and the trim |
| ibias | input | AVDD | 10 uA bias current into the pin |
| clk | input | DVDD | 2 MHz clock of the calibration logic |
| code[7:0] | input | DVDD | output current code, asynchronous to clk |
| ready | output | DVDD | high once calibration is done and the code is applied |
| disable | input | DVDD | asynchronous; high turns iout off within 1 us at any code, with or without clk, and keeps the trim code |
| recal | input | DVDD | a rising edge, held for at least two clocks, reruns the calibration with iout off and ready low |

## Getting started

You need the tools of a chip workstation: ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, the sky130A PDK in $PDK_ROOT, Python 3 with pip, and `signoff`, the sign-off command that the project is judged by. Its last line is the verdict, and only SIGNOFF PASS is signed off.

Run the whole circuit at typical (power-up, calibration and code steps, about 4 CPU-minutes):

    make run

Run the tests:

    make test

Both commands install the Python packages they need (numpy, pytest, gdstk, matplotlib) and build the calibration logic first. `make run` also draws the sense bank (`make layout`) and extracts it with its strap network (`make pex`). `make bench BENCH=dnl CORNER=ss_cold` runs one bench at one corner, `make crossings` runs the crossings of the corners (about 87 CPU-minutes, two simulations at a time), and `make signoff` runs every check of both configurations: signoff/aubris.toml (kind models, the whole circuit) and signoff/sense_bank.toml (kind analog, the drawn bank's DRC, LVS and extracted DNL). `make plots` draws the datasheet's curves into doc/ from `signoff sim` runs in build/sim, and runs those that are missing first (about 75 CPU-minutes, most of it the eight DNL samples). `make convergence DIR=FOLDER` counts, bench by bench, the notes of gmin, source and transient stepping in the logs of a `signoff sim --out FOLDER` or a `signoff run` (build/signoff/aubris). Every DC analysis of the benches is meant to converge by Newton's steps alone, so a count above zero names a run whose figures need a look. The documentation is in [doc/](doc/index.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, aubris_core and aubris as hierarchy, and the p-well junction's model parameters |
| layout/ | the gdstk script of the sense bank, its picture script and the extraction configuration that the strap script reads |
| rtl/ | the calibration sequencer in SystemVerilog |
| benches/ | ngspice testbenches |
| aubris/ | gm/ID tables, the benches' measurements, the model and the strap network, in Python |
| tests/ | pytest tests, the Icarus testbench, planted faults |
| flow/ | the OpenROAD flow of the calibration logic |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| crossings/ | the configuration of the corner crossings, which `make crossings` runs outside CI |
| doc/ | user guide, design review and design failures |
