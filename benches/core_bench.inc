* Bench around aubris_core with its DVDD inputs driven from sources

* Supplies and references
* vref is referred to the bank's Kelvin return, as the datasheet ties it.
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source avdd 0.5
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source dvdd 1
Vref vref_source vss_sense dc 0.15 ac {ac_ref}
Rref vref_source vref 50
Vref_por vref_por_source 0 1.2
Rref_por vref_por_source vref_por 500

* Bias current, limited so that it cannot push ibias above AVDD
Bibias avdd ibias I = 10u * min(1, max(0, (v(avdd) - v(ibias)) / 0.2))
Ribias avdd ibias 100meg

* Laser stand-in
* A bench can give the pin a waveform with alter @viout[pwl].
Viout iout_source 0 dc {vout} pwl(0 {vout})
Riout iout_source iout 1

* Code as a level, decoded into the enable inputs by the bench
* Between two codes each input moves linearly, so a sweep of the code level
* never steps a switch from off to fully on.
Vcode code_level 0 {code}

* Control inputs on DVDD, through a driver's resistance
Vtrim4 trim4_source 0 {dvdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
Vtrim3 trim3_source 0 {dvdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
Vtrim2 trim2_source 0 {dvdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Vtrim1 trim1_source 0 {dvdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vtrim0 trim0_source 0 {dvdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
Vhalf half_source 0 0
Vcal cal_source 0 0
* Vzero can hold zero high at any code, for a bench that steps the calibration itself.
Vzero zero_hold 0 0
Bzero zero_source 0 V = max({dvdd} * max(0, min(1, 1 - v(code_level))), v(zero_hold))
Vstrobe strobe_source 0 0
Vdisable disable_source 0 0
Ben7 enable7_source 0 V = {dvdd} * ((floor((floor(v(code_level))) / 128) - 2 * floor((floor(v(code_level))) / 256)) + (v(code_level) - floor(v(code_level))) * ((floor((floor(v(code_level)) + 1) / 128) - 2 * floor((floor(v(code_level)) + 1) / 256)) - (floor((floor(v(code_level))) / 128) - 2 * floor((floor(v(code_level))) / 256))))
Ben6 enable6_source 0 V = {dvdd} * ((floor((floor(v(code_level))) / 64) - 2 * floor((floor(v(code_level))) / 128)) + (v(code_level) - floor(v(code_level))) * ((floor((floor(v(code_level)) + 1) / 64) - 2 * floor((floor(v(code_level)) + 1) / 128)) - (floor((floor(v(code_level))) / 64) - 2 * floor((floor(v(code_level))) / 128))))
Ben5 enable5_source 0 V = {dvdd} * ((floor((floor(v(code_level))) / 32) - 2 * floor((floor(v(code_level))) / 64)) + (v(code_level) - floor(v(code_level))) * ((floor((floor(v(code_level)) + 1) / 32) - 2 * floor((floor(v(code_level)) + 1) / 64)) - (floor((floor(v(code_level))) / 32) - 2 * floor((floor(v(code_level))) / 64))))
Ben4 enable4_source 0 V = {dvdd} * ((floor((floor(v(code_level))) / 16) - 2 * floor((floor(v(code_level))) / 32)) + (v(code_level) - floor(v(code_level))) * ((floor((floor(v(code_level)) + 1) / 16) - 2 * floor((floor(v(code_level)) + 1) / 32)) - (floor((floor(v(code_level))) / 16) - 2 * floor((floor(v(code_level))) / 32))))
Ben3 enable3_source 0 V = {dvdd} * ((floor((floor(v(code_level))) / 8) - 2 * floor((floor(v(code_level))) / 16)) + (v(code_level) - floor(v(code_level))) * ((floor((floor(v(code_level)) + 1) / 8) - 2 * floor((floor(v(code_level)) + 1) / 16)) - (floor((floor(v(code_level))) / 8) - 2 * floor((floor(v(code_level))) / 16))))
Ben2 enable2_source 0 V = {dvdd} * ((floor((floor(v(code_level))) / 4) - 2 * floor((floor(v(code_level))) / 8)) + (v(code_level) - floor(v(code_level))) * ((floor((floor(v(code_level)) + 1) / 4) - 2 * floor((floor(v(code_level)) + 1) / 8)) - (floor((floor(v(code_level))) / 4) - 2 * floor((floor(v(code_level))) / 8))))
Ben1 enable1_source 0 V = {dvdd} * ((floor((floor(v(code_level))) / 2) - 2 * floor((floor(v(code_level))) / 4)) + (v(code_level) - floor(v(code_level))) * ((floor((floor(v(code_level)) + 1) / 2) - 2 * floor((floor(v(code_level)) + 1) / 4)) - (floor((floor(v(code_level))) / 2) - 2 * floor((floor(v(code_level))) / 4))))
Ben0 enable0_source 0 V = {dvdd} * ((floor((floor(v(code_level))) / 1) - 2 * floor((floor(v(code_level))) / 2)) + (v(code_level) - floor(v(code_level))) * ((floor((floor(v(code_level)) + 1) / 1) - 2 * floor((floor(v(code_level)) + 1) / 2)) - (floor((floor(v(code_level))) / 1) - 2 * floor((floor(v(code_level))) / 2))))
Rtrim4 trim4_source trim4 200
Rtrim3 trim3_source trim3 200
Rtrim2 trim2_source trim2 200
Rtrim1 trim1_source trim1 200
Rtrim0 trim0_source trim0 200
Rhalf half_source half 200
Rcal cal_source cal 200
Rzero zero_source zero 200
Rstrobe strobe_source strobe 200
Rdisable disable_source disable 200
* The trip latch stays clear, so the monitor acts only while the pin is low.
Rarm arm 0 200
Renable7 enable7_source enable7 200
Renable6 enable6_source enable6 200
Renable5 enable5_source enable5 200
Renable4 enable4_source enable4 200
Renable3 enable3_source enable3 200
Renable2 enable2_source enable2 200
Renable1 enable1_source enable1 200
Renable0 enable0_source enable0 200

* Logic inputs that the core drives
Ccompare compare 0 5f
Creset rst_n 0 5f
Ctrip trip 0 5f

* Starting point of the operating point
* The bank's drains start at the cascode amplifier's reference (5/12 of
* vref_por), vcasc a cascode's Vgs above them, the amplifier's output
* 1.2 V below vcasc, and power_good high. Without them, an operating point in
* run can fall to gmin, source and transient stepping: the power-on reset's
* hysteresis makes it bistable on the way. The follower's threshold is
* 1.13 V at ss_cold, and from 0.39 V on the amplifier's output (1.01 V
* below vcasc) the follower started off there: Newton's steps then wandered
* and every code of the DNL sweep fell to gmin stepping. From 0.2 V it
* conducts at every corner.
.nodeset v(vgate)=1.17 v(vsense)=0.15 v(xcore.drain)=0.5 v(xcore.vcasc)=1.4 v(xcore.xcascode.error)=0.2
.nodeset v(xcore.power_good)={vdd}

* From these nodesets an operating point can take a few hundred of Newton's
* steps at the corners, more than the default 100.
.option itl1=1000

* Device under test
Xcore avdd dvdd 0 iout vref vref_por ibias vss_sense
+ trim4 trim3 trim2 trim1 trim0 half cal zero strobe
+ enable7 enable6 enable5 enable4 enable3 enable2 enable1 enable0
+ compare rst_n vgate vsense disable arm trip aubris_core
