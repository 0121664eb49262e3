# kontra-rail
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
KLAYOUT ?= klayout
CONFIG := signoff/kontra_rail.toml
CORNER ?= tt
BENCH ?= function
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT := $(PDK_ROOT)/sky130A

GDS := build/gds/error_amp.gds
EXTRACTED := build/extracted/error_amp.spice
PEX := build/pex/error_amp.spice
PASS_GDS := build/gds/pass_stage.gds
PASS_EXTRACTED := build/extracted/pass_stage.spice
PASS_FOLDED := build/folded/pass_stage.spice
PASS_PEX := build/pex/pass_stage.spice
DIVIDER_GDS := build/gds/divider.gds
DIVIDER_EXTRACTED := build/extracted/divider.spice
DIVIDER_PEX := build/pex/divider.spice

.PHONY: all regulator sim check model signoff gds layout layout-png datasheet clean kit
.DELETE_ON_ERROR:

MAIN_BENCHES := function dropout load_step psrr iq startup

# Run the regulator at the typical corner
all: regulator

regulator: layout
	for bench in $(MAIN_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# Run any bench at any corner, for example make sim BENCH=loop CORNER=slow
sim: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the project's own tests
check:
	python3 tests/run_measures.py
	python3 tests/run_edge_caps.py
	python3 tests/run_extraction_scripts.py
	python3 tests/run_datasheet.py
	python3 tests/run_model.py
	python3 tests/run_paths.py

# Characterise the model at one corner and hold it to the transistors
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# Run the whole sign-off
signoff: layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/error_amp.toml
	$(SIGNOFF) run signoff/pass_stage.toml
	$(SIGNOFF) run signoff/divider.toml

# Check for the process kit
kit:
	@test -d "$(KIT)" || { echo "missing process kit at $(KIT), set PDK_ROOT to the folder that holds sky130A"; exit 1; }

# Draw the error amplifier, the pass stage and the divider
gds: $(GDS) $(PASS_GDS) $(DIVIDER_GDS)

$(GDS): layout/error_amp.py layout/canvas.py | kit
	$(PYTHON_EXE) layout/error_amp.py $@

$(PASS_GDS): layout/pass_stage.py layout/canvas.py | kit
	$(PYTHON_EXE) layout/pass_stage.py $@

$(DIVIDER_GDS): layout/divider.py layout/canvas.py | kit
	$(PYTHON_EXE) layout/divider.py $@

# Extract them into the netlists that every bench simulates
layout: $(PEX) $(PASS_PEX) $(DIVIDER_PEX)

$(EXTRACTED): $(GDS) signoff/error_amp.toml | kit
	$(SIGNOFF) extract signoff/error_amp.toml

# Add RL's edge capacitance
$(PEX): $(EXTRACTED) layout/edge_caps.py
	python3 layout/edge_caps.py $(EXTRACTED) $@

$(PASS_EXTRACTED): $(PASS_GDS) signoff/pass_stage.toml | kit
	$(SIGNOFF) extract signoff/pass_stage.toml

# Fold MP's 300 fingers into one line, which runs the benches about twice as fast
$(PASS_FOLDED): $(PASS_EXTRACTED) layout/fold_fingers.py
	python3 layout/fold_fingers.py $(PASS_EXTRACTED) $@

# Add the well's junction to the substrate, which Magic does not extract
$(PASS_PEX): $(PASS_FOLDED) $(PASS_GDS) layout/well_junction.py
	$(PYTHON_EXE) layout/well_junction.py $(PASS_GDS) pass_stage vw $(PASS_FOLDED) $@

$(DIVIDER_EXTRACTED): $(DIVIDER_GDS) signoff/divider.toml | kit
	$(SIGNOFF) extract signoff/divider.toml

# Add the stripes' edge capacitance
$(DIVIDER_PEX): $(DIVIDER_EXTRACTED) layout/edge_caps.py
	python3 layout/edge_caps.py $(DIVIDER_EXTRACTED) $@

# Render the drawn blocks for the documentation
layout-png: $(GDS) $(PASS_GDS) $(DIVIDER_GDS)
	$(KLAYOUT) -zz -r doc/render_layout.py -rd gds=$(GDS) -rd png=doc/error_amp_layout.png
	$(KLAYOUT) -zz -r doc/render_layout.py -rd gds=$(PASS_GDS) -rd png=doc/pass_stage_layout.png
	$(KLAYOUT) -zz -r doc/render_layout.py -rd gds=$(DIVIDER_GDS) -rd png=doc/divider_layout.png

# Run the datasheet's benches and draw its curves into doc/
datasheet: layout
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install matplotlib
	SIGNOFF=$(SIGNOFF) python3 doc/datasheet_plots.py

clean:
	rm -rf build
