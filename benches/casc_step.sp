Aubris output cascode start from code 0 to codes 1 and 255

* Include
.include ../spice/aubris_core.spice

* Options
.option method=gear
* KLU solves the extracted bank's sparse matrix in about two thirds of the time
.option klu

* Parameters
* pin is the voltage on the pin itself once the code's current flows.
.param code=0 trim_code=16 vout=0.7 ac_ref=0 pin=0.7
.csparam pin = {pin}

* Bench and device under test
.include core_bench.inc

* Unit resistor replica, read for the expected currents
Vreplica replica 0 0.15
XRreplica replica 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Code schedule, in us
* The post reads the steps from the code level, so the schedule lives here alone.
* 0, then 1 from 4 to 14, 0 again, then 255 from 26 to the end.
alter @vcode[pwl] = [ 0 0 4u 0 4.005u 1 14u 1 14.005u 0 26u 0 26.005u 255 ]

* Pin drive
* The drive adds back the stand-in's 1 Ohm drop at the next code's current. It
* moves only while the code is 0, slowly enough that the pin's capacitance
* draws no current worth reading.
let first = pin + 50e-6
let second = pin + 255 * 50e-6
alter @viout[pwl] = [ 0 $&first 17u $&first 21u $&second ]

* Saves
save v(code_level) v(iout) i(viout) i(vreplica) v(xcore.vcasc) v(xcore.drain) v(vgate) v(vsense) v(xcore.xcascode.reference)

* Run and write
tran 5n 36u 0 10n
let code = v(code_level)
let pin_voltage = v(iout)
let sink = -i(viout)
let replica = -i(vreplica)
let casc = v(xcore.vcasc)
let drains = v(xcore.drain)
let gate = v(vgate)
let sense = v(vsense)
let reference = v(xcore.xcascode.reference)
wrdata casc_step.txt code pin_voltage sink replica casc drains gate sense reference
.endc
.end
