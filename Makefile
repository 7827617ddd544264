# mash11: MASH 1-1 delta-sigma modulator on IHP SG13G2. Every target runs from this folder.
#   make            the whole modulator on transistors at tt, xin = +0.25, run to its end on the kit's
#                   MOS models with the gate current off (mod_dc_gateoff): prints its counts
#   make mod-kit    the same on the kit's models as loaded: bounded to 5 minutes as in CI, as ngspice
#                   stops such runs at clock edges (docs/failures.md); it prints no count
#   make test       unit tests of the measurement code, then `signoff run` on every configuration
#   make bench B=int1_pole [C=ss_cold] [AT=xin=0.25]   one bench at one corner (while designing)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
C ?= tt
PYTHON ?= python3

.PHONY: all mod mod-kit test unit signoff bench clean
all: mod

mod:
	signoff sim signoff/mash11.toml mod_dc_gateoff --corner tt --at xin=0.25

mod-kit:
	signoff sim signoff/mash11.toml mod_dc --corner tt --at xin=0.25

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# `signoff run` ends in SIGNOFF PASS, OPEN (exit 0) or FAIL (exit 1); only PASS is signed off.
signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

bench:
	signoff sim signoff/mash11.toml $(B) --corner $(C) $(if $(AT),--at $(AT))

clean:
	rm -rf build spec
