# Sugarloop modulator make targets

CONFIG ?= signoff/dsm.toml
CORNER ?= tt
VIN ?= 0.5
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

.PHONY: all main test coefficients trim signoff bench crossings record spectrum chop-states model datasheet tables layout extracted layout-picture clean

# The configuration takes the first integrator from its merged extraction, so every target that
# simulates the modulator depends on the drawn and extracted block.
LAYOUT_GDS = build/layout/dsm_int1.gds
EXTRACTED = build/extracted/dsm_int1.spice build/extracted/dsm_int1_merged.spice

all: test main

# Run the whole modulator at typical and print its bitstream mean
main: $(EXTRACTED)
	signoff sim $(CONFIG) dc --corner $(CORNER) --at vin=$(VIN)

# Run the project's own tests
test:
	$(PYTHON) -m pytest -v tests
	$(PYTHON) loop/coefficients.py

# Print the loop coefficients and swings
coefficients:
	$(PYTHON) loop/coefficients.py

# Search the trim code at each process corner and rewrite trim/codes.spice
trim: $(EXTRACTED)
	$(PYTHON) trim/pick.py corners --config $(CONFIG)

# Run one bench at one corner, e.g. make bench BENCH=settle CORNER=ss
bench: $(EXTRACTED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run each block's shortest bench at the crossing corners, outside CI
crossings: $(EXTRACTED)
	$(PYTHON) crossings/run.py

# Record the whole modulator at tt with a -6 dBFS, 3750 Hz tone and print its spectrum figures
# It runs at reltol 1e-4 for 300 plus 4096 cycles, about two hours of one core on the drawn first
# integrator; RECORD_CYCLES=256 runs a short check of the bench.
record: $(EXTRACTED)
	signoff sim $(CONFIG) record --corner tt --samples 0 $(if $(RECORD_CYCLES),--at record_cycles=$(RECORD_CYCLES))

# Run the fitted model without noise on the record's tone at tt and print it beside the transistor record
# It fits the model at tt (about 2 minutes) and reads the record that make record leaves, if there is one.
spectrum: $(EXTRACTED)
	$(if $(RECORD),RECORD=$(RECORD)) signoff sim $(CONFIG) spectrum --corner tt --samples 0

# Fit the first integrator's gain and leak in each chop state in the whole macro, outside CI
# It forces 150 seeded decisions after the wake-up and runs at reltol 1e-4, e.g. make chop-states CORNER=ss.
chop-states: $(EXTRACTED) benches/chop_states_decisions.spice
	signoff sim $(CONFIG) chop_states --corner $(CORNER) --samples 0

# Write the chop-states bench's forced decisions from its seed
benches/chop_states_decisions.spice: benches/chop_states.py model/fit.py
	$(PYTHON) benches/chop_states.py decisions

# Fit the model at one corner and print its dynamic range and peak SNDR
model: $(EXTRACTED)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# Draw the datasheet's curves into doc/ from fresh model, iq and settling runs
# The marked sign-off figures come from the sign-off run's values.csv (VALUES=path names another one, or
# several with commas); TRIM_CODES=0,1,...,15 reads every code. It takes about 15 CPU-minutes on 2 cores.
datasheet: $(EXTRACTED)
	$(PYTHON) doc/plots.py $(if $(VALUES),--values $(VALUES)) $(if $(TRIM_CODES),--codes $(TRIM_CODES))

# Write the README's and the datasheet's tables of rows from the sign-off runs in build/signoff
# LABEL names the run in the tables, e.g. LABEL="the clean-clone .ci/run of commit abc1234", and
# SIGNOFF_RUNS=path reads the runs of another checkout.
SIGNOFF_RUNS ?= build/signoff
tables:
	$(PYTHON) doc/electrical.py --run $(SIGNOFF_RUNS)/dsm --config signoff/dsm.toml --label "$(LABEL)" --out doc/electrical_dsm.rst --markdown-into README.md
	$(PYTHON) doc/electrical.py --run $(SIGNOFF_RUNS)/dsm_int1 --config signoff/dsm_int1.toml --label "$(LABEL)" --drawn extracted --out doc/electrical_dsm_int1.rst --markdown-into README.md --key results_int1

# Run the whole sign-off
signoff: $(EXTRACTED)
	signoff run $(CONFIG)

clean:
	rm -rf build

# Draw the first integrator in Magic and write build/layout/dsm_int1.gds
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/dsm_int1.tcl cells/dsm_int1.spice
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dsm_int1.tcl </dev/null

# Extract the drawn first integrator and merge its fingers for the whole-modulator runs
extracted: $(EXTRACTED)

$(EXTRACTED) &: $(LAYOUT_GDS) layout/merge_fingers.py
	signoff extract signoff/dsm_int1.toml dsm_int1
	$(PYTHON) layout/merge_fingers.py build/extracted/dsm_int1.spice build/extracted/dsm_int1_merged.spice

# Write the committed picture of the first integrator's layout
layout-picture: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/picture.py build/layout/dsm_int1.gds doc/dsm_int1_layout.png
