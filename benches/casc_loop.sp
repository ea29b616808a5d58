Aubris output cascode loop gain at codes 1, 128 and 255

* Include
.include ../spice/aubris_core.spice

* Parameters
.param code=1 trim_code=16 vout=0.7 ac_ref=0

* Bench and device under test
.include core_bench.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Closed-loop response from the drain reference to the drains
* The reference is 2/5 of vref_por, so an AC source on vref_por drives it.
alter @vref_por[acmag] = 1
ac dec 20 1k 1g
let closed = v(xcore.drain) / v(xcore.xcascode.reference)
wrdata casc_loop1.txt closed

alterparam code=128
reset
alter @vref_por[acmag] = 1
ac dec 20 1k 1g
let closed = v(xcore.drain) / v(xcore.xcascode.reference)
wrdata casc_loop128.txt closed

alterparam code=255
reset
alter @vref_por[acmag] = 1
ac dec 20 1k 1g
let closed = v(xcore.drain) / v(xcore.xcascode.reference)
wrdata casc_loop255.txt closed
.endc
.end
