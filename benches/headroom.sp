Aubris into a laser whose supply drops out, then runs short

* Include
.include ../spice/aubris.spice

* Options
.option method=gear
* KLU solves the extracted bank's sparse matrix in about two thirds of the time
.option klu

* Parameters
* The laser's supply falls to 0 V for 5 us at 32 us, then sags to short_volts
* from 80 us to 90 us, where the pin cannot stay in compliance at full scale
* at any corner, and comes back at 140 us. disable is held for 10 us from 145 us.
.param laser_volts=3.3 short_volts=1.9
.csparam short_volts = {short_volts}

* Supplies
* AVDD ramps at 0.33 V/us from 0.5 us up to the corner's supply.
Vavdd avdd_source 0 pwl(0 0 0.5u 0 {0.5u + vdd/0.33e6} {vdd})
Ravdd avdd_source avdd 0.5
Cavdd avdd 0 100p
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source dvdd 1

* References
Vref vref_source vss_sense 0.15
Rref vref_source vref 50
Vref_por vref_por_source 0 1.2
Rref_por vref_por_source vref_por 500
Bibias avdd ibias I = 10u * min(1, max(0, (v(avdd) - v(ibias)) / 0.2))
Ribias avdd ibias 100meg

* Clock, 2 MHz on DVDD, 4 ns edges (10 to 90 %)
* A smooth source sets no breakpoints, where a pulse's corners forced a run of
* short steps at every edge. The first rising edge, at 139.5 ns, is off the
* round-number grid: an edge at 250 ns stopped a d_cosim run with a timestep
* too small.
Bclk_edge clk_source 0 V = {dvdd} * 0.5 * (1 + tanh(44 * sin(2 * pi * (time - 139.5n) / 500n)))
Rclk clk_source clk 100

* Laser on its own supply
.include laser.inc

* Code bus at full scale throughout
Vcode code_source 0 {dvdd}
Rcode7 code_source code7 200
Rcode6 code_source code6 200
Rcode5 code_source code5 200
Rcode4 code_source code4 200
Rcode3 code_source code3 200
Rcode2 code_source code2 200
Rcode1 code_source code1 200
Rcode0 code_source code0 200

* Disable, 10 us, the reset of a fault
Vdisable disable_source 0 pwl(0 0 145u 0 145.005u {dvdd} 155.005u {dvdd} 155.01u 0)
Rdisable disable_source disable 200

* No calibration request
Rrecal recal 0 200

* Loads on ready and fault
Cready ready 0 20f
Cfault fault 0 20f

* Device under test
Xdut avdd dvdd 0 iout vref vref_por ibias vss_sense clk code7 code6 code5 code4 code3 code2 code1 code0 ready disable recal fault aubris

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Drop the laser's supply out, then sag it
alter @vlaser[pwl] = [ 0 3.3 32u 3.3 32.1u 0 37.1u 0 38.1u 3.3 80u 3.3 90u $&short_volts 140u $&short_volts 141u 3.3 ]

save v(ready) v(fault) i(vlaser) v(iout) v(laser_source) v(disable_source) v(xdut.trip) v(xdut.arm) v(xdut.vgate)
* Steps of up to 20 ns between events
tran 5n 165u 0 20n
let ready = v(ready)
let fault = v(fault)
let sink = -i(vlaser)
let pin_voltage = v(iout)
let supply = v(laser_source)
let disable = v(disable_source)
let trip = v(xdut.trip)
let arm = v(xdut.arm)
let gate = v(xdut.vgate)
wrdata headroom.txt ready fault sink pin_voltage supply disable trip arm gate
.endc
.end
