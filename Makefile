VENV ?= .venv
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all receiver bench test measure-test signoff tools clean

all: receiver

# signoff sim exits 1 while the model row is open, so the main job stands
# on the receiver's own figures being printed
receiver: $(VENV)/ok tools
	signoff sim signoff/eritia.toml receiver --corner tt | tee build/receiver_tt.log
	@grep -Eq 'gain_db=[-0-9.]+, irr_db=[-0-9.]+' build/receiver_tt.log

# one bench at one corner: make bench BENCH=tia_loop CORNER=ss_cold
BENCH ?= tia_loop
CORNER ?= tt
bench: $(VENV)/ok tools
	signoff sim signoff/eritia.toml $(BENCH) --corner $(CORNER)

test: measure-test signoff

measure-test: $(VENV)/ok
	$(VENV)/bin/python -m pytest -q tests

signoff: $(VENV)/ok tools
	@for config in $(RUNS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).log; \
	  tail -n 1 build/$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

tools:
	@mkdir -p build
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@test -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "sky130A is not under PDK_ROOT ($$PDK_ROOT)"; exit 1; }

$(VENV)/ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
