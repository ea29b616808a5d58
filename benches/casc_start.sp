Aubris power-up at code 255 with the pin held

* Include
.include ../spice/aubris.spice

* Options
.option method=gear
* KLU solves the extracted bank's sparse matrix in about two thirds of the time
.option klu

* Parameters
* pin is the voltage on the pin itself once the full-scale current flows.
.param pin=0.7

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

* Unit resistor replica, read for the expected full scale
Vreplica replica 0 0.15
XRreplica replica 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.8

* Clock, 2 MHz on DVDD, 4 ns edges (10 to 90 %)
* A smooth source sets no breakpoints, where a pulse's corners forced a run of
* short steps at every edge. The first rising edge, at 139.5 ns, is off the
* round-number grid: an edge at 250 ns stopped a d_cosim run with a timestep
* too small.
Bclk_edge clk_source 0 V = {dvdd} * 0.5 * (1 + tanh(44 * sin(2 * pi * (time - 139.5n) / 500n)))
Rclk clk_source clk 100

* Laser stand-in behind its bond wire
* The drive adds back the stand-in's 1 Ohm drop at full scale.
Viout iout_source 0 {pin + 255 * 50e-6}
Riout iout_source iout_wire 1
Liout iout_wire iout 1n

* Code bus at 255 throughout
Vcode code_source 0 {dvdd}
Rcode7 code_source code7 200
Rcode6 code_source code6 200
Rcode5 code_source code5 200
Rcode4 code_source code4 200
Rcode3 code_source code3 200
Rcode2 code_source code2 200
Rcode1 code_source code1 200
Rcode0 code_source code0 200

* Loads on ready and fault
Cready ready 0 20f
Cfault fault 0 20f

* Disable and calibration request, held low
Rdisable disable 0 200
Rrecal recal 0 200

* Device under test
Xdut avdd dvdd 0 iout vref vref_por ibias vss_sense clk code7 code6 code5 code4 code3 code2 code1 code0 ready disable recal fault aubris

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(avdd_source) v(avdd) v(ready) v(iout) i(viout) i(vreplica) v(xdut.xcore.power_good) v(xdut.cal) v(xdut.xcore.run) v(xdut.xcore.vcasc) v(xdut.xcore.drain) v(xdut.vgate) v(xdut.vsense) v(xdut.xcore.xcascode.reference)
tran 5n 36u 0 10n
let source = v(avdd_source)
let avdd = v(avdd)
let ready = v(ready)
let pin_voltage = v(iout)
let sink = -i(viout)
let replica = -i(vreplica)
let good = v(xdut.xcore.power_good)
let cal = v(xdut.cal)
let run = v(xdut.xcore.run)
let casc = v(xdut.xcore.vcasc)
let drains = v(xdut.xcore.drain)
let gate = v(xdut.vgate)
let sense = v(xdut.vsense)
let reference = v(xdut.xcore.xcascode.reference)
wrdata casc_start.txt source avdd ready pin_voltage sink replica good cal run casc drains gate sense reference
.endc
.end
