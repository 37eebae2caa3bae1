# didwake

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all netlists update-netlists test sim check clean

all: netlists

# GENERATED NETLISTS
# Typed out into build/gen; signoff holds the committed copies equal to them.
# After changing a generator, run `make update-netlists` and commit.
GENERATED := build/gen/dw_rect.spice build/gen/rect_ic.spice

netlists: $(GENERATED)

build/gen/dw_rect.spice: ip/gen_dw_rect.py
	@mkdir -p build/gen
	$(PYTHON) ip/gen_dw_rect.py -o $@

build/gen/rect_ic.spice: benches/gen_rect_ic.py
	@mkdir -p build/gen
	$(PYTHON) benches/gen_rect_ic.py $@

update-netlists: netlists
	cp build/gen/dw_rect.spice ip/dw_rect.spice
	cp build/gen/rect_ic.spice benches/rect_ic.spice

# OWN MEASUREMENT TESTS
test:
	$(PYTHON) tests/cases/trim_search.py

# WHOLE CIRCUIT AT TYPICAL
sim: netlists
	signoff sim signoff/didwake.toml whole --corner tt

# SIGN-OFF OF EVERY CONFIGURATION
check: netlists test
	@test -n "$(RUNS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build; status=0; \
	for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.txt; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
