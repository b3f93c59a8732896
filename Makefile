# Akiden build, tests and sign-off

SHELL := bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/akiden.toml
BENCH ?= sparam
CORNER ?= tt

.PHONY: all setup test signoff bench crossings plots clean layout

all: cosim layout

include logic/Makefile.inc

# Python packages that measure/ imports
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup cosim
	python3 -m pytest -q
	$(MAKE) sar
	$(MAKE) sar-synth

signoff: setup cosim layout
	signoff run $(CONFIG)

# one bench at one corner while designing: make bench BENCH=p1db CORNER=ss_hot
bench: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH).$(CORNER)

# datasheet plots from the last sign-off run
plots: setup
	python3 doc/plots.py

clean:
	rm -rf build

# once before the corners count as closed; the log is build/crossings.log
crossings: cosim
	@mkdir -p build
	signoff sim benches/crossings.toml sparam comp p1db calib -j 2 2>&1 | tee build/crossings.log

# drawn cells, one Magic script a cell; each script writes CELL.gds into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/akiden_*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "$@ was not written" >&2; exit 1; }
