Aubris at code 255 into a laser whose supply sags

* Include
.include ../spice/aubris_core.spice

* Options
.option method=gear
* Keep KLU out: it would take about two thirds of the time, but with it the
* transient's operating point falls to gmin, source and transient stepping.

* Parameters
.param trim_code=16 laser_volts=3.3
.csparam laser_volts = {laser_volts}

* Supplies and references
* vref is referred to the bank's Kelvin return, as the datasheet ties it.
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source avdd 0.5
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source dvdd 1
Vref vref_source vss_sense 0.15
Rref vref_source vref 50
Vref_por vref_por_source 0 1.2
Rref_por vref_por_source vref_por 500

* Bias current, limited so that it cannot push ibias above AVDD
Bibias avdd ibias I = 10u * min(1, max(0, (v(avdd) - v(ibias)) / 0.2))
Ribias avdd ibias 100meg

* Laser on its own supply
.include laser.inc

* Control inputs on DVDD, through a driver's resistance
* Code 255 and trim code 16, with half, cal, zero, strobe and disable low.
Vhigh high_source 0 {dvdd}
Vlow low_source 0 0
Rtrim4 high_source trim4 200
Rtrim3 low_source trim3 200
Rtrim2 low_source trim2 200
Rtrim1 low_source trim1 200
Rtrim0 low_source trim0 200
Rhalf low_source half 200
Rcal low_source cal 200
Rzero low_source zero 200
Rstrobe low_source strobe 200
Rdisable low_source disable 200
* The trip latch stays clear, so the monitor acts only while the pin is low.
Rarm low_source arm 200
Renable7 high_source enable7 200
Renable6 high_source enable6 200
Renable5 high_source enable5 200
Renable4 high_source enable4 200
Renable3 high_source enable3 200
Renable2 high_source enable2 200
Renable1 high_source enable1 200
Renable0 high_source enable0 200

* Logic inputs that the core drives
Ccompare compare 0 5f
Creset rst_n 0 5f
Ctrip trip 0 5f

* Starting point of the operating point
* The drains start at the cascode amplifier's reference, vcasc a cascode's Vgs
* above them, the amplifier's output low enough that the follower conducts,
* and power_good high, as in the core's bench.
.nodeset v(vgate)=1.17 v(vsense)=0.15 v(xcore.drain)=0.5 v(xcore.vcasc)=1.4 v(xcore.xcascode.error)=0.2
.nodeset v(xcore.power_good)={vdd}
.option itl1=1000

* Device under test
Xcore avdd dvdd 0 iout vref vref_por ibias vss_sense
+ trim4 trim3 trim2 trim1 trim0 half cal zero strobe
+ enable7 enable6 enable5 enable4 enable3 enable2 enable1 enable0
+ compare rst_n vgate vsense disable arm trip aubris_core

* Control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Find the laser's drop at full scale, so that the sag takes the pin to 0.8 V at any corner
op
let low = v(laser_source) - v(iout) + 0.8

* Sag the supply, in us
* laser_volts, falling over 10 us to the low level from 2 us, held 5 us, back in 1 us.
alter @vlaser[pwl] = [ 0 $&laser_volts 2u $&laser_volts 12u $&low 17u $&low 18u $&laser_volts ]

* Saves
save v(laser_source) v(iout) i(vlaser)

* Run and write the supply, the pin and the laser's current
tran 5n 26u 0 10n
let supply = v(laser_source)
let pin_voltage = v(iout)
let sink = -i(vlaser)
wrdata sag.txt supply pin_voltage sink
.endc
.end
