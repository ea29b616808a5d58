* Output cascode gate amplifier

.subckt cascode_amp avdd vss pbias vref_por run power_good drain vcasc

* Drain reference, 2/5 of vref_por
* Equal units of one resistor type, so the ratio holds at every corner.
XRA1 vref_por ra1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRA3 ra2 reference vss sky130_fd_pr__res_high_po w=0.35 l=100
XRB1 reference rb1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRB2 rb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XCR reference vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Idle while the bank carries no current
* idle = not (run and power_good): calibration, code 0, disable, a low pin
* and every moment before power_good.
XNA1 idle run na vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 na power_good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 idle run avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 idle power_good avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail, a copy of the pbias reference (10 uA)
XMT tail pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS pair on the drains
* The drains sit near 0.48 V, where only a PMOS pair has headroom. gm/ID 16
* at 5 uA for 80 uS, which with Cc sets the crossing near 15 MHz.
XM1 mirror drain tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 first reference tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Mirror load, at the output stage's density
XM3 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 first mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output stage onto the cascode's gate, 60 uA
* A common source reaches from 0.2 V to AVDD less 0.3 V, which covers the
* gate from code 1 at ff_hot to code 255 at ss_cold with the pin at 0.7 V.
XM6 vcasc first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XML1 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML3 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML4 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML5 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML6 vcasc pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation with a nulling resistor
XRZ vcasc zero vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 2 kOhm
XCC zero first sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* Idle state
* The cascode is off and the drains sit at the reference, so no current
* reaches the pin and the next start begins where the loop will settle.
XS1 drain idle reference vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 vcasc idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 first idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
CWV vcasc vss 100f
CWD drain vss 50f

.ends cascode_amp
