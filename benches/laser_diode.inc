* Laser diode junction

* Approximate I-V of a typical edge-emitting laser, as assumed by the benches:
* the junction turns on near 0.9 V (its threshold) and the slope above it is
* about 60 Ohm, so the laser drops about 1.5 V at 10 mA. With n = 2, is puts
* 0.9 V across the junction at 10 mA at 27 C; the junction follows the
* corner's temperature.
.model laser_diode d(is=2.78e-10 n=2)
