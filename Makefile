# lasdemod

PYTHON ?= python3
CONFIG := signoff/lasdemod.toml
SIM := build/signoff/lasdemod.sim.chain_fast/spec/chain_fast/typical
BLOCK_CORNERS := typical slow fast

.PHONY: all deps sim check test layout pictures curves model signoff pending blocks crossings range step settle capacitance clean trim-rf

all: check

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy scipy matplotlib pytest

# fast chain at the typical corner, with its waveform plot
# The plot is written even when a row is missed, and make then ends with signoff's status.
sim: deps layout
	@status=0; signoff sim $(CONFIG) chain_fast --corner typical || status=$$?; \
	$(PYTHON) -m lasdemod.plot --raw $(SIM)/chain.raw --out doc/chain_typical.png || exit 1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ but the trim through rf, whole, then the open items
signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(TRIM_RF_CONFIG)) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Still pending (signoff/pending):"
	@sed 's/^/  /' signoff/pending

check: deps test layout signoff

# drawn blocks, GDS under build/gds
LAYOUT_CELLS := lasdemod_shifter lasdemod_slicer
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd output=$@

# layout pictures for the documents, written by layout/picture.py
pictures: layout
	@for cell in $(LAYOUT_CELLS); do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py \
	    -rd input=build/gds/$$cell.gds -rd output=doc/layout_$$cell.png || exit 1; \
	done

# datasheet curves: the slicer's transfer from its block bench at typical, and the trim offsets
# of the drawn slicer's 30 samples from the last make check
TRIM_RUNS := build/signoff/lasdemod_slicer/spec/trim

curves:
	$(PYTHON) -m lasdemod.blocks slicer --corner typical
	$(PYTHON) -m lasdemod.curves transfer --input build/blocks/slicer/typical/slicer_sweep.raw \
	  --label "Slicer transfer, schematic, typical corner, code 1000 (slicer block bench)" \
	  --out doc/slicer_transfer.png
	$(PYTHON) -m lasdemod.curves offsets --input $(TRIM_RUNS) \
	  --label "Drawn slicer, extracted, 30 mismatch samples (trim bench of make check)" \
	  --out doc/trim_offsets.png

blocks:
	@for corner in $(BLOCK_CORNERS); do \
	  for bench in benches/blocks/*.spice; do \
	    $(PYTHON) -m lasdemod.blocks $$(basename $$bench .spice) --corner $$corner || exit 1; \
	  done; \
	done

# recorded runs outside CI, written to doc/
crossings:
	$(PYTHON) -m lasdemod.crossings

range:
	$(PYTHON) -m lasdemod.records range

step:
	$(PYTHON) -m lasdemod.records step

# operating point against a 40 us idle transient, at the slow corner in both ranges
settle:
	$(PYTHON) -m lasdemod.blocks settle --corner slow --param range=1
	$(PYTHON) -m lasdemod.blocks settle --corner slow --param range=0

clean:
	rm -rf build

# extracted capacitance per net beside the schematic's device capacitance, written to doc/capacitance.md
capacitance: layout
	$(PYTHON) -m lasdemod.capacitance --run "make capacitance, commit $$(git rev-parse --short HEAD)"

# chain error and noise model from block runs at every corner, written to doc/model.md
model:
	$(PYTHON) -m lasdemod.model sweep $(MODEL_FLAGS)

# trim through rf and out on three samples at typical, outside CI, recorded in doc/trim_rf.md
# The record is written even when a sample fails, and make then ends with signoff's status.
# TRIM_RF_FLAGS=--schematic runs the schematic netlists, which need no layout.
TRIM_RF_CONFIG := signoff/lasdemod_trim_rf.toml
TRIM_RF_FLAGS ?=
TRIM_RF_RUN := signoff sim $(TRIM_RF_CONFIG) trim --corner typical --samples 3 $(TRIM_RF_FLAGS)
TRIM_RF_LAYOUT := $(if $(findstring --schematic,$(TRIM_RF_FLAGS)),,layout)

trim-rf: deps $(TRIM_RF_LAYOUT)
	@status=0; $(TRIM_RF_RUN) -j 3 --out build/trim-rf || status=$$?; \
	$(PYTHON) -m lasdemod.trim_rf record --runs build/trim-rf --run "$(TRIM_RF_RUN)" \
	  --commit $$(git rev-parse --short HEAD) || exit 1; \
	exit $$status
