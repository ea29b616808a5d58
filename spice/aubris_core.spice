* Aubris analog core

.subckt aubris_core avdd dvdd vss iout vref vref_por ibias vss_sense
+ trim4 trim3 trim2 trim1 trim0 half cal zero strobe
+ enable7 enable6 enable5 enable4 enable3 enable2 enable1 enable0
+ compare rst_n vgate vsense disable arm trip

* Bias and transconductor
Xbias avdd vss ibias pbias pcasc nbias ncasc bias
Xota avdd vss vref vsense vgate fold_p fold_n pbias pcasc nbias ncasc gm_ota
Xtrim avdd vss trim4_a trim3_a trim2_a trim1_a trim0_a trim4_b trim3_b trim2_b trim1_b trim0_b
+ half_a half_b fold_p fold_n pbias vref_por trim_dac

* Output cascode gate amplifier
* It holds the bank's drains at a reference whatever the pin does.
Xcascode avdd vss pbias vref_por run power_good drain vcasc cascode_amp

* Calibration switches and latch
Xcal avdd vss cal_a cal_b zero_a disable_a low vref vref_por vsense vgate vcompare run cal_switch

* Output pin monitor
Xmonitor avdd vss iout vref_por pbias arm_b low trip_a pin_monitor
Xlatch avdd vss vgate vcompare strobe_a latch latch_b strongarm

* Power-on reset
Xpor avdd dvdd vss vref_por nbias power_good por

* Level shifters into the AVDD domain
* Every one is held low by power_good, so no gate can be enabled while either supply is short.
Xup_trim4 dvdd avdd vss trim4 power_good trim4_a trim4_b level_up
Xup_trim3 dvdd avdd vss trim3 power_good trim3_a trim3_b level_up
Xup_trim2 dvdd avdd vss trim2 power_good trim2_a trim2_b level_up
Xup_trim1 dvdd avdd vss trim1 power_good trim1_a trim1_b level_up
Xup_trim0 dvdd avdd vss trim0 power_good trim0_a trim0_b level_up
Xup_half dvdd avdd vss half power_good half_a half_b level_up
Xup_cal dvdd avdd vss cal power_good cal_a cal_b level_up
Xup_zero dvdd avdd vss zero power_good zero_a zero_b level_up
Xup_strobe dvdd avdd vss strobe power_good strobe_a strobe_b level_up
* disable reaches the clamp through its shifter alone, never through the logic
Xup_disable dvdd avdd vss disable power_good disable_a disable_b level_up
Xup_arm dvdd avdd vss arm power_good arm_a arm_b level_up
Xup_enable7 dvdd avdd vss enable7 power_good enable7_a enable7_b level_up
Xup_enable6 dvdd avdd vss enable6 power_good enable6_a enable6_b level_up
Xup_enable5 dvdd avdd vss enable5 power_good enable5_a enable5_b level_up
Xup_enable4 dvdd avdd vss enable4 power_good enable4_a enable4_b level_up
Xup_enable3 dvdd avdd vss enable3 power_good enable3_a enable3_b level_up
Xup_enable2 dvdd avdd vss enable2 power_good enable2_a enable2_b level_up
Xup_enable1 dvdd avdd vss enable1 power_good enable1_a enable1_b level_up
Xup_enable0 dvdd avdd vss enable0 power_good enable0_a enable0_b level_up

* Level shifters into the DVDD domain
Xdown_compare avdd dvdd vss latch compare level_down
Xdown_reset avdd dvdd vss power_good rst_n level_down
Xdown_trip avdd dvdd vss trip_a trip level_down

* Branch switches, weighted like the branches
Xswitch7 avdd vss enable7_a enable7_b vgate gate7 tap7 vsense branch_switch weight=128
Xswitch6 avdd vss enable6_a enable6_b vgate gate6 tap6 vsense branch_switch weight=64
Xswitch5 avdd vss enable5_a enable5_b vgate gate5 tap5 vsense branch_switch weight=32
Xswitch4 avdd vss enable4_a enable4_b vgate gate4 tap4 vsense branch_switch weight=16
Xswitch3 avdd vss enable3_a enable3_b vgate gate3 tap3 vsense branch_switch weight=8
Xswitch2 avdd vss enable2_a enable2_b vgate gate2 tap2 vsense branch_switch weight=4
Xswitch1 avdd vss enable1_a enable1_b vgate gate1 tap1 vsense branch_switch weight=2
Xswitch0 avdd vss enable0_a enable0_b vgate gate0 tap0 vsense branch_switch weight=1

* Sense bank
Xbank iout vss avdd vcasc drain vss_sense gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 sense_bank

* Branch p-well junctions
* Each branch's isolated p-well sits on its source and the deep n-well on
* avdd. Magic gives no device for this junction, so it stands here on the tap
* port, which is the drawn bank's collector net. Area and perimeter in um are
* those of each drawn pocket (deep n-well less n-well).
D7 tap7 avdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=3665.5 pj=257.7
D6 tap6 avdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1850.0 pj=215.7
D5 tap5 avdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=966.6 pj=133.1
D4 tap4 avdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=524.9 pj=91.9
D3 tap3 avdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=304.1 pj=71.2
D2 tap2 avdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=193.7 pj=60.9
D1 tap1 avdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=138.5 pj=55.7
D0 tap0 avdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=110.9 pj=53.2

* Cascode p-well junction
* The output cascode's isolated p-well is the drain net, over a deep n-well
* of its own on avdd. Area and perimeter in um are those of its drawn pocket
* (deep n-well less n-well), three stacks of 64 fingers at l 0.5: 3452.1 um2
* and 235.7 um. The perimeter's 88 fF are given as 226.5 um2 more area
* (the sidewall's 0.374 fF/um over the area's 0.389 fF/um2) and no
* perimeter. With AVDD ramping and the pin at 5.0 V the drains sit about
* 0.32 V above AVDD, and at -40 C ngspice's sidewall term stopped the
* transient there with a timestep too small (casc_start, ss_cold, 5.0 V);
* the area term alone ran through.
Dcascode drain avdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=3678.6

* Wire estimates
* vgate runs the length of the eight gate switches, vsense the length of the taps.
Cwire_vgate vgate vss 150f
Cwire_vsense vsense vss 150f
Cwire_vref vref vss 50f
Cwire_compare vcompare vss 20f

.ends aubris_core
