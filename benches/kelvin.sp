Aubris full scale with the die's ground on a bond wire and vref on the Kelvin return

* Include
.include ../spice/aubris.spice

* Options
.option method=gear
* Keep KLU out: it would take about two thirds of the time, but with it the
* transient's operating point falls to gmin, source and transient stepping.

* Parameters
* kelvin 1 refers vref to the Kelvin return, kelvin 0 to the board's ground.
* tie 1 also joins the Kelvin return's bond to the board's ground, the wiring
* that the datasheet forbids.
.param kelvin=1 tie=0 laser_volts=3.3

* Supplies
* AVDD ramps at 0.33 V/us from 0.5 us up to the corner's supply.
Vavdd avdd_source 0 pwl(0 0 0.5u 0 {0.5u + vdd/0.33e6} {vdd})
Ravdd avdd_source avdd 0.5
Cavdd avdd 0 100p
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source dvdd 1

* Bond wires
* The die's vss carries the sink current to the board's ground; vss_sense
* carries only the reference's return.
Rbond vss vss_wire 50m
Lbond vss_wire 0 1n
Rbond_sense vss_sense sense_wire 50m
Lbond_sense sense_wire vss_sense_board 1n
Rtie vss_sense_board 0 {50m + (1 - tie) * 1e12}

* References
* A reference that senses its ground at vss_sense_board (kelvin 1) or at the board's ground (kelvin 0)
Bref vref_source 0 V = 0.15 + {kelvin} * v(vss_sense_board)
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

* Laser on its own supply, at 1.6 V on the pin at full scale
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

* Loads on ready and fault
Cready ready 0 20f
Cfault fault 0 20f

* Disable and calibration request, held low
Rdisable disable 0 200
Rrecal recal 0 200

* Device under test
Xdut avdd dvdd vss iout vref vref_por ibias vss_sense clk code7 code6 code5 code4 code3 code2 code1 code0 ready disable recal fault aubris

* Control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Saves
save v(ready) i(vlaser) i(vreplica) v(code_source) v(vss) v(iout) i(lbond_sense)

* Run to about 7 us past ready and write what the full-scale figure reads
tran 5n 34u 0 10n
let sink = -i(vlaser)
let replica = -i(vreplica)
let code = v(code_source)
let ground = v(vss)
let pin_voltage = v(iout)
let sense = -i(lbond_sense)
wrdata kelvin.txt ready sink replica code ground pin_voltage sense
.endc
.end
