* trim DAC testbench

* supplies and references
vsupply supply 0 {vdd}
rsupply supply avdd 1
ibias avdd ibias 10u
ribias avdd ibias 100meg
vvref vref_src 0 0.15
rvref vref_src inp 1k
vpor vref_por_src 0 1.2
rpor vref_por_src vref_por 1k

* trim code and half from control levels at AVDD
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vch ch 0 0
b4 trim4_src 0 v = v(c4) * v(supply)
b3 trim3_src 0 v = v(c3) * v(supply)
b2 trim2_src 0 v = v(c2) * v(supply)
b1 trim1_src 0 v = v(c1) * v(supply)
b0 trim0_src 0 v = v(c0) * v(supply)
bh half_src 0 v = v(ch) * v(supply)
bb4 trim_b4_src 0 v = (1 - v(c4)) * v(supply)
bb3 trim_b3_src 0 v = (1 - v(c3)) * v(supply)
bb2 trim_b2_src 0 v = (1 - v(c2)) * v(supply)
bb1 trim_b1_src 0 v = (1 - v(c1)) * v(supply)
bb0 trim_b0_src 0 v = (1 - v(c0)) * v(supply)
bbh half_b_src 0 v = (1 - v(ch)) * v(supply)
rt4 trim4_src trim4 1k
rt3 trim3_src trim3 1k
rt2 trim2_src trim2 1k
rt1 trim1_src trim1 1k
rt0 trim0_src trim0 1k
rh half_src half 1k
rtb4 trim_b4_src trim_b4 1k
rtb3 trim_b3_src trim_b3 1k
rtb2 trim_b2_src trim_b2 1k
rtb1 trim_b1_src trim_b1 1k
rtb0 trim_b0_src trim_b0 1k
rhb half_b_src half_b 1k

* blocks
xbias avdd 0 ibias pbias pcasc nbias ncasc bias
xota avdd 0 inp inm out fold_p fold_n pbias pcasc nbias ncasc gm_ota
xtrim avdd 0 trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 half half_b fold_p fold_n pbias vref_por trim_dac
cload out 0 14p

* DC servo holds out at 1.2 V through inm, limited to 50 mV
vset set 0 1.2
gservo 0 servo out set 1u
rservo servo 0 1g
binm inm_src 0 v = 0.15 + 0.05 * tanh(v(servo) / 0.05)
rinm inm_src inm 1k

* Starting point of the servo loop
* Newton's steps from zero do not converge through the servo's gain, so every
* operating point starts from the set point.
.nodeset v(out)=1.2 v(servo)=0 v(inm)=0.15

* Tolerances
* The fold shift and the step errors are a few nanovolts. From the set point
* Newton's steps stop as soon as the default tolerances are met, which leaves
* errors of microvolts, so the tolerances are far below the defaults.
.option reltol=1e-8 abstol=1e-15 vntol=1e-10 itl1=1000

.control
set num_threads=1
save v(inm) v(inp) v(out) v(fold_p) v(fold_n)

* results kept across operating points
let offset = vector(32)
let fold = vector(32)
let half_off = 0
let cold_zero = 0
let cold_full = 0
let hot_zero = 0
let hot_full = 0

* input offset at every code
let code = 0
while code < 32
  let bit4 = floor(code / 16)
  let bit3 = floor(code / 8) - 2 * bit4
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alter vc4 dc = $&bit4
  alter vc3 dc = $&bit3
  alter vc2 dc = $&bit2
  alter vc1 dc = $&bit1
  alter vc0 dc = $&bit0
  op
  let offset[code] = 1000 * (v(inm) - v(inp))
  let fold[code] = 500 * (v(fold_p) + v(fold_n))
  let code = code + 1
end

* correction, range and steps
let correction = offset[0] - offset
let range_mv = correction[31]
let lsb_mv = range_mv / 31
print range_mv lsb_mv
let step = vector(31)
let worst = 0
let index = 0
while index < 31
  let step[index] = correction[index + 1] - correction[index]
  let error = abs(step[index] / lsb_mv - 1)
  if error > worst
    let worst = error
  end
  let index = index + 1
end
let dnl_lsb = worst
let dnl_mid_lsb = step[15] / lsb_mv - 1
print dnl_lsb dnl_mid_lsb

* folding nodes must not move with the code
let fold_shift_uv = 1000 * (maximum(fold) - minimum(fold))
print fold_shift_uv

* half cell at code 16
alter vc4 dc = 1
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let half_off[0] = 1000 * (v(inm) - v(inp))
alter vch dc = 1
op
let half_on = 1000 * (v(inm) - v(inp))
let half_mv = half_on - half_off
print half_mv
alter vch dc = 0

* step at both ends of the temperature range
option temp = -40
alter vc4 dc = 0
op
let cold_zero[0] = 1000 * (v(inm) - v(inp))
alter vc4 dc = 1
alter vc3 dc = 1
alter vc2 dc = 1
alter vc1 dc = 1
alter vc0 dc = 1
op
let cold_full[0] = 1000 * (v(inm) - v(inp))
option temp = 85
op
let hot_full[0] = 1000 * (v(inm) - v(inp))
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let hot_zero[0] = 1000 * (v(inm) - v(inp))
let lsb_cold_mv = (cold_zero - cold_full) / 31
let lsb_hot_mv = (hot_zero - hot_full) / 31
let tracking_pct = 100 * (lsb_hot_mv / lsb_cold_mv - 1)
print lsb_cold_mv lsb_hot_mv tracking_pct
.endc
.end
