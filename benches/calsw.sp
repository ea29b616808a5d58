Calibration switch testbench

.option reltol=1e-4 abstol=1e-14 vntol=1e-7

* Supplies and references
vavdd avdd 0 {vdd}
vvref vref_src 0 0.15
rvref vref_src vref 100
vvref_por vref_por_src 0 1.2
rvref_por vref_por_src vref_por 1k

* Phase controls at AVDD level, 2 ns edges through 1 kOhm
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k
vzero zero_src 0 pulse({vdd} 0 2u 2n 2n 10u 20u)
rzero zero_src zero 1k
czero zero 0 50f $ wire estimate

* Release instance with its calibration loads
xdut avdd 0 high low zero low low vref vref_por vsense vgate vcompare run cal_switch
xlatch avdd 0 vgate vcompare 0 lout lout_b strongarm
* Stand-in for the transconductor output, from cgate_ff of the instance below
cota vgate 0 110f
cvgate vgate 0 150f $ wire estimate
cvcompare vcompare 0 20f $ wire estimate
xb7 avdd 0 0 avdd vgate g7 0 vsense branch_switch weight=128
xb6 avdd 0 0 avdd vgate g6 0 vsense branch_switch weight=64
xb5 avdd 0 0 avdd vgate g5 0 vsense branch_switch weight=32
xb4 avdd 0 0 avdd vgate g4 0 vsense branch_switch weight=16
xb3 avdd 0 0 avdd vgate g3 0 vsense branch_switch weight=8
xb2 avdd 0 0 avdd vgate g2 0 vsense branch_switch weight=4
xb1 avdd 0 0 avdd vgate g1 0 vsense branch_switch weight=2
xb0 avdd 0 0 avdd vgate g0 0 vsense branch_switch weight=1

* Capacitance instance, released, with the real transconductor on vgate
ibias avdd ibias 10u
xbias avdd 0 ibias pbias pcasc nbias ncasc bias
xota avdd 0 vref csense cgate fold_p fold_n pbias pcasc nbias ncasc gm_ota
xcap avdd 0 high low low low low vref vref_por csense cgate ccompare crun cal_switch
xclatch avdd 0 cgate ccompare 0 clout clout_b strongarm
ccgate cgate 0 150f $ wire estimate
cccompare ccompare 0 20f $ wire estimate
xc7 avdd 0 0 avdd cgate k7 0 csense branch_switch weight=128
xc6 avdd 0 0 avdd cgate k6 0 csense branch_switch weight=64
xc5 avdd 0 0 avdd cgate k5 0 csense branch_switch weight=32
xc4 avdd 0 0 avdd cgate k4 0 csense branch_switch weight=16
xc3 avdd 0 0 avdd cgate k3 0 csense branch_switch weight=8
xc2 avdd 0 0 avdd cgate k2 0 csense branch_switch weight=4
xc1 avdd 0 0 avdd cgate k1 0 csense branch_switch weight=2
xc0 avdd 0 0 avdd cgate k0 0 csense branch_switch weight=1
vcgate cgate 0 dc 1.2 ac 1
vccompare ccompare 0 dc 1.2 ac 1
vcota ota_only 0 dc 1.2 ac 1
xotaonly avdd 0 vref vref ota_only ofold_p ofold_n pbias pcasc nbias ncasc gm_ota

* Run instance, vgate at the top of its run range
xrun avdd 0 low high low low low vref vref_por rsense rgate rcompare rrun cal_switch
vrgate rgate 0 dc 1.28 ac 1

* Input short instance, 10 uA drawn through the switch
xshort avdd 0 high low low low low vref vref_por ssense sgate scompare srun cal_switch
isense ssense 0 10u

.control
set num_threads=1

save vgate vcompare vref ssense i(vrgate) i(vcgate) i(vccompare) i(vcota)

* Measure the release step
tran 1n 3.1u
let vdiff = v(vgate) - v(vcompare)
let vcm = (v(vgate) + v(vcompare))/2
meas tran dbefore find vdiff at=1.9u
meas tran dafter find vdiff at=2.05u
meas tran dlater find vdiff at=3.05u
meas tran cbefore find vcm at=1.9u
meas tran cafter find vcm at=2.05u
let inject_mv = 1000*(dafter - dbefore)
let inject_cm_mv = 1000*(cafter - cbefore)

* Measure the drift over one integration time (junction and switch leakage)
let drift_mv = 1000*(dlater - dafter)
print inject_mv inject_cm_mv drift_mv

* Measure the switch resistances
op
let ron_sense_ohm = (v(vref) - v(ssense))/10u
print ron_sense_ohm
ac lin 1 1meg 1meg
let ron_cc_ohm = real(-1/i(vrgate))
let cgate_ff = -1e15*imag(i(vcgate))/(2*pi*1e6)
let ccompare_ff = -1e15*imag(i(vccompare))/(2*pi*1e6)
let cota_ff = -1e15*imag(i(vcota))/(2*pi*1e6)
print ron_cc_ohm cgate_ff ccompare_ff cota_ff
.endc
.end
