Aubris into an open laser

* Include
.include ../spice/aubris.spice

* Options
.option method=gear
* KLU solves the extracted bank's sparse matrix in about two thirds of the time
.option klu

* Parameters
.param laser_volts=3.3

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

* Laser on its own supply, open until 125 us
* The contact is a bench switch, so the sink pulls the pin to 0 V once the
* code is applied.
.include laser_diode.inc
Vlaser laser_source 0 {laser_volts}
Rlaser_source laser_source laser_supply 0.5
Rlaser laser_supply laser_junction 60
Dlaser laser_junction laser_cathode laser_diode
Vcontact contact 0 pwl(0 0 125u 0 125.1u 1)
Scontact laser_cathode iout contact 0 laser_contact
.model laser_contact sw(vt=0.5 vh=0.1 ron=0.01 roff=1g)

* Code bus, 0 from the start and 255 from 40 us
Vcode code_source 0 pwl(0 0 40u 0 40.005u {dvdd})
Rcode7 code_source code7 200
Rcode6 code_source code6 200
Rcode5 code_source code5 200
Rcode4 code_source code4 200
Rcode3 code_source code3 200
Rcode2 code_source code2 200
Rcode1 code_source code1 200
Rcode0 code_source code0 200

* Disable, 2 us at code 0, then 10 us, the reset of a fault
Vdisable disable_source 0 pwl(0 0 32u 0 32.005u {dvdd} 34.005u {dvdd} 34.01u 0 78u 0 78.005u {dvdd} 88.005u {dvdd} 88.01u 0)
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

save v(ready) v(fault) i(vlaser) v(iout) v(code_source) v(disable_source) v(contact) v(xdut.trip) v(xdut.arm) v(xdut.vgate)
* Steps of up to 20 ns between events
tran 5n 135u 0 20n
let ready = v(ready)
let fault = v(fault)
let sink = -i(vlaser)
let pin_voltage = v(iout)
let code = v(code_source)
let disable = v(disable_source)
let closed = v(contact)
let trip = v(xdut.trip)
let arm = v(xdut.arm)
let gate = v(xdut.vgate)
wrdata open.txt ready fault sink pin_voltage code disable closed trip arm gate
.endc
.end
