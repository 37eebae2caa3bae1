# didwake

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all netlists update-netlists layout pictures plots datasheet-data test sim model power held trim-transistors check crossings clean

all: netlists layout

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

# LAYOUTS
# Drawn by script with the kit's PCells; the GDS stays in build/gds.
PDK_ROOT ?= /opt/pdk
LAYOUTS := build/gds/dw_rect.gds build/gds/dw_tune.gds

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd out=$@

# The layout pictures in doc/, made again by `make pictures` after a layout changes, and committed.
pictures: $(LAYOUTS)
	for cell in dw_rect dw_tune; do \
	  klayout -zz -r layout/png.py -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp || exit 1; \
	done

# DATASHEET PLOTS
# Drawn from the recorded runs in doc/data into doc/plot_*.png, which are committed.
plots:
	$(PYTHON) doc/plots.py

# DATASHEET DATA
# Outside CI, about half an hour on two cores. The tune and trim benches run through signoff,
# and their figures go to doc/data with the commands and commit. The runs stay in build/datasheet.
datasheet-data: netlists layout
	$(PYTHON) doc/record.py --runs build/datasheet -j 2

# OWN MEASUREMENT TESTS
# The rule scripts need the klayout module, which $(PYTHON_EXE) has on this machine.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

test:
	$(PYTHON) tests/cases/trim_search.py
	$(PYTHON) tests/cases/production_trim_test.py
	$(PYTHON) tests/cases/model_test.py
	$(PYTHON) tests/cases/settle_test.py
	$(KLAYOUT_PYTHON) tests/rules/make_layouts.py build/rules
	$(KLAYOUT_PYTHON) tests/rules/test_rules.py build/rules

# WHOLE CIRCUIT AT TYPICAL
sim: netlists layout
	signoff sim signoff/didwake.toml whole --corner tt

# MODEL PREDICTIONS
# Outside CI: the model bench at each corner, at -20 dBm for the fit and at two more powers
# for transistor points, then model/predict.py, which lists the runs that failed. A run takes
# 7 minutes at tt and about 20 at ss_cold on one core; `make -j3 model` runs the corners side
# by side, one run each at a time.
MODEL_OUT ?= build/model
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_POWERS := -22,-20,-18

model: $(foreach corner,$(MODEL_CORNERS),$(MODEL_OUT)/$(corner).done)
	$(PYTHON) model/predict.py $(MODEL_OUT) --out doc/data/model_predictions.md --data doc/data \
	  --threshold doc/data/threshold_temp.csv --trim-codes doc/data/trim_codes.csv

$(MODEL_OUT)/%.done: | netlists layout
	@mkdir -p $(MODEL_OUT)
	rm -rf $(MODEL_OUT)/$*
	-signoff sim signoff/didwake.toml model --corner $* --at pin_dbm=$(MODEL_POWERS) -j 1 \
	  --out $(MODEL_OUT)/$* > $(MODEL_OUT)/$*.log 2>&1
	cat $(MODEL_OUT)/$*.log
	touch $@

# STRONG SIGNAL ON TRANSISTORS
# Outside CI. The sensitivity bench's two starts at -12 and -6 dBm at each corner, one from the
# trip + 25 mV of a part trimmed to the top of the threshold row and one from the strong-signal
# aim, so that the slopes show where VSTORE settles between them. Six runs of about 15 minutes,
# recorded in doc/power.md from its log.
POWER_OUT ?= build/power

power: netlists layout
	signoff sim signoff/didwake.toml sens --corner tt,ss_cold,ff_hot --at pin_dbm=-12,-6 \
	  --at vlow=1.125 --at vhigh=1.45 -j 6 --out $(POWER_OUT) > $(POWER_OUT).log 2>&1; \
	  status=$$?; cat $(POWER_OUT).log; exit $$status

# LIMITER AFTER A STRONG SIGNAL
# Outside CI. The held bench (a DC feed in place of the rectifier) settles the store under 40 uA
# and steps the feed down to 50 nA, 200 nA and 2 uA at each corner for 3 ms. Nine runs of about
# 30 s, recorded in doc/power.md from its log. No row uses it, so signoff leaves it out of CI.
HELD_OUT ?= build/held

held: netlists layout
	signoff sim signoff/didwake.toml held --corner tt,ss_cold,ff_hot --at ifeed=50n,200n,2u \
	  -j 3 --out $(HELD_OUT) > $(HELD_OUT).log 2>&1; status=$$?; cat $(HELD_OUT).log; exit $$status

# PRODUCTION TRIM ON TRANSISTORS
# Outside CI, 89 minutes on two cores at tt. The trim bench gives the thresholds, trim_tune of
# trim/didwake.toml the settled VSTORE at each tuning code, two runs at a time, and
# model/production_trim.py picks the codes. The record is written on failure too.
TRIM_OUT ?= build/trim

trim-transistors: netlists layout
	$(PYTHON) model/trim_transistors.py --corner tt --out $(TRIM_OUT) --record doc/data/trim_tt.txt

# CROSSING CORNERS
# Outside CI, once per design change: `make -k -j4 crossings`. Each run's output is kept in
# build/crossings, and a run that fails leaves its log and fails its target.
CROSS_CORNERS := ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs ss_hot ff_cold
CROSS_BENCHES := tune ihost istore trim loop wake
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b).$(c).txt))

crossings: $(CROSS_RUNS)

build/crossings/%.txt: netlists layout
	@mkdir -p build/crossings
	signoff sim crossings/didwake.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --out build/crossings/$* > $@.log 2>&1; status=$$?; cat $@.log; \
	  test $$status -eq 0 && mv $@.log $@

# SIGN-OFF OF EVERY CONFIGURATION
check: netlists layout test
	@test -n "$(RUNS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build; status=0; \
	for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.txt; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	times > build/check.times; \
	tail -n 1 build/check.times | awk '{ split($$1, u, /[ms]/); split($$2, k, /[ms]/); \
	  printf "CPU time of the sign-off runs: %.1f core-minutes (user %s, system %s)\n", \
	  u[1] + u[2]/60 + k[1] + k[2]/60, $$1, $$2 }'; \
	exit $$status

clean:
	rm -rf build
