# kontra-rail
SIGNOFF ?= signoff
CONFIG := signoff/kontra_rail.toml
CORNER ?= tt
BENCH ?= function

.PHONY: all regulator sim check signoff clean

# Run the regulator at the typical corner
all: regulator

regulator:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# Run any bench at any corner, for example make sim BENCH=loop CORNER=slow
sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the project's own tests
check:
	python3 tests/run_measures.py

# Run the whole sign-off
signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
