# Datasheet curves

SIM := build/sim
PLOT_RUNS := $(SIM)/top_tt/spec/values.csv $(SIM)/dnl_tt_mc/spec/values.csv $(SIM)/dnl_tt/spec/values.csv \
	$(SIM)/comp_tt/spec/values.csv $(SIM)/comp_ss_cold/spec/values.csv $(SIM)/comp_ff_hot/spec/values.csv \
	$(SIM)/noise_tt/spec/values.csv $(SIM)/zout_tt/spec/values.csv $(SIM)/headroom_tt/spec/values.csv
SIM_INPUTS := build/sar.vvp build/pex/sense_bank.spice spice/*.spice

.PHONY: plots

# Draw the curves, first running the benches whose runs are missing or older than their inputs
plots: setup $(PLOT_RUNS)
	python3 -m aubris.plots --out doc

$(SIM)/top_tt/spec/values.csv: benches/top.sp $(SIM_INPUTS)
	$(SIGNOFF) sim $(CONFIG) top --corner tt -j 1 --out $(SIM)/top_tt

# Take as many mismatch samples as the specification's DNL row
$(SIM)/dnl_tt_mc/spec/values.csv: benches/dnl.sp benches/core_bench.inc $(SIM_INPUTS)
	$(SIGNOFF) sim $(CONFIG) dnl --corner tt --samples 8 -j 1 --out $(SIM)/dnl_tt_mc

$(SIM)/dnl_tt/spec/values.csv: benches/dnl.sp benches/core_bench.inc $(SIM_INPUTS)
	$(SIGNOFF) sim $(CONFIG) dnl --corner tt --samples 0 -j 1 --out $(SIM)/dnl_tt

$(SIM)/comp_%/spec/values.csv: benches/comp.sp benches/core_bench.inc $(SIM_INPUTS)
	$(SIGNOFF) sim $(CONFIG) comp --corner $* -j 1 --out $(SIM)/comp_$*

$(SIM)/noise_tt/spec/values.csv: benches/noise.sp benches/noise_devices.txt benches/core_bench.inc $(SIM_INPUTS)
	$(SIGNOFF) sim $(CONFIG) noise --corner tt -j 1 --out $(SIM)/noise_tt

$(SIM)/zout_tt/spec/values.csv: benches/zout.sp benches/core_bench.inc $(SIM_INPUTS)
	$(SIGNOFF) sim $(CONFIG) zout --corner tt -j 1 --out $(SIM)/zout_tt

$(SIM)/headroom_tt/spec/values.csv: benches/headroom.sp benches/laser.inc benches/laser_diode.inc $(SIM_INPUTS)
	$(SIGNOFF) sim $(CONFIG) headroom --corner tt -j 1 --out $(SIM)/headroom_tt
