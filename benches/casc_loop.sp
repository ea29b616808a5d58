Aubris output cascode loop gain at codes 1, 128 and 255

* Include
.include ../spice/aubris_core.spice

* Options
* 101 iterations were needed at code 128 and 5.0 V, where ngspice's default
* limit of 100 fell back to a transient operating point that had not settled.
.option itl1=500

* Parameters
* pin is the voltage on the pin itself. The drive adds back the stand-in's
* 1 Ohm drop at 50 uA a code.
.param code=1 trim_code=16 vout=0.7 ac_ref=0 pin=0.7
.csparam pin = {pin}

* Bench and device under test
.include core_bench.inc

* Starting point of the amplifier
* The amplifier's output starts at vss, which turns the follower fully on at
* every corner; across codes and corners it settles anywhere from 0.01 to
* 0.6 V. The tail starts a PMOS's Vgs above the drains, the mirror an NMOS's
* Vgs above vss and the reference where it settles. From the core bench's
* 0.2 V every operating point at sf and -40 C fell to a transient one, and
* from 0.1 V code 128 at fs and 85 C did.
.nodeset v(xcore.xcascode.error)=0
.nodeset v(xcore.xcascode.tail)=1.6 v(xcore.xcascode.mirror)=1.0 v(xcore.xcascode.reference)=0.5

* Current probe into the drain reference
* A second excitation with vref_por quiet separates the drains' response to
* the reference from every other path that vref_por takes to the drains.
Iprobe 0 xcore.xcascode.reference dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 1 128 255
  * Set the code and the pin
  alter vcode dc = $code
  let drive = pin + $code * 50e-6
  alter viout dc = $&drive

  * Closed loop from the reference, driven through vref_por
  alter @iprobe[acmag] = 0
  alter @vref_por[acmag] = 1
  ac dec 20 1k 1g
  let closed = v(xcore.drain) / v(xcore.xcascode.reference)
  let source = v(vref_por) / v(xcore.xcascode.reference)
  wrdata casc_loop{$code}.txt closed source

  * The same, driven by the probe into the reference
  alter @vref_por[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1k 1g
  let closed = v(xcore.drain) / v(xcore.xcascode.reference)
  let source = v(vref_por) / v(xcore.xcascode.reference)
  wrdata casc_probe{$code}.txt closed source
end
.endc
.end
