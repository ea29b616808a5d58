# Aubris

SIGNOFF ?= signoff
CONFIG := signoff/aubris.toml
BENCH ?= top
CORNER ?= tt

.PHONY: all setup gmid test bench run signoff pending convergence clean

all: rtl gmid layout pex

# Install the Python packages that the measurements and tests import
setup:
	python3 -m pip install -q --disable-pip-version-check numpy pytest gdstk matplotlib

include mk/logic.mk
include mk/layout.mk
include mk/pex.mk
include mk/crossings.mk
include mk/plots.mk

# Build the gm/ID tables from ngspice sweeps
gmid: setup build/gmid/nfet_g5v0d10v5_tt.csv

build/gmid/nfet_g5v0d10v5_tt.csv: aubris/gmid.py
	python3 -m aubris.gmid --out build/gmid

# Run the project's own tests
test: setup rtl
	python3 -m pytest -q tests

# Run one bench at one corner while designing
bench: setup rtl pex
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole circuit at typical
run: setup rtl pex
	$(SIGNOFF) sim $(CONFIG) top --corner tt

# Run every sign-off check
signoff: setup rtl pex
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/aubris_crossings.toml
	$(SIGNOFF) run signoff/sense_bank.toml

pending:
	@cat signoff/pending

# Count the gmin and source stepping notes in a run folder's logs, bench by bench
convergence:
	@test -n "$(DIR)" || { echo "usage: make convergence DIR=FOLDER"; exit 2; }
	python3 -m aubris.convergence $(DIR)

clean:
	rm -rf build
