# didwake

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all netlists sim check clean

all: netlists

# GENERATED NETLISTS
netlists: ip/dw_rect.spice

ip/dw_rect.spice: ip/gen_dw_rect.py
	$(PYTHON) ip/gen_dw_rect.py -o $@

# WHOLE CIRCUIT AT TYPICAL
sim: netlists
	signoff sim signoff/didwake.toml whole --corner tt
	@grep -E '^[a-z_0-9]+ *= ' build/signoff/didwake.sim.whole/spec/whole/tt/run.log || \
	  { echo "whole: no figures printed" >&2; exit 1; }

# SIGN-OFF OF EVERY CONFIGURATION
check: netlists
	@test -n "$(RUNS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build; status=0; \
	for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.txt 2>&1; \
	  cat build/$$(basename $$config .toml).signoff.txt; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
