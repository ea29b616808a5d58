Aubris output compliance at code 255

* Include
.include ../spice/aubris_core.spice

* Options
* Each point of the sweep starts from the one before. At the default 50
* iterations some points fell to gmin stepping.
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 itl2=500

* Parameters
.param code=255 trim_code=16 vout=2.5 ac_ref=0

* Bench and device under test
.include core_bench.inc

* Starting point of the sweep's first point
* At 0.66 V and code 255 the cascode is near the edge of saturation and its
* gate higher than in the bench's nodeset. The first point and one or two
* others still fall to gmin stepping at every corner (doc/failures.rst).
.nodeset v(xcore.vcasc)=1.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iout) i(viout) v(xcore.drain) v(vgate) @m.xcore.xbank.xm7_0.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xcore.xbank.xm7_0.msky130_fd_pr__nfet_g5v0d10v5[id]

* Sweep the laser's voltage past both ends of the range
dc viout 0.66 5.04 0.02
let pin = v(iout)
let current = -i(viout)
let drains = v(xcore.drain)
let gate = v(vgate)
wrdata comp.txt pin current drains gate

* Report the MSB's impact-ionisation current at 5.0 V, from its inner fingers
* The extracted bank gives the inner fingers as one device of m fingers.
let isub = @m.xcore.xbank.xm7_0.msky130_fd_pr__nfet_g5v0d10v5[isub]
let fingers = @m.xcore.xbank.xm7_0.msky130_fd_pr__nfet_g5v0d10v5[m]
meas dc isub_at_5v find isub at=5.0
meas dc id_at_5v find @m.xcore.xbank.xm7_0.msky130_fd_pr__nfet_g5v0d10v5[id] at=5.0
let msb_isub_ua = 128 * isub_at_5v / fingers * 1e6
let msb_id_ma = 128 * id_at_5v / fingers * 1e3
print msb_isub_ua msb_id_ma

* Leakage into the pin at code 0 and 5.0 V
alter vcode dc = 0
alter viout dc = 5.0
op
let code0_iout_na = -i(viout) * 1e9
let well_pa = -1e12 * (@d.xcore.d7[id] + @d.xcore.d6[id] + @d.xcore.d5[id] + @d.xcore.d4[id] + @d.xcore.d3[id] + @d.xcore.d2[id] + @d.xcore.d1[id] + @d.xcore.d0[id])
print code0_iout_na well_pa
.endc
.end
