Aubris pin current with AVDD absent

* Include
.include ../spice/aubris_core.spice

* Parameters
* dvdd_on = 1 keeps DVDD and the inputs that it drives. dvdd_on = 0 takes them to 0 V.
.param dvdd_on = 1

* Supplies
* An absent supply is its source at 0 V behind the source's own resistance.
Vavdd avdd_source 0 0
Ravdd avdd_source avdd 0.5
Vdvdd dvdd_source 0 {dvdd * dvdd_on}
Rdvdd dvdd_source dvdd 1

* References, which may come up before AVDD
* ibias gets nothing, because its source's compliance ends at AVDD.
Vref vref_source vss_sense 0.15
Rref vref_source vref 50
Vref_por vref_por_source 0 1.2
Rref_por vref_por_source vref_por 500
Bibias avdd ibias I = 10u * min(1, max(0, (v(avdd) - v(ibias)) / 0.2))
Ribias avdd ibias 100meg

* Laser stand-in
Viout iout_source 0 5.0
Riout iout_source iout 1

* Code 255 and trim code 16, pulled up to DVDD
Renable7 dvdd enable7 200
Renable6 dvdd enable6 200
Renable5 dvdd enable5 200
Renable4 dvdd enable4 200
Renable3 dvdd enable3 200
Renable2 dvdd enable2 200
Renable1 dvdd enable1 200
Renable0 dvdd enable0 200
Rtrim4 dvdd trim4 200
Rtrim3 trim3 0 200
Rtrim2 trim2 0 200
Rtrim1 trim1 0 200
Rtrim0 trim0 0 200

* Other inputs held low
Rhalf half 0 200
Rcal cal 0 200
Rzero zero 0 200
Rstrobe strobe 0 200
Rdisable disable 0 200
Rarm arm 0 200

* Logic inputs that the core drives
Ccompare compare 0 5f
Creset rst_n 0 5f
Ctrip trip 0 5f

* Device under test
Xcore avdd dvdd 0 iout vref vref_por ibias vss_sense
+ trim4 trim3 trim2 trim1 trim0 half cal zero strobe
+ enable7 enable6 enable5 enable4 enable3 enable2 enable1 enable0
+ compare rst_n vgate vsense disable arm trip aubris_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iout) i(viout) v(xcore.drain) @d.xcore.dcascode[id]

* Sweep the pin over its range
* A DC sweep, not a transient. The floating drains move by nanoamps of
* leakage into picofarads, about 1 V a millisecond, so a transient of some
* microseconds would read the pin's displacement current instead.
dc viout 0.7 5.0 0.1
let pin_voltage = v(iout)
let sink = -i(viout)
let drain = v(xcore.drain)
let junction = @d.xcore.dcascode[id]
wrdata unpowered.txt pin_voltage sink drain junction
.endc
.end
