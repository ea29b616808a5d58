Calibration logic alone in d_cosim

* Include
.include $ROOT/spice/sar_logic.spice

* Options
.param offset_lsb = 3.3
.param release = 3u

* DVDD
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source dvdd 1
Cdvdd dvdd 0 100p

* Clock, 2 MHz with 5 ns edges
* The first edge is at 137 ns, off the 2 ns step grid, because an edge landing exactly on that grid
* stopped the transient with "timestep too small" at a d_cosim output
Vclk clk_source 0 PULSE(0 {dvdd} 137n 5n 5n 245n 500n)
Rclk clk_source clk 50

* Reset from power_good
Vreset reset_source 0 PWL(0 0 {release} 0 {release + 10n} {dvdd})
Rreset reset_source rst_n 1k

* Code bus at 128
Vcode code_source 0 {dvdd}
Rcode7 code_source code7 1k
Rcode6 code6 0 1k
Rcode5 code5 0 1k
Rcode4 code4 0 1k
Rcode3 code3 0 1k
Rcode2 code2 0 1k
Rcode1 code1 0 1k
Rcode0 code0 0 1k

* Bench stand-in for the transconductor and latch, not part of the IP. compare is 1 while the trial
* code, half a step lower when half is set, is below offset_lsb + 15.5, so the search must end on 19
.func level(x) {0.5 * (1 + tanh(40 * (x - dvdd / 2)))}
Bcompare compare_source 0 V = {dvdd} * 0.5 * (1 + tanh(20 * (offset_lsb + 15.5
+ - 16 * level(v(trim4)) - 8 * level(v(trim3)) - 4 * level(v(trim2))
+ - 2 * level(v(trim1)) - level(v(trim0)) + 0.5 * level(v(half)))))
Rcompare compare_source compare 1k

* No calibration request, trip or disable
Rrecal recal 0 1k
Rtrip trip 0 1k
Rdisable disable 0 1k

* Device under test
Xdut dvdd 0 clk rst_n compare code7 code6 code5 code4 code3 code2 code1 code0 recal trip disable
+ trim4 trim3 trim2 trim1 trim0 half cal zero strobe
+ enable7 enable6 enable5 enable4 enable3 enable2 enable1 enable0 ready arm fault sar_logic

* Level shifter input loads
Ctrim4 trim4 0 20f
Ctrim3 trim3 0 20f
Ctrim2 trim2 0 20f
Ctrim1 trim1 0 20f
Ctrim0 trim0 0 20f
Chalf half 0 20f
Ccal cal 0 20f
Czero zero 0 20f
Cstrobe strobe 0 20f
Cenable7 enable7 0 20f
Cenable6 enable6 0 20f
Cenable5 enable5 0 20f
Cenable4 enable4 0 20f
Cenable3 enable3 0 20f
Cenable2 enable2 0 20f
Cenable1 enable1 0 20f
Cenable0 enable0 0 20f
Cready ready 0 20f
Carm arm 0 20f
Cfault fault 0 20f

.control
set num_threads=1
save dvdd ready trim4 trim3 trim2 trim1 trim0
+ enable7 enable6 enable5 enable4 enable3 enable2 enable1 enable0
tran 2n 25u

* Sample the outputs in run
meas tran supply find v(dvdd) at=24.5u
meas tran ready_at when v(ready)=0.9 rise=1
meas tran trim4_v find v(trim4) at=24.5u
meas tran trim3_v find v(trim3) at=24.5u
meas tran trim2_v find v(trim2) at=24.5u
meas tran trim1_v find v(trim1) at=24.5u
meas tran trim0_v find v(trim0) at=24.5u
meas tran enable7_v find v(enable7) at=24.5u
meas tran enable6_v find v(enable6) at=24.5u
meas tran enable5_v find v(enable5) at=24.5u
meas tran enable4_v find v(enable4) at=24.5u
meas tran enable3_v find v(enable3) at=24.5u
meas tran enable2_v find v(enable2) at=24.5u
meas tran enable1_v find v(enable1) at=24.5u
meas tran enable0_v find v(enable0) at=24.5u

* Decode the buses and time ready from the rst_n release at 3 us
let high = supply / 2
let trim_code = 16 * (trim4_v gt high) + 8 * (trim3_v gt high) + 4 * (trim2_v gt high)
+ + 2 * (trim1_v gt high) + (trim0_v gt high)
let enable_code = 128 * (enable7_v gt high) + 64 * (enable6_v gt high) + 32 * (enable5_v gt high)
+ + 16 * (enable4_v gt high) + 8 * (enable3_v gt high) + 4 * (enable2_v gt high)
+ + 2 * (enable1_v gt high) + (enable0_v gt high)
let ready_us = (ready_at - 3u) * 1e6
let trim_ok = trim_code eq 19
echo "trim_code = $&trim_code"
echo "enable_code = $&enable_code"
echo "ready_us = $&ready_us"
echo "trim_ok = $&trim_ok"
.endc
.end
