Aubris trim found at -40 C and kept at 85 C

* Include
.include ../spice/aubris_core.spice

* Options
.option method=gear

* Parameters
.param code=0 trim_code=16 vout=1.5 ac_ref=0

* Bench and device under test
.include core_bench.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Results, made before any analysis so that they outlive each analysis's plot
let level = 0
let bit = 16
let trial = 0
let decided = 0
let seen = 0
let residual_cold = 0
let residual_hot = 0
let pretrim_cold = 0
let pretrim_hot = 0

* Read the DVDD level
op
let level = v(dvdd_source)
set high = "$&level"

* Search, a bench stand-in for the SAR logic
* Every trial starts from an operating point with cal, half and zero high.
* zero is released at 0.2 us, vgate integrates for 1 us and the latch is
* strobed for 250 ns, as the logic does at 2 MHz. The code level 256 decodes
* to no enable and leaves zero to Vzero alone.
option temp=-40
alter vcode dc = 256
alter vcal dc = level
alter vhalf dc = level
alter @vzero[pwl] = [ 0 $high 0.2u $high 0.205u 0 ]
alter @vstrobe[pwl] = [ 0 0 1.2u 0 1.205u $high 1.455u $high 1.46u 0 ]
while bit >= 1
  let trial = decided + bit
  alter vtrim4 dc = level * (floor(trial / 16) - 2 * floor(trial / 32))
  alter vtrim3 dc = level * (floor(trial / 8) - 2 * floor(trial / 16))
  alter vtrim2 dc = level * (floor(trial / 4) - 2 * floor(trial / 8))
  alter vtrim1 dc = level * (floor(trial / 2) - 2 * floor(trial / 4))
  alter vtrim0 dc = level * (trial - 2 * floor(trial / 2))
  * Only the latch's decision at the end of a trial is read, so the step
  * may grow to 10 ns between the edges.
  tran 2n 1.45u 0 10n
  let seen = v(compare)[length(v(compare)) - 1]
  if seen > level / 2
    let decided = trial
  end
  echo "trial $&trial compare $&seen"
  destroy
  let bit = floor(bit / 2)
end

* Close the loop at code 128 with the found code
alter vtrim4 dc = level * (floor(decided / 16) - 2 * floor(decided / 32))
alter vtrim3 dc = level * (floor(decided / 8) - 2 * floor(decided / 16))
alter vtrim2 dc = level * (floor(decided / 4) - 2 * floor(decided / 8))
alter vtrim1 dc = level * (floor(decided / 2) - 2 * floor(decided / 4))
alter vtrim0 dc = level * (decided - 2 * floor(decided / 2))
alter vcal dc = 0
alter vhalf dc = 0
alter vzero dc = 0
alter vstrobe dc = 0
alter vcode dc = 128
op
let residual_cold = v(vsense) - v(vref)
destroy
option temp=85
op
let residual_hot = v(vsense) - v(vref)
destroy

* Measure the offset before trim
* Code 16 with the half cell on steers equal currents into both folding nodes.
alter vtrim4 dc = level
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vhalf dc = level
op
let pretrim_hot = v(vsense) - v(vref)
destroy
option temp=-40
op
let pretrim_cold = v(vsense) - v(vref)
destroy

setplot new
let index = vector(1)
setscale index
let trim_code = decided
let dvdd_level = level
let residual_cold = residual_cold
let residual_hot = residual_hot
let pretrim_cold = pretrim_cold
let pretrim_hot = pretrim_hot
wrdata drift.txt trim_code dvdd_level residual_cold residual_hot pretrim_cold pretrim_hot
.endc
.end
