# gimchopina: chopper-stabilised current-feedback instrumentation amplifier (SKY130).
#   make          the main job: the whole channel at typical (1 mV, 40 Hz through 10 kOhm), its gain and supply
#                 current, and doc/channel_tone.png (input tone x 10 against the output)
#   make test     what CI runs: the Python tests, then the sign-off of every configuration in signoff/
#   make trim-sweep   the .ac sweep of the 32 trim codes at typical and the typical code it picks
#   make deps     the pinned Python packages
PY ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all channel test pytest signoff trim-sweep deps clean

all: channel

deps:
	$(PY) -m pip install -q -r requirements.txt

channel:
	$(SIGNOFF) sim signoff/gimchopina.toml channel --corner tt
	$(PY) tools/plot_channel.py build/signoff/gimchopina.sim.channel/spec/channel/tt/channel.raw doc/channel_tone.png

test: pytest signoff

pytest:
	$(PY) -m pytest -q tests

# every configuration, whole; the verdict is the last line of each log
signoff:
	@mkdir -p build
	@set -e; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c 2>&1 | tee build/signoff_$$n.log; \
	  tail -n 1 build/signoff_$$n.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff $$n: not PASS or OPEN"; exit 1; }; \
	done

trim-sweep:
	$(PY) trim/pick_code.py

clean:
	rm -rf build
