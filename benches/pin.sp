Aubris pin ramps and dips at one code

* Include
.include ../spice/aubris_core.spice

* Options
.option method=gear
* Keep KLU out: it would take about two thirds of the time, but with it the
* transient's operating point falls to gmin, source and transient stepping.

* Parameters
.param code=128 trim_code=16 vout=1.5 ac_ref=0
* The stand-in's 1 Ohm drops code x 50 uV, which the drive adds back so that
* the pin itself reaches 0.7 V.
.csparam drop = {code * 50e-6}

* Sources and device under test
.include core_bench.inc

* Control
* The post reads the ramps and dips from the pin's voltage, so the schedule lives here alone.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Shape the pin's drive, in us
* 1.5 V, then 0.7 V settled; 0.7 to 5.0 V and back at 1 V/us; 1.5 V settled;
* dips to 0.7, 0.8 and 1.0 V, each falling in 200 ns, held 1 us and back in
* 200 ns, with 3.6 us from each return to the next dip.
let low = 0.7 + drop
let middle = 0.8 + drop
let high = 1.0 + drop
let base = 1.5 + drop
let top = 5.0 + drop
alter @viout[pwl] = [ 0 $&base 2u $&base 2.8u $&low 6u $&low 10.3u $&top 14.6u $&low 17u $&low 17.8u $&base 21u $&base 21.2u $&low 22.2u $&low 22.4u $&base 26u $&base 26.2u $&middle 27.2u $&middle 27.4u $&base 31u $&base 31.2u $&high 32.2u $&high 32.4u $&base ]

* Saves
save v(iout_source) v(iout) i(viout)

* Run and write the pin's drive, voltage and current
tran 5n 36u 0 10n
let drive = v(iout_source)
let pin_voltage = v(iout)
let sink = -i(viout)
wrdata pin.txt drive pin_voltage sink
.endc
.end
