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

Every figure below comes from one run: the clean-clone CI run of this version on 25 December 2026 (.ci/run with an empty HOME and nothing beside the clone). Unless the View column says model, logic or schematic, a row is a transistor simulation of the whole circuit or its core in which the sense bank is the drawn layout, extracted by Magic with its strap and contact network added (`build/pex/sense_bank.spice`), and every other block is its schematic. The sign-off labels these rows "schematic" because the configuration is of kind models, but its netlists hold the extracted bank. The corners are tt (27 C, 3.3 V), ss_cold (-40 C, 2.97 V, high resistance and capacitance) and ff_hot (85 C, 3.63 V, low). Mismatch rows give the worst of their samples, every other row the worst of its runs at that corner. The rows after the specification's are the project's own, for the cases that its design reviews raised.

| Row | Limit | tt | ss_cold | ff_hot | View | Bench |
|---|---|---|---|---|---|---|
| Residual offset after trim, 12 samples (mV) | at most 0.6 | 0.159 | 0.158 | 0.151 | extracted | cal |
| Residual offset, stretch (mV) | at most 0.3 | 0.231 | 0.218 | 0.241 | model | model |
| Worst DNL over all codes at 1.5 V, 8 samples (LSB) | at most 0.8 | 0.304 | 0.314 | 0.309 | extracted | dnl |
| Worst DNL, the drawn bank's own configuration, 8 samples (LSB) | at most 0.8 | 0.304 |  |  | extracted | dnl |
| Worst INL, stretch (LSB) | at most 1 | 0.275 | 0.275 | 0.282 | model | model |
| Deviation from the 2.5 V current, 0.7 to 5.0 V, code 255 (%) | at most 1 | 1e-06 | 1e-06 | 9e-07 | extracted | comp |
| Output noise, code 255, 1 kHz to 10 MHz, estimate from .noise (uA rms) | at most 15 | 2.419 | 2.052 | 2.852 | extracted | noise |
| Power-up to calibrated code-128 current (us) | at most 30 | 18.245 | 18.244 | 18.299 | extracted | top |
| Rising reset threshold (V) | 2.55 to 2.85 | 2.721 | 2.717 | 2.723 | schematic | por |
| Reset hysteresis on 0.1 V/us ramps (mV) | at least 50 | 120.0 | 120.6 | 114.8 | schematic | por |
| AVDD quiescent current (uA) | at most 300 at tt | 195.4 |  |  | extracted | top |
| Full-scale current (mA) | 12.6225 to 12.8775 at tt | 12.787 |  |  | extracted | top |
| Full-scale error against 255 x Vref / R_unit (%) | within 1 | 0.143 | 0.148 | 0.138 | extracted | top |
| Phase margin of the current loop, worst of codes 1 and 255 (deg) | at least 45 | 77.762 | 78.487 | 77.181 | extracted | loop |
| Model full scale against transistors at trim code 16 (%) | within 0.5 | 0.032 | 0.035 | 0.026 | model | model |
| Logic bench failures | 0 | 0 |  |  | logic | sar_rtl |
| Routing violations | 0 | 0 |  |  | logic | sar_flow |
| Worst setup slack, slow and fast with a 5 % derate (ns) | at least 0 | 397.1 |  |  | logic | sar_flow |
| Worst hold slack, slow and fast with a 5 % derate (ns) | at least 0 | 0.120 |  |  | logic | sar_flow |
| 128 to 129 step change with a 3 mV shift on the LSB NMOS (LSB) | within 0.1 | 0.0031 | 0.0041 | 0.0026 | extracted | r1 |
| Switch noise estimate against 4kT/R, through the series wire (%) | within 2 | -0.282 | -0.486 | 0.059 | schematic | noise_ka |
| The same, through the switch's own drain resistance (%) | within 2 | -0.268 | -0.255 | -0.287 | schematic | noise_ka |
| iout while DVDD is absent after AVDD (uA) | at most 5 | 0.096 | 0.088 | 0.061 | extracted | order |
| Code-128 current after DVDD comes up last (%) | within 1 | 0.106 | 0.103 | 0.100 | extracted | order |
| Recalibration after a DVDD dropout | 1 | 1 | 1 | 1 | extracted | order |
| Code-128 current after a power-up at code 0 (%) | within 1 | 0.106 | 0.103 | 0.099 | extracted | code0 |
| Overshoot of the 0 to 128 step after a power-up at code 0 (LSB) | at most 1 | 5e-04 | 2e-04 | 0.0047 | extracted | code0 |
| Residual at 85 C with the code found at -40 C, 4 samples (mV) | at most 0.6 | 0.127 | 0.247 | 0.141 | extracted | drift |
| Latch threshold in calibration, referred to the input (uV) | within 50 | 4.768 | 15.177 | -15.650 | extracted | latch_cal |
| Largest iout before power_good, references on from the start or following AVDD (uA) | at most 5 | 1.029 | 2.307 | 0.685 | extracted | ramp |
| iout with AVDD absent, DVDD present or absent, pin swept to 5.0 V, code 255 (uA) | at most 5 | 0.001 | 9e-04 | 0.026 | extracted | unpowered |
| Code-128 current with vref_por or ibias 20 us after AVDD (%) | within 1 | 0.106 | 0.103 | 0.100 | extracted | late_ref |
| Model 63 to 64 and 127 to 128 steps against the core on transistors, no mismatch (LSB) | within 0.05 | 6e-04 | 4e-05 | 0.0053 | model | model |
| Model noise at code 255 against the noise bench's deck, worst of three densities and the rms (%) | within 10 | -4.672 | -3.379 | -6.942 | model | model |
| Peak above the code's current after a 5 us pin dropout to 0 V or 0.2 V, codes 128 and 255 (LSB) | at most 1 | 0.082 | 0.108 | 0.437 | extracted | dropout |
| Disable to iout below 5 uA, code 255, clock running or stopped (us) | at most 1 | 0.148 | 0.164 | 0.127 | extracted | disable |
| iout while disabled, from 1 us after disable rises (uA) | at most 5 | 1.061 | 0.631 | 1.284 | extracted | disable |
| Disable falling to within 1 % of the code-255 current (us) | at most 10 | 1.599 | 1.531 | 1.708 | extracted | disable |
| Peak above the code-255 current after disable falls (LSB) | at most 1 | 0.280 | 0.414 | 0.136 | extracted | disable |
| Trim code kept, ready high and no calibration through both pulses | 1 | 1 | 1 | 1 | extracted | disable |
| iout during a calibration on request (uA) | at most 5 | 4.739 | 2.789 | 4.522 | extracted | disable |
| Code-255 current after a calibration on request, against before it (%) | within 1 | -1e-04 | -2e-04 | 2e-05 | extracted | disable |
| Largest iout change during 1 V/us pin ramps, 0.7 to 5.0 V and back, codes 128 and 255 (LSB) | at most 1 | 0.518 | 0.358 | 0.795 | extracted | pin |
| Peak above the code's current after dips from 1.5 V to 0.7, 0.8 and 1.0 V, codes 128 and 255 (LSB); unmet, on the pending list | at most 1 | 1.904 | 1.453 | 2.970 | extracted | pin |
| Full-scale error with 50 mOhm and 1 nH in the vss return, vref on vss_sense (%) | within 0.15 | 0.138 | 0.139 | 0.135 | extracted | kelvin |
| Phase margin of the cascode's own loop, codes 1, 128 and 255, pin at 0.7 and 5.0 V (deg) | at least 45 | 97.234 | 100.537 | 87.884 | extracted | casc_loop |
| Peak above the code-255 current after a power-up at code 255, pin at 0.7 and 5.0 V (LSB) | at most 1 | 2e-05 | 3e-06 | 2e-04 | extracted | casc_start |
| Code-255 current after that power-up (%) | within 1 | 0.138 | 0.139 | 0.135 | extracted | casc_start |
| Peak of the steps from code 0 to 1 and to 255, pin at 0.7 and 5.0 V (LSB) | at most 1 | 0.0029 | 0.022 | 0.0063 | extracted | casc_step |
| Pin below 0.7 V to fault, laser supply sagging to 1.9 V at code 255 (us) | at most 100 | 39.634 | 39.531 | 39.490 | extracted | headroom |
| Restarts of the current before fault, the laser's supply staying short | at most 3 | 3 | 3 | 3 | extracted | headroom |
| iout from 1 us after fault until disable, the laser's supply back at 3.3 V (uA) | at most 5 | 0.097 | 0.078 | 0.108 | extracted | headroom |
| fault low from 2 us after the release of a 10 us disable pulse | 1 | 1 | 1 | 1 | extracted | headroom |
| That release to within 1 % of the code-255 current (us) | at most 1000 | 2.783 | 2.710 | 2.878 | extracted | headroom |
| Peak above the code-255 current after that release (LSB) | at most 1 | 2e-04 | 3e-04 | 0.0025 | extracted | headroom |
| No fault and the current back after a 5 us dropout of the laser's supply | 1 | 1 | 1 | 1 | extracted | headroom |
| Peak above the code-255 current after that dropout, whole circuit with its logic (LSB) | at most 1 | 2e-04 | 4e-04 | -4e-04 | extracted | headroom |
| Step to code 255 into an open laser to fault (us) | at most 100 | 32.656 | 32.645 | 32.158 | extracted | open |
| Release of a 10 us disable pulse, laser still open, to fault again (us) | at most 100 | 31.653 | 31.649 | 31.655 | extracted | open |
| iout from 1 us after each rise of fault, the laser's contact closing (uA) | at most 5 | 0.117 | 0.096 | 0.129 | extracted | open |
| fault low through power-up, code 0 and a 2 us disable pulse, laser open | 1 | 1 | 1 | 1 | extracted | open |

The kit draws each device's mismatch in netlist order, so a device added to any block moves the draws of every device after it, and the mismatch rows change between versions where the circuit's DC does not. The resistor added to the cascode amplifier's compensation moved the worst DNL at tt from 0.175 to 0.304 LSB over samples 1 to 3, while the run without mismatch gives 0.102 LSB before and after (`signoff sim` of `dnl` at tt, extracted bank).

`signoff run signoff/aubris.toml` ends SIGNOFF OPEN in that run: 57 of 58 rows met, the one miss (`pin_dip`) on the pending list, and 5 of 5 planted faults caught. `signoff run signoff/aubris_crossings.toml` holds the cascode loop's phase margin at the seven crossings of the corners (codes 1, 128 and 255, pin at 0.7 and 5.0 V, at least 45 deg) and ends SIGNOFF PASS, its worst 74.6 deg at fs_hot (code 1, pin at 0.7 V). `signoff run signoff/sense_bank.toml` (DRC, LVS, extraction, the extracted DNL row and the planted layout fault) ends SIGNOFF PASS. Only SIGNOFF PASS is signed off, so the whole circuit is not signed off while `pin_dip` stays open. The drawn bank is DRC-clean in the kit's KLayout deck and in Magic's full rules, and LVS matches. The run took 45 minutes of wall time on 8 cores (221 CPU-minutes, user plus system), the spec stage of the whole circuit 1327 s and its faults 381 s.

The Python model (bench `model`) takes its parameters from block simulations at the same corner, the bank extracted, and runs 10,000 seeded samples. It reads the drawn bank (build/gds/sense_bank.gds) and builds the same strap and contact network as `aubris/straps.py` does for the extraction, so every unit weighs in its branch as its place in the network makes it, the branches share the vss strap, and the tap switches' currents flow in the bank. The model stops with an error if the GDS is missing. Its other figures, from the same CI run:

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Worst residual offset (mV, stretch limit 0.3) | 0.231 | 0.218 | 0.241 |
| Worst INL (LSB, stretch limit 1) | 0.275 | 0.275 | 0.282 |
| Worst DNL (LSB) | 0.382 | 0.365 | 0.405 |
| Sigma of the 127 to 128 step (LSB) | 0.098 | 0.095 | 0.102 |
| Sigma of the 128 to 129 step (LSB) | 0.0072 | 0.0071 | 0.0075 |
| Yield of the residual offset (0.6 mV), the DNL (0.8 LSB), both stretch rows, and all together | 100 % | 100 % | 100 % |
| Samples whose offset is outside the trim range | 0 | 0 | 0 |

The output pin's dip row is unmet and stays on the pending list. The cascode keeps DC changes of the pin off the bank (the drains move 1.92 / 1.54 / 2.36 mV over 0.7 to 5.0 V at code 255, tt / ss_cold / ff_hot), but a fast rising edge of the pin couples about 5.6 uA into the cascode's gate through its gate-drain capacitance, faster than the gate amplifier's follower can hold it, and the spike reaches the bank. Three recorded attempts on the regulated design and their analysis are in [doc/failures.rst](doc/failures.rst); the quiescent current budget (300 uA) rules out the follower current that would bring the dip under 1 LSB. The quiescent current is 195.4 uA at tt with the gate amplifier, as it was with the passive cascode's bias.

Every DC analysis is meant to converge by Newton's steps alone. `make convergence DIR=build/signoff/aubris` on that run counts 552 gmin-stepping notes and no source or transient stepping over 171 runs. Most are single notes at a transient's first operating point (cal, casc_start, code0, disable, headroom, late_ref, open, order, ramp, top: 1 a run). The rest: `dnl` 353 (tt samples 2, 3 and 8 and ss_cold samples 3 and 6 step at many codes, 27 to 111 notes each; ngspice starts each point of a DC sweep from a linear extrapolation of the two before it, and where other bits flip than at the step before, that start is far off), `unpowered` 64 (AVDD absent, 45 of them at ss_cold), `model` 43 (40 at ss_cold), `casc_loop` 8 (ss_cold at 0.7 V), `comp` 5, `drift` 5 and `r1` 4. The cascode loop's crossing configuration counts 18 gmin notes over 14 runs. The drawn bank's own configuration, which runs `dnl` at tt, counts 206 gmin notes in the same samples. Each stepped run still converged, and the design failures note what was tried. The sign-off's own tables of the run are left in build/signoff/NAME/spec/table.md.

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
| fault | output | DVDD | latched laser fault: high within 100 us once the pin stays out of compliance at a nonzero code, with iout held off; disable held high for 10 us and released resets it |

## Getting started

You need the tools of a chip workstation: ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, the sky130A PDK in $PDK_ROOT, Python 3 with pip, and `signoff`, the sign-off command that the project is judged by. Its last line is the verdict, and only SIGNOFF PASS is signed off.

Run the whole circuit at typical (power-up, calibration and code steps, about 4 CPU-minutes):

    make run

Run the tests:

    make test

Both commands install the Python packages they need (numpy, pytest, gdstk, matplotlib) and build the calibration logic first. `make run` also draws the sense bank (`make layout`) and extracts it with its strap network (`make pex`). `make bench BENCH=dnl CORNER=ss_cold` runs one bench at one corner, `make crossings` runs the crossings of the corners (about 91 CPU-minutes, two simulations at a time; `make crossings-casc` runs the cascode loop's bench alone there), and `make signoff` runs every check of the three configurations: signoff/aubris.toml (kind models, the whole circuit), signoff/aubris_crossings.toml (kind models, the cascode loop's row at the crossings of the corners) and signoff/sense_bank.toml (kind analog, the drawn bank's DRC, LVS and extracted DNL). `make plots` draws the datasheet's curves into doc/ from `signoff sim` runs in build/sim, and runs those that are missing first (about 75 CPU-minutes, most of it the eight DNL samples). `make convergence DIR=FOLDER` counts, bench by bench, the notes of gmin, source and transient stepping in the logs of a `signoff sim --out FOLDER` or a `signoff run` (build/signoff/aubris). Every DC analysis of the benches is meant to converge by Newton's steps alone, so a count above zero names a run whose figures need a look. The documentation is in [doc/](doc/index.rst).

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
| signoff/ | the three sign-off configurations, their locked limits and the pending list |
| crossings/ | the configuration that `make crossings` runs outside CI, which adds benches and typical corners to signoff/aubris_crossings.toml |
| doc/ | user guide, design review and design failures |
