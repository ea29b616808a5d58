* Calibration switches

.subckt cal_switch avdd vss cal cal_b zero disable low vref vref_por vsense vgate vcompare run

* Merge the requests to turn the output off
* off = zero or disable or low. disable and a low pin act on clamp and run
* alone, never on hold, so a laser that is off or disabled during calibration
* leaves the trial phases as they are.
XON1 off_b zero vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON2 off_b disable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON3 off_b low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP1 op1 zero avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOP2 op2 disable op1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOP3 off_b low op2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOIN off off_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOIP off off_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decode the switch phases
* hold = cal and zero, clamp = not cal and off, run = not cal and not off.
* Minimum devices throughout, the loads are a few switch gates.
XHN1 hold_b cal hn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN2 hn zero vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHP1 hold_b cal avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHP2 hold_b zero avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIN hold hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIP hold hold_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XKN1 clamp cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2 clamp off_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1 kp cal avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKP2 clamp off_b kp avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XRN1 run cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2 run off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 rp cal avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2 run off rp avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIN run_b run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRIP run_b run avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input short, NMOS only at 150 mV, overdrive 2.3 V, width for about 200 Ohm
XSS vsense cal vref vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Zero switches at vref_por
* The two sides are identical and share their gate signals, so the charge
* that each injects at release is the same and cancels in the latch.
* NMOS only, because vref_por can be present while AVDD is low. A PMOS there
* drove vgate to vref_por through its channel and fed AVDD through its n-well,
* and the gate switches then passed vgate to every branch.
* Overdrive at 1.2 V about 1 V at tt and 0.6 V at ss_cold, about 15 kOhm on
* the 0.5 pF of either side, well inside the 500 ns zero phase, so the device
* stays small for low injection.
XZGN vgate hold vref_por vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZCN vcompare hold vref_por vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Run-mode clamp of vgate, overdrive 2.5 V, sinks the full OTA output current
XCL vgate clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compensation capacitor and its switch
* The NMOS has only 0.6 V of overdrive at 1.2 V on ss_cold, so both halves are
* wide to keep R_on below 500 Ohm (pole with 6 pF above 50 MHz).
XCN vgate run cc vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCP vgate run_b cc avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCC cc vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* Cc discharge while out of the loop, overdrive 2.5 V
XCD cc run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reference capacitor on vcompare
* Matches what vgate carries in calibration beyond the parts both inputs share
* (zero switch, latch input), about 390 fF: the transconductor output (110 fF),
* the junctions of the Cc switch, the clamp and the eight gate switches of the
* sense bank (150 fF), and the vgate wire less the vcompare wire (150 fF less
* 20 fF, the core's estimates).
XCM vcompare vss sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8

.ends cal_switch
