# gimchopina: chopper-stabilised current-feedback instrumentation amplifier (SKY130).
#   make          the main job: the whole channel at typical (1 mV, 40 Hz through 10 kOhm), its gain and supply
#                 current, and doc/channel_tone.png (input tone x 10 against the output)
#   make test     what CI runs: the Python tests, the drawn cells, then the sign-off of every configuration in signoff/
#   make layout   the drawn cells' GDS (build/gds/CELL.gds); make extract adds their netlists for the channel benches
#   make trim     the tester trim at typical: the successive-approximation search on the chopped channel
#                 (trim/sar.py), which writes trim/typical_code.spice and its record trim/sar_tt.txt
#   make trim-sweep   the .ac sweep of the 32 trim codes at typical, a cross-check of the search
#   make model-records   the model's parameters at each corner, then its long records (model/records/) and the
#                 datasheet's model plots
#   make deps     the pinned Python packages (make and make test install them when one is missing)
PY ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all channel test pytest signoff trim trim-sweep model-records deps pydeps layout extract clean

all: pydeps channel

deps:
	$(PY) -m pip install -q -r requirements.txt

# the pinned packages, installed only when one of them does not import
pydeps:
	@$(PY) -c "import numpy, scipy, matplotlib, klayout.db, pytest" 2>/dev/null || $(PY) -m pip install -q -r requirements.txt

channel: pydeps extract
	$(SIGNOFF) sim signoff/gimchopina.toml channel --corner tt
	$(PY) tools/plot_channel.py build/signoff/gimchopina.sim.channel/spec/channel/tt/channel.raw doc/channel_tone.png

test: pydeps pytest extract signoff

pytest: pydeps
	$(PY) -m pytest -q tests

LAYOUT_CELLS := ina_core chopper_in chopper srf_sw srf_buf trim_tap

layout:
	@for c in $(LAYOUT_CELLS); do $(PY) layout/$$c.py || exit 1; done

# Magic's netlist of each drawn cell, its fingers merged into one device each (tools/merge_fingers.py); the
# channel benches simulate these
extract: layout
	@for c in $(LAYOUT_CELLS); do \
	  $(SIGNOFF) extract signoff/$$c.toml $$c || exit 1; \
	  $(PY) tools/merge_fingers.py build/extracted/$$c.spice build/extracted/$${c}_merged.spice || exit 1; \
	done

# every configuration at once, each whole; the verdict is the last line of each log
signoff:
	@mkdir -p build
	@for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c (build/signoff_$$n.log)"; \
	  ( $(SIGNOFF) run $$c > build/signoff_$$n.log 2>&1 ) & \
	done; wait
	@status=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/signoff_$$n.log; \
	  tail -n 1 build/signoff_$$n.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff $$n: not PASS or OPEN"; status=1; }; \
	done; exit $$status

trim: pydeps extract
	$(PY) trim/sar.py

trim-sweep: extract
	$(PY) trim/pick_code.py

MODEL_CORNERS := tt slow fast
MODEL_RUNS := build/model

# the model's block parameters at each corner (bench model_blocks, ~1.5 min a corner), then the long records in
# model/records/ and the datasheet plots doc/gain_vs_frequency.png and doc/noise_spectrum.png; refused (before any
# run) while tracked files under ip/ model/ benches/ signoff/ layout/ tools/ trim/ differ from HEAD, since every
# record names the commit it was made on
model-records: pydeps extract
	$(PY) -m model.records --check-tree
	@for c in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/gimchopina.toml model_blocks --corner $$c --out $(MODEL_RUNS)/$$c || exit 1; \
	done
	$(PY) -m model.records $(foreach c,$(MODEL_CORNERS),--params $(c)=$(MODEL_RUNS)/$(c)/spec/model_blocks/$(c)/model_params.json) --out model/records --plots doc

clean:
	rm -rf build
