* Output pin monitor

* low rises while iout is below half of vref_por (0.6 V), where the branches
* leave saturation and the loop would wind vgate up towards AVDD. The
* calibration switches then clamp vgate and discharge Cc as at code 0.
* While arm_b is low the first trip is latched, so low stays high after the
* pin recovers, until the logic clears it with arm_b. The laser's own drop
* would otherwise pull the pin out again as soon as the current returned.
.subckt pin_monitor avdd vss iout vref_por pbias arm_b low trip

* Threshold divider on vref_por, 2 uA
* Equal-width arms of one resistor type, so the ratio holds at every corner.
XRA vref_por threshold vss sky130_fd_pr__res_high_po w=0.35 l=292
XRB threshold vss vss sky130_fd_pr__res_high_po w=0.35 l=292

* Tail, a quarter of the pbias reference (2.5 uA)
XMT tail pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS pair, since its inputs sit near 0.6 V
* The iout gate sees up to 5.0 V, inside the 5 V oxide's rating. Each well is
* on the tail, so the pair has no body effect.
XP1 d1 iout tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 d2 threshold tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror load, long for matching
XN1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 d2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gain stage against a 1.25 uA pull-up
* d2 is pulled low while the pin is low, so this stage rises then.
XN3 pin_low d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 pin_low pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Square up, minimum inverters
XIN1 low_b pin_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 low_b pin_low avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 out_low low_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 out_low low_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Trip latch, two NOR gates, cleared while arm_b is high
* trip_b = not (out_low or trip), trip = not (trip_b or arm_b)
XSN1 trip_b out_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 trip_b trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1 sp out_low avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 trip_b trip sp avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN1 trip trip_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2 trip arm_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 rp arm_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2 trip trip_b rp avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output, the pin low or the trip held
XLN low trip_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP low trip_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pin_monitor
