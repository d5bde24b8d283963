# Klostrip build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/klostrip.toml
JOBS ?= 2

.PHONY: test signoff pending pytest demo probes crossings long_runs clean

test: signoff pending pytest

# Run every check of the sign-off configuration; SIGNOFF OPEN passes, so read the pending list too
signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending: rows not met yet and parts not built yet"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -v tests

# Regenerate the vce bench's probes after a circuit changes
probes:
	$(PYTHON) -m scripts.vce_probes circuits benches/vce_probes.inc

# Run the channel bench at typical and plot shp and out
demo:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --out build/demo
	$(PYTHON) -m scripts.plot_channel build/demo doc/channel_tt.png

# Run each block's shortest bench at the crossings and write doc/crossings.rst (outside CI)
crossings:
	$(PYTHON) -m scripts.crossings -j $(JOBS)

# Run the range change, overload and long-track records and write doc/long_runs.rst (outside CI)
long_runs:
	$(PYTHON) -m scripts.long_runs run $(JOBS)

clean:
	rm -rf build
