# Akiden build, tests and sign-off

CONFIG := signoff/akiden.toml
BENCH ?= sparam
CORNER ?= tt

.PHONY: all test signoff bench clean

all: cosim

include logic/Makefile.inc

test: cosim
	python3 -m pytest -q
	$(MAKE) sar
	$(MAKE) sar-synth

signoff: cosim
	signoff run $(CONFIG)

# one bench at one corner while designing: make bench BENCH=p1db CORNER=ss_hot
bench: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
