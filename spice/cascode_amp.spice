* Output cascode gate amplifier

.subckt cascode_amp avdd vss pbias vref_por run power_good drain vcasc

* Drain reference, 5/12 of vref_por (0.50 V)
* Equal units of one resistor type, so the ratio holds at every corner. At
* 0.50 V the bank keeps 0.35 V over its 0.15 V taps and the cascode 0.2 V
* with the pin at 0.7 V.
XRA1 vref_por ra1 vss sky130_fd_pr__res_high_po w=0.35 l=60
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l=60
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.35 l=60
XRA4 ra3 ra4 vss sky130_fd_pr__res_high_po w=0.35 l=60
XRA5 ra4 ra5 vss sky130_fd_pr__res_high_po w=0.35 l=60
XRA6 ra5 ra6 vss sky130_fd_pr__res_high_po w=0.35 l=60
XRA7 ra6 reference vss sky130_fd_pr__res_high_po w=0.35 l=60
XRB1 reference rb1 vss sky130_fd_pr__res_high_po w=0.35 l=60
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=60
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=60
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=60
XRB5 rb4 vss vss sky130_fd_pr__res_high_po w=0.35 l=60
XCR reference vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, a 0.3 MHz corner on the divider's noise

* Delay power_good's rise, about 0.6 us at tt
* run is high before power_good, because the level shifters hold zero low,
* and it falls only once they pass the logic's zero. Without this delay idle
* dropped for a few nanoseconds at power_good's edge. The fall is not delayed.
XDN1 good_b power_good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1 good_b power_good avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 good_late good_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP2 good_late good_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, the calibration's first microsecond covers it
XDC good_late vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Delay run's fall by a few hundred nanoseconds
* The gate clamps then stop the bank before the cascode turns off. Turned off
* first, the cascode let the bank pull the drains to its taps, and the idle
* switch dumped their charge into the reference, which took microseconds to
* recover. The rise is not delayed.
XEN1 run_b run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEP1 run_b run avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2 run_late run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-down
XEP2 run_late run_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEC run_late vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Idle while the bank carries no current
* idle = not (run and power_good), so calibration, code 0, disable, a low pin
* and every moment before power_good turn the cascode off.
XNA1 idle run_late na vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 na good_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 idle run_late avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 idle good_late avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail, a copy of the pbias reference (10 uA)
XMT tail pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS pair on the drains
* Only a PMOS pair has headroom at 0.5 V. gm/ID 20 at 5 uA gives 100 uS.
XM1 error drain tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 mirror reference tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Mirror load
* gm/ID 9, half the pair's gm, so it adds little to the amplifier's noise,
* which reaches the pin above the main loop's bandwidth. Small, so the mirror
* pole stays above 150 MHz. At code 1 error sits at 0.01 to 0.3 V, where this
* load may leave saturation, so the loop gain there runs from below 1 to 20.
XM3 error mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Dominant pole and zero
* 0.59 pF sets the crossing, 15 to 55 MHz at codes 128 and 255 at tt,
* ss_cold and ff_hot. 11.8 kOhm in series adds a zero at 23 MHz. It gives
* back the phase that the drains lose at code 1, where 50 uA leaves them slow
* (25 deg near 20 MHz at fs and 85 C), and that the follower loses into the
* cascode's gate, so code 1 keeps over 70 deg with the amplifier's full gain.
XRZ error zero vss sky130_fd_pr__res_high_po w=0.69 l=24
XCX zero vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* PMOS follower onto vcasc, 70 uA
* The pin's edges reach vcasc through the cascode's 1.4 pF of gate-drain
* capacitance, and vcasc moves the drains with it. The follower's 1/gm holds
* vcasc above the loop's crossing, so it takes most of the current. Narrow,
* because a wide follower's gate capacitance drags error along with vcasc.
XMF vss error vcasc vcasc sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XML1 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML3 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML4 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML5 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML6 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML7 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Idle state
* The cascode is off and the drains sit at the reference, so no current
* reaches the pin. error starts low, and on release vcasc rises to a
* follower's drop above it, just short of the cascode's threshold.
XS1 drain idle reference vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 vcasc idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 error idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
CWV vcasc vss 100f
CWD drain vss 50f

.ends cascode_amp
