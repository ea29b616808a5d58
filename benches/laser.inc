* Laser diode load on its own supply, into the pin iout

.include laser_diode.inc

* Supply, through 0.5 Ohm of regulator output
* A bench sags, ramps or dips it with alter @vlaser[pwl].
Vlaser laser_source 0 dc {laser_volts} pwl(0 {laser_volts})
Rlaser_source laser_source laser_supply 0.5

* Laser, series resistance then junction
Rlaser laser_supply laser_junction 60
Dlaser laser_junction iout laser_diode
