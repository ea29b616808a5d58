Aubris recovery from an output dropout

* Include
.include ../spice/aubris_core.spice

* Options
.option method=gear
* Keep KLU out: it would take about two thirds of the time, but with it the
* transient's operating point falls to gmin, source and transient stepping.

* Parameters
* The pin falls from 1.5 V to pin in 100 ns at 2 us, stays there for 5 us and
* comes back in 1 us.
.param code=128 trim_code=16 vout=1.5 ac_ref=0 pin=0.2
.csparam pin = {pin}

* Bench and device under test
.include core_bench.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @viout[pwl] = [ 0 1.5 2u 1.5 2.1u $&pin 7.1u $&pin 8.1u 1.5 ]
save v(iout) i(viout) v(vgate) v(xcore.low) v(xcore.xcal.cc)
tran 5n 20u 0 10n
let pin_voltage = v(iout)
let sink = -i(viout)
let gate = v(vgate)
let low = v(xcore.low)
let cc = v(xcore.xcal.cc)
wrdata dropout.txt pin_voltage sink gate low cc
.endc
.end
