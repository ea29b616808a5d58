Aubris disable and calibration on request

* Include
.include ../spice/aubris.spice

* Options
.option method=gear
* KLU solves the extracted bank's sparse matrix in about two thirds of the time
.option klu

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
* too small. The clock stops from 48 us to 61 us, both times inside a low
* phase.
Bclk_free clk_free 0 V = {dvdd} * 0.5 * (1 + tanh(44 * sin(2 * pi * (time - 139.5n) / 500n)))
Vclk_run clk_run 0 pwl(0 1 48u 1 48.005u 0 61u 0 61.005u 1)
Bclk clk_source 0 V = v(clk_free) * v(clk_run)
Rclk clk_source clk 100

* Laser stand-in behind its bond wire
Viout iout_source 0 1.5
Riout iout_source iout_wire 1
Liout iout_wire iout 1n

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

* Disable, once with the clock running and once with it stopped
* The post reads both pulses from this source. Each is followed by 10.5 us
* before the next event, more than the 10 us allowed for the return.
Vdisable disable_source 0 pwl(0 0 34u 0 34.005u {dvdd} 37.5u {dvdd} 37.505u 0 49u 0 49.005u {dvdd} 50.5u {dvdd} 50.505u 0)
Rdisable disable_source disable 200

* Calibration request, three clocks long, off the clock's edges
Vrecal recal_source 0 pwl(0 0 62.1u 0 62.105u {dvdd} 63.6u {dvdd} 63.605u 0)
Rrecal recal_source recal 200

* Loads on ready and fault
Cready ready 0 20f
Cfault fault 0 20f

* Device under test
Xdut avdd dvdd 0 iout vref vref_por ibias vss_sense clk code7 code6 code5 code4 code3 code2 code1 code0 ready disable recal fault aubris

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ready) i(viout) v(disable_source) v(recal_source) v(clk) v(xdut.cal) v(xdut.vgate) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
* Steps of up to 20 ns between events
tran 5n 86u 0 20n
let ready = v(ready)
let sink = -i(viout)
let disable = v(disable_source)
let recal = v(recal_source)
let clock = v(clk)
let cal = v(xdut.cal)
let gate = v(xdut.vgate)
let trim4 = v(xdut.trim4)
let trim3 = v(xdut.trim3)
let trim2 = v(xdut.trim2)
let trim1 = v(xdut.trim1)
let trim0 = v(xdut.trim0)
wrdata disable.txt ready sink disable recal clock cal gate trim4 trim3 trim2 trim1 trim0
.endc
.end
