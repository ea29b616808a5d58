Aubris power-up at code 0, then a step to 128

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

* Unit resistor replica, read for the expected current
Vreplica replica 0 0.15
XRreplica replica 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.8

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

* Code bus at 0 through power-up and calibration, then 128 from 34 us
Vcode7 code7_source 0 pwl(0 0 34u 0 34.005u {dvdd})
Rcode7 code7_source code7 200
Rcode6 code6 0 200
Rcode5 code5 0 200
Rcode4 code4 0 200
Rcode3 code3 0 200
Rcode2 code2 0 200
Rcode1 code1 0 200
Rcode0 code0 0 200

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
save v(avdd_source) v(ready) i(viout) i(vreplica) v(vref) v(xdut.vsense) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
tran 5n 42u 0 10n
let source = v(avdd_source)
let ready = v(ready)
let sink = -i(viout)
let replica = -i(vreplica)
let error = v(xdut.vsense) - v(vref)
let trim4 = v(xdut.trim4)
let trim3 = v(xdut.trim3)
let trim2 = v(xdut.trim2)
let trim1 = v(xdut.trim1)
let trim0 = v(xdut.trim0)
wrdata code0.txt source ready sink replica error trim4 trim3 trim2 trim1 trim0
.endc
.end
