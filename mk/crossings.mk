# Corner crossings on the drawn bank

CROSSINGS_CONFIG := crossings/crossings.toml
CROSSING_CORNERS := sf_cold fs_hot ff_hot_low ss_cold_high ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := ota trim latch level calsw por loop comp dropout
SPREAD_CORNERS := tt tt_rc_low tt_rc_high
CROSSINGS_DIR := build/crossings
PIN_CROSSINGS := $(CROSSINGS_DIR)/pin/ss_hot/sim.log
CASC_CROSSINGS := $(foreach corner,$(CROSSING_CORNERS) ss_hot,$(CROSSINGS_DIR)/casc_loop/$(corner)/sim.log)

# The whole-circuit runs come first, so the long ones share the two slots
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS) $(SPREAD_CORNERS),$(CROSSINGS_DIR)/top/$(corner)/sim.log) \
	$(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSINGS_DIR)/$(bench)/$(corner)/sim.log)) \
	$(PIN_CROSSINGS) $(CASC_CROSSINGS)

.PHONY: crossings crossing-runs crossings-pin crossings-casc

# Run every crossing, at most two simulations at a time, then print the table
crossings: setup rtl pex
	$(MAKE) --no-print-directory -j2 crossing-runs
	python3 -m aubris.crossings $(CROSSINGS_DIR)

crossing-runs: $(CROSSING_RUNS)

# Run the pin bench at slow and hot alone, then print the table
crossings-pin: setup rtl pex $(PIN_CROSSINGS)
	python3 -m aubris.crossings $(CROSSINGS_DIR)

# Run the cascode loop alone at every crossing, then print the table
crossings-casc: setup rtl pex
	$(MAKE) --no-print-directory -j2 $(CASC_CROSSINGS)
	python3 -m aubris.crossings $(CROSSINGS_DIR)

# The pin bench at both codes of its rows, the cascode loop at both pin voltages
$(PIN_CROSSINGS): CROSSING_AT := --at code=128,255
$(CASC_CROSSINGS): CROSSING_AT := --at pin=0.7,5.0

# A run that fails still leaves its log and exit status, so the table shows it.
$(CROSSINGS_DIR)/%/sim.log: $(CROSSINGS_CONFIG) build/pex/sense_bank.spice
	@mkdir -p $(@D)
	@echo "crossing $(word 1,$(subst /, ,$*)) at $(word 2,$(subst /, ,$*))"
	@/usr/bin/time -f "cpu_s = %U %S" -o $(@D)/time.txt \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) $(CROSSING_AT) -j 1 --out $(@D)/run \
		> $(@D)/sim.part 2>&1; echo "exit = $$?" >> $(@D)/sim.part
	@mv $(@D)/sim.part $@
