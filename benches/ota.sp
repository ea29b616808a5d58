* transconductor open-loop testbench

* supplies and references
vsupply supply 0 {vdd}
rsupply supply avdd 1
ibias avdd ibias 10u
ribias avdd ibias 100meg
vvref vref_src 0 0.15 ac 1
rvref vref_src inp 1k noisy=0
vpor vref_por_src 0 1.2
rpor vref_por_src vref_por 1k noisy=0

* trim code 16, half off
rt4 avdd trim4 1k noisy=0
rt3 0 trim3 1k noisy=0
rt2 0 trim2 1k noisy=0
rt1 0 trim1 1k noisy=0
rt0 0 trim0 1k noisy=0
rtb4 0 trim_b4 1k noisy=0
rtb3 avdd trim_b3 1k noisy=0
rtb2 avdd trim_b2 1k noisy=0
rtb1 avdd trim_b1 1k noisy=0
rtb0 avdd trim_b0 1k noisy=0
rh 0 half 1k noisy=0
rhb avdd half_b 1k noisy=0

* blocks
xbias avdd 0 ibias pbias pcasc nbias ncasc bias
xota avdd 0 inp inm out fold_p fold_n pbias pcasc nbias ncasc gm_ota
xtrim avdd 0 trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 half half_b fold_p fold_n pbias vref_por trim_dac

* loop load: compensation capacitor and branch gates
cload out 0 14p

* DC servo holds out at the set point through inm and opens above a few microhertz
* The servo range is limited to 50 mV to avoid a false operating point with inm far above the rails.
vset set 0 1.2
gservo 0 servo out set 1u
rservo servo 0 1g noisy=0
cservo servo 0 1
binm inm_src 0 v = 0.15 + 0.05 * tanh(v(servo) / 0.05)
rinm inm_src inm 1k noisy=0

* Starting point of the servo loop
* Newton's steps from zero do not converge through the servo's gain, so every
* operating point starts from the set point.
.nodeset v(out)=1.2 v(servo)=0 v(inm)=0.15

* test current for the folding-node pole
ifold 0 fold_n dc 0 ac 0

.control
set num_threads=1
save out inm inp fold_p fold_n xota.mirror xota.tail vsupply#branch

* operating point
op
let offset_mv = 1000 * (v(inm) - v(inp))
let iq_ua = -1e6 * i(vsupply)
let fold_v = v(fold_p)
let tail_v = v(xota.tail)
print offset_mv iq_ua fold_v tail_v

* open-loop response
ac dec 20 0.1 1g
let gain = mag(v(out))
meas ac gain_db find vdb(out) at=1
* gm from the slope into the 14 pF load, well above the output pole
meas ac gain_100k find gain at=100e3
let gm_us = 1e6 * gain_100k * 2 * 3.14159265 * 100e3 * 14e-12
print gm_us
meas ac ugf_hz when vdb(out)=0
let ugf_mhz = ugf_hz / 1e6
print ugf_mhz
let phase = 180 / 3.14159265 * cph(v(out))
meas ac phase_ugf find phase at=ugf_hz
let pm_deg = 180 + phase_ugf
print pm_deg

* mirror pole, from the -3 dB point of the mirror node
let mirror_gain = mag(v(xota.mirror))
meas ac mirror_1k find mirror_gain at=1e3
let mirror_ratio = mirror_gain / mirror_1k
meas ac mirror_pole when mirror_ratio=0.7071 fall=1
let mirror_pole_mhz = mirror_pole / 1e6
print mirror_pole_mhz

* folding-node pole, from the impedance of fold_n with the output held by its load
alter vvref acmag=0
alter ifold acmag=1
ac dec 20 1e5 1e10
let fold_z = mag(v(fold_n))
meas ac fold_3meg find fold_z at=3e6
let fold_ratio = fold_z / fold_3meg
meas ac fold_pole when fold_ratio=0.7071 fall=1
let fold_pole_mhz = fold_pole / 1e6
print fold_pole_mhz
alter ifold acmag=0
alter vvref acmag=1

* gain at the ends of the output range
alter vset dc=0.9
op
ac dec 10 0.1 10
meas ac gain_low_db find vdb(out) at=1
alter vset dc=1.5
op
ac dec 10 0.1 10
meas ac gain_high_db find vdb(out) at=1
alter vset dc=1.2
op

* input-referred noise
save all
noise v(out) vvref lin 1 1e3 1e3
let noise_1k_nv = 1e9 * inoise_spectrum
print noise_1k_nv
noise v(out) vvref lin 1 100e3 100e3
let noise_100k_nv = 1e9 * inoise_spectrum
print noise_100k_nv
noise v(out) vvref dec 20 1e3 1e6
let noise_uv = 1e6 * inoise_total
print noise_uv
.endc
.end
