Aubris calibration with mismatch, from power-good to a closed loop at code 128

* Include
.include ../spice/aubris.spice

* Options
* Trapezoidal steps take about a fifth fewer points here than gear's, with the
* same residual.
.option method=trap
* KLU solves the extracted bank's sparse matrix in about two thirds of the time
.option klu

* Supplies
* AVDD comes up in 1 us, so the run starts near power-good.
Vavdd avdd_source 0 pwl(0 0 0.2u 0 1.2u {vdd})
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

* Laser stand-in
Viout iout_source 0 1.5
Riout iout_source iout 1

* Code bus, held at 128
Vcode7 code7_source 0 {dvdd}
Rcode7 code7_source code7 200
Vcode6 code6_source 0 0
Rcode6 code6_source code6 200
Vcode5 code5_source 0 0
Rcode5 code5_source code5 200
Vcode4 code4_source 0 0
Rcode4 code4_source code4 200
Vcode3 code3_source 0 0
Rcode3 code3_source code3 200
Vcode2 code2_source 0 0
Rcode2 code2_source code2 200
Vcode1 code1_source 0 0
Rcode1 code1_source code1 200
Vcode0 code0_source 0 0
Rcode0 code0_source code0 200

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
save v(ready) v(vref) v(xdut.vsense) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
* Steps of up to 20 ns between events
tran 5n 24u 0 20n
let ready = v(ready)
let error = v(xdut.vsense) - v(vref)
let trim4 = v(xdut.trim4)
let trim3 = v(xdut.trim3)
let trim2 = v(xdut.trim2)
let trim1 = v(xdut.trim1)
let trim0 = v(xdut.trim0)
wrdata cal.txt ready error trim4 trim3 trim2 trim1 trim0
.endc
.end
