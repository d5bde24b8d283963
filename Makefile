# Klostrip build and checks

SIGNOFF ?= signoff
CONFIG := signoff/klostrip.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 2
PARALLEL ?= 1
# Options of the trim search, such as --corners tt or --schematic
TRIM_OPTIONS ?=

# Python environment of the scripts and the sign-off's post scripts and command benches
BASE_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYENV := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes fixed file names into the temporary folder, so builds that
# run at once (the sign-off's fault copies) each get a folder of their own under build/
KLAYOUT_RUN = mkdir -p $(CURDIR)/build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r

.PHONY: test signoff pending pytest demo demo_plot probes gds extract layout-image crossings long_runs enc_sweep tail_setting pulse_shapes model_records trim_search clean

test: signoff pending pytest

# Build the Python environment from requirements.txt
$(PYENV): requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Run every check of every sign-off configuration; SIGNOFF OPEN passes, so read the pending list too
signoff: extract
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending: rows not met yet and parts not built yet"
	@cat signoff/pending

pytest: $(PYENV)
	$(PYTHON) -m pytest -v tests

# Drawn blocks: each script under layout/ writes the GDS of its cells, and each cell is
# extracted by its own configuration (configuration:cell)
LAYOUTS := preamp bias tailcancel integrator trackhold
EXTRACTED := preamp:preamp bias:bias tailcancel:tailcancel integrator:integrator integrator:integrator_se trackhold:trackhold

# Draw the blocks from the kit's PCells
gds:
	@for script in $(LAYOUTS); do $(KLAYOUT_RUN) layout/$$script.py || exit 1; done

# Extract each drawn cell by its own configuration, which simulates Magic's netlist as it is,
# and join each MOS's fingers as the schematic has them for the channel's configurations
extract: gds $(PYENV)
	@for pair in $(EXTRACTED); do \
	  config=$${pair%%:*}; cell=$${pair##*:}; \
	  $(SIGNOFF) extract signoff/$$config.toml $$cell || exit 1; \
	  $(PYTHON) -m scripts.merge_fingers build/extracted/$$cell.spice build/extracted/$${cell}_joined.spice || exit 1; \
	done

# Pictures of the drawn blocks for the documents
layout-image: gds
	@for pair in $(EXTRACTED); do cell=$${pair##*:}; $(KLAYOUT_RUN) layout/snapshot.py -rd cell=$$cell || exit 1; done

# Regenerate the vce bench's probes after a circuit changes
probes: $(PYENV)
	$(PYTHON) -m scripts.vce_probes circuits benches/vce_probes.inc

# Run the channel bench at typical on the extracted preamplifier and plot shp and out under build/
demo: extract
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --out build/demo
	$(PYTHON) -m scripts.plot_channel build/demo build/demo/channel_tt.png

# Copy the demo's plot to the documents' copy
demo_plot: demo
	cp build/demo/channel_tt.png doc/channel_tt.png

# Run each block's shortest bench at the crossings and write their tables (outside CI)
crossings: extract
	$(PYTHON) -m scripts.crossings -j $(JOBS) --parallel $(PARALLEL)

# Run the range change, overload and long-track records and write their plots and tables (outside CI)
long_runs: extract
	$(PYTHON) -m scripts.long_runs run $(JOBS)

# Run the enc bench from 0 to 200 pF at three corners and write its plot and tables (outside CI)
enc_sweep: extract
	$(PYTHON) -m scripts.enc_sweep run $(JOBS)

# Run the tail bench over the tail setting at three corners and write its plot and tables (outside CI)
tail_setting: extract
	$(PYTHON) -m scripts.tail_setting run $(JOBS)

# Plot shp for a delta charge and the chamber current at tt in both ranges into doc/pulse_shapes.png (outside CI)
pulse_shapes: extract
	$(PYTHON) -m scripts.pulse_shapes run $(JOBS)

# Run the model bench at every corner and the model's linearity sweep, and write its plot and tables (outside CI)
model_records: extract
	$(PYTHON) -m scripts.model_records run $(JOBS)

# Run the pulse bench at every trim code at 27 C and 3.3 V at five corners, and write
# records/trim_codes.csv and its tables (outside CI)
trim_search: extract
	$(PYTHON) -m scripts.trim_search run -j $(JOBS) $(TRIM_OPTIONS)

clean:
	rm -rf build
