# Akiden build, tests and sign-off

SHELL := bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/akiden.toml
BENCH ?= sparam
CORNER ?= tt

.PHONY: all setup test signoff bench crossings plots clean layout trim-yield drift touchstone

all: cosim layout

include logic/Makefile.inc
include model/Makefile.inc
include benches/Makefile.inc

# Python packages that measure/ imports
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup cosim
	python3 -m pytest -q
	$(MAKE) sar
	$(MAKE) sar-synth

# every configuration in signoff/, started side by side; the last line of each log is its verdict
# The whole-circuit configuration sets the wall time, so it takes all 8 cores, and the drawn
# cells' short configurations run beside it on one core each.
SIGNOFF_CONFIGS := $(CONFIG) $(wildcard signoff/akiden_*.toml)

signoff: setup cosim sar-gates layout
	@mkdir -p build
	@pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=1; \
	  [ $$config = $(CONFIG) ] && jobs=8; \
	  signoff run $$config -j $$jobs > build/signoff.$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $$config"; cat build/signoff.$$name.log; echo; \
	done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "$$config: $$(tail -n 1 build/signoff.$$(basename $$config .toml).log)"; \
	done; \
	exit $$status

# one bench at one corner while designing: make bench BENCH=p1db CORNER=ss_hot
bench: cosim sar-gates layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH).$(CORNER)

# datasheet plots from the last sign-off run, and a picture of each drawn cell
PYTHON_EXE ?= python3

plots: setup layout
	python3 doc/plots.py
	$(PYTHON_EXE) doc/layout_png.py

clean:
	rm -rf build

# once before the corners count as closed; the log is build/crossings.log
crossings: cosim layout
	@mkdir -p build
	signoff sim benches/crossings.toml sparam comp p1db calib -j $(JOBS) 2>&1 | tee build/crossings.log

# trim code and midpoint error over 40 mismatch samples at the ends of the code range
JOBS ?= 2
TRIM_CORNERS := ss_cold ff_cold ff_hot

trim-yield: setup cosim layout
	@rm -rf build/trim_yield
	@mkdir -p build
	for corner in $(TRIM_CORNERS); do \
	  signoff sim $(CONFIG) calib --corner $$corner --samples 40 -j $(JOBS) \
	    --out build/trim_yield/$$corner > build/trim_yield.$$corner.log 2>&1 || exit 1; \
	done
	python3 -m measure.trim_yield $(foreach corner,$(TRIM_CORNERS),build/trim_yield/$(corner)/spec/calib) \
	  | tee build/trim_yield.md

# trim at each corner, then hold the code over 1.71 to 1.89 V and -40 to 85 C
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

drift: setup layout
	@mkdir -p build
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) drift --corner $$corner --out build/drift/$$corner || exit 1; \
	done 2>&1 | tee build/drift.log

# S-parameters at each corner in both gain modes, build/touchstone/akiden_CORNER_hi.s2p and
# akiden_CORNER_lo.s2p; the log is build/touchstone.log
# signoff sim exits with 1 when a row is missed (the passband's stretch rows are), so its status
# is not taken here. measure.touchstone fails on any corner whose sweep is missing or short.
comma := ,
empty :=
space := $(empty) $(empty)

touchstone: setup layout
	@rm -rf build/touchstone
	@mkdir -p build/touchstone
	signoff sim $(CONFIG) sparam --corner $(subst $(space),$(comma),$(CORNERS)) -j $(JOBS) \
	  --out build/touchstone/run > build/touchstone.log 2>&1 || true
	python3 -m measure.touchstone build/touchstone/run/spec/sparam $(CORNERS) --out build/touchstone

# drawn cells, one Magic script a cell; each script writes CELL.gds into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/akiden_*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "$@ was not written" >&2; exit 1; }
