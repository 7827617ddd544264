# mash11: MASH 1-1 delta-sigma modulator on IHP SG13G2. Every target runs from this folder.
#   make            the whole modulator on transistors at tt, xin = +0.25, run to its end in
#                   segments (bench/segmented.py): prints its counts, power and stage-2 fit
#   make mod-gateoff   the same on a copy of the kit's MOS cards with the gate current off
#                   (bench/gateoff.py), for diagnosis
#   make test       unit tests of the measurement code, then `signoff run` on every configuration
#   make layout     int1 drawn (layout/int1.py: build/int1.gds, docs/img/int1_layout.png), its wide-line
#                   spaces checked (layout/wide_space.py: the kit's M1.e/f and Mn.e/f, which the kit's
#                   deck as signoff runs it does not report between two wide lines), extracted by
#                   signoff, its fingers merged (build/int1_extracted.spice: what the benches simulate)
#   make bench B=int1_pole [C=ss_cold] [AT=xin=0.25]   one bench at one corner (while designing)
#   make model      the real-number model at the design runs' tt figures: SNDR at -6 dBFS, the
#                   noiseless gap to an ideal MASH 1-1, ones-density at +0.25 and -0.5 FS
#   make model-sweep   SNDR against input level, -100..0 dBFS (docs/model_sndr_vs_level.csv and
#                   docs/img/*.png; needs matplotlib)
#   make logic      the production-test logic's bench around the model (Icarus)
#   make logic-spread  the good-part spread behind mash_test's windows (200 seeded dies a corner)
#   make flow       the stock OpenROAD flow on rtl/mash_test.sv (violations, setup and hold slack)
#   make stimulus   the generated bench sources: bench/clock.inc (make_clock.py),
#                   bench/int2_stimulus.inc (make_int2_stimulus.py) and bench/y1_pattern.inc
#                   (make_pattern.py)
#   make plots RUN="..."   the datasheet's DC transfer and v1/v2 plots (docs/img/) from the run
#                   folders of the last `signoff run` (build/signoff/mash11/spec); RUN names that run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
C ?= tt
PYTHON ?= python3
# a Python with the klayout module (this machine's python3 and $PYTHON_EXE have it)
PYTHON_EXE ?= python3

.PHONY: all mod mod-gateoff test unit signoff layout plots bench model model-sweep logic logic-spread flow stimulus clean
all: mod

mod: layout
	signoff sim signoff/mash11.toml mod_dc --corner tt --at xin=0.25

mod-gateoff: layout
	signoff sim signoff/mash11.toml mod_dc --corner tt --at xin=0.25 -D segments=--gateoff

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# `signoff run` ends in SIGNOFF PASS, OPEN (exit 0) or FAIL (exit 1); only PASS is signed off.
signoff: layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

layout:
	$(PYTHON_EXE) layout/int1.py
	$(PYTHON_EXE) layout/wide_space.py build/int1.gds int1
	signoff extract signoff/int1.toml int1 -D int1_extracted=
	$(PYTHON) layout/merge_fingers.py build/extracted/int1.spice build/int1_extracted.spice

bench: layout
	signoff sim signoff/mash11.toml $(B) --corner $(C) $(if $(AT),--at $(AT))

# The model's parameters at tt from the design runs of the schematic (docs/datasheet.md names them)
model:
	$(PYTHON) model/run_model.py --beta1=-1.27e-5 --s2_p 0.9991 --vos_c1 3.2e-3 --vos_c2 3.2e-3 --vn_uv 13.9 --workdir build/model

model-sweep:
	$(PYTHON) model/sweep.py --workdir build/model_sweep

logic:
	$(PYTHON) bench/logic_tb.py

logic-spread:
	$(PYTHON) tb/spread.py --dies 200

flow:
	signoff sim signoff/mash11.toml flow --corner tt

stimulus:
	cd bench && $(PYTHON) make_clock.py > clock.inc && $(PYTHON) make_int2_stimulus.py > int2_stimulus.inc && \
		$(PYTHON) make_pattern.py > y1_pattern.inc

plots:
	$(PYTHON) bench/plot_runs.py build/signoff/mash11/spec --corner ss_cold --out docs/img --run "$(RUN)"

clean:
	rm -rf build spec
