Aubris AVDD ramp with the references before it or following it

* Include
.include ../spice/aubris.spice

* Options
.option method=gear
* KLU solves the extracted bank's sparse matrix in about two thirds of the time
.option klu

* Parameters
* follow = 0 has vref, vref_por and ibias on from the start, as in the top bench.
* follow = 1 ramps them with the AVDD source, each to its own level.
.param follow = 0

* Supplies
* AVDD ramps at 0.33 V/us from 0.5 us up to the corner's supply.
Vavdd avdd_source 0 pwl(0 0 0.5u 0 {0.5u + vdd/0.33e6} {vdd})
Ravdd avdd_source avdd 0.5
Cavdd avdd 0 100p
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source dvdd 1

* References
Vref vref_source vss_sense pwl(0 {0.15*(1 - follow)} 0.5u {0.15*(1 - follow)} {0.5u + 0.15/0.33e6} 0.15)
Rref vref_source vref 50
Vref_por vref_por_source 0 pwl(0 {1.2*(1 - follow)} 0.5u {1.2*(1 - follow)} {0.5u + 1.2/0.33e6} 1.2)
Rref_por vref_por_source vref_por 500
Vibias_on ibias_on 0 pwl(0 {1 - follow} 0.5u {1 - follow} {0.5u + 1/0.33e6} 1)
Bibias avdd ibias I = 10u * v(ibias_on) * min(1, max(0, (v(avdd) - v(ibias)) / 0.2))
Ribias avdd ibias 100meg

* Clock, 2 MHz on DVDD, 4 ns edges (10 to 90 %)
* A smooth source sets no breakpoints, where a pulse's corners forced a run of
* short steps at every edge.
Bclk_edge clk_source 0 V = {dvdd} * 0.5 * (1 + tanh(44 * sin(2 * pi * (time - 139.5n) / 500n)))
Rclk clk_source clk 100

* Laser stand-in
Viout iout_source 0 1.5
Riout iout_source iout 1

* Code bus at 255, so that any gate let through shows at iout
Rcode7 dvdd code7 200
Rcode6 dvdd code6 200
Rcode5 dvdd code5 200
Rcode4 dvdd code4 200
Rcode3 dvdd code3 200
Rcode2 dvdd code2 200
Rcode1 dvdd code1 200
Rcode0 dvdd code0 200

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
save v(avdd_source) v(avdd) i(viout) i(vavdd) v(xdut.xcore.power_good) v(xdut.vgate)
+ v(xdut.xcore.gate7) v(xdut.xcore.gate6) v(xdut.xcore.gate5) v(xdut.xcore.gate4)
+ v(xdut.xcore.gate3) v(xdut.xcore.gate2) v(xdut.xcore.gate1) v(xdut.xcore.gate0)
tran 5n 12u 0 10n
let source = v(avdd_source)
let avdd = v(avdd)
let sink = -i(viout)
let supply = -i(vavdd)
let good = v(xdut.xcore.power_good)
let gate = v(xdut.vgate)
let gate7 = v(xdut.xcore.gate7)
let gate6 = v(xdut.xcore.gate6)
let gate5 = v(xdut.xcore.gate5)
let gate4 = v(xdut.xcore.gate4)
let gate3 = v(xdut.xcore.gate3)
let gate2 = v(xdut.xcore.gate2)
let gate1 = v(xdut.xcore.gate1)
let gate0 = v(xdut.xcore.gate0)
wrdata ramp.txt source avdd sink supply good gate gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0
.endc
.end
