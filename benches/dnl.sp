Aubris DNL over all codes at 1.5 V output

* Include
* The analog configuration of the drawn bank lists the bank alone, so the other
* blocks come from their schematics here. Where a block is a listed cell, the
* sign-off supplies it and drops this copy.
.include ../spice/bias.spice
.include ../spice/gm_ota.spice
.include ../spice/trim_dac.spice
.include ../spice/cal_switch.spice
.include ../spice/strongarm.spice
.include ../spice/por.spice
.include ../spice/level_up.spice
.include ../spice/level_down.spice
.include ../spice/branch_switch.spice
.include ../spice/pin_monitor.spice
.include ../spice/cascode_amp.spice
.include ../spice/aubris_core.spice

* Options
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 itl2=400
* KLU halves the sweep's time. It stalled the sweep only while the drains
* floated at code 0, before core_bench.inc started them from a nodeset.
.option klu

* Parameters
.param code=0 trim_code=16 vout=1.5 ac_ref=0

* Bench and device under test
.include core_bench.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the code level across every code
* Code 0 starts from the nodesets of core_bench.inc and each code from the
* one before, with up to 400 iterations a point. Some mismatch samples still
* fall to gmin stepping at up to about 15 of the 256 codes, which lands on the same
* currents but slowly. ngspice starts each point of a DC sweep from a linear
* extrapolation of the two points before it, and where other bits flip than
* at the step before, that start is far off: at tt, sample 2, the step from
* code 227 to 226 fell to gmin stepping, while an operating point at code
* 226 started from the solution at code 227 converged in 15 iterations.
dc vcode 0 255 1

* Write the currents for the measurement script
let sink = -i(viout)
let gate_line = v(vgate)
wrdata dnl.txt sink gate_line
.endc
.end
