Aubris power-up, calibration and code steps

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
Viout iout_source 0 1.5
Riout iout_source iout_wire 1
Liout iout_wire iout 1n

* Code bus
* The post reads the steps from these sources, so the schedule lives here alone.
Vcode7 code7_source 0 pwl(0 {1*dvdd} 34u {1*dvdd} 34.005u {0*dvdd} 40u {0*dvdd} 40.005u {1*dvdd} 46u {1*dvdd} 46.005u {0*dvdd} 52u {0*dvdd} 52.005u {1*dvdd} 58u {1*dvdd} 58.005u {0*dvdd} 70u {0*dvdd} 70.005u {1*dvdd})
Rcode7 code7_source code7 200
Vcode6 code6_source 0 pwl(0 {0*dvdd} 52u {0*dvdd} 52.005u {1*dvdd} 58u {1*dvdd} 58.005u {0*dvdd})
Rcode6 code6_source code6 200
Vcode5 code5_source 0 pwl(0 {0*dvdd} 52u {0*dvdd} 52.005u {1*dvdd} 58u {1*dvdd} 58.005u {0*dvdd})
Rcode5 code5_source code5 200
Vcode4 code4_source 0 pwl(0 {0*dvdd} 52u {0*dvdd} 52.005u {1*dvdd} 58u {1*dvdd} 58.005u {0*dvdd})
Rcode4 code4_source code4 200
Vcode3 code3_source 0 pwl(0 {0*dvdd} 52u {0*dvdd} 52.005u {1*dvdd} 58u {1*dvdd} 58.005u {0*dvdd})
Rcode3 code3_source code3 200
Vcode2 code2_source 0 pwl(0 {0*dvdd} 52u {0*dvdd} 52.005u {1*dvdd} 58u {1*dvdd} 58.005u {0*dvdd})
Rcode2 code2_source code2 200
Vcode1 code1_source 0 pwl(0 {0*dvdd} 52u {0*dvdd} 52.005u {1*dvdd} 58u {1*dvdd} 58.005u {0*dvdd})
Rcode1 code1_source code1 200
Vcode0 code0_source 0 pwl(0 {0*dvdd} 52u {0*dvdd} 52.005u {1*dvdd} 58u {1*dvdd} 58.005u {0*dvdd} 64u {0*dvdd} 64.005u {1*dvdd} 70u {1*dvdd} 70.005u {0*dvdd})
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
save v(avdd_source) v(ready) i(viout) v(code7_source) v(code6_source) v(code5_source) v(code4_source) v(code3_source) v(code2_source) v(code1_source) v(code0_source) i(vavdd) i(vreplica) v(xdut.xcore.power_good) v(xdut.vgate) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
* Steps of up to 35 ns between events
tran 5n 76u 0 35n
let source = v(avdd_source)
let ready = v(ready)
let sink = -i(viout)
let supply = -i(vavdd)
let replica = -i(vreplica)
let good = v(xdut.xcore.power_good)
let gate = v(xdut.vgate)
let trim4 = v(xdut.trim4)
let trim3 = v(xdut.trim3)
let trim2 = v(xdut.trim2)
let trim1 = v(xdut.trim1)
let trim0 = v(xdut.trim0)
let code7 = v(code7_source)
let code6 = v(code6_source)
let code5 = v(code5_source)
let code4 = v(code4_source)
let code3 = v(code3_source)
let code2 = v(code2_source)
let code1 = v(code1_source)
let code0 = v(code0_source)
wrdata top.txt source ready sink supply replica good gate trim4 trim3 trim2 trim1 trim0 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
