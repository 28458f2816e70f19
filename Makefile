# kragen-pump: build, main job and tests.
#   make main   - set up, build, and run the whole circuit at the typical corner (the `top` bench)
#   make test   - set up, build, and run the project's tests
#   make signoff - the sign-off run of every configuration in signoff/ (what CI runs)
#   make crossings, make review-runs, make seeds - the recorded runs outside CI (doc/crossings.md,
#                  doc/design_review.rst)
#   make plots   - the datasheet's plots (doc/plots/) from the sign-off run's folders (after
#                  `make signoff`, or CI)
#   make logic-bench, make logic-flow - kp_seq's Icarus bench and its stock OpenROAD flow alone
#   make seq-rtl, make seq-rtl-compare - kp_seq's RTL for d_cosim, and its recorded comparison with
#                  the gate netlist (runs/seq_rtl)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kragen_pump.toml

.PHONY: all setup build tables seq layout main test signoff crossings review-runs seeds plots pump-rout pump-reverse ea-ac clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID tables (generated, committed) and the logic's gate netlist (generated, committed)
tables:
	$(PYTHON) sizing/gmid.py --out sizing/tables

include logic/Makefile.inc

# the drawn core's GDS from its script (never committed)
layout:
	$(PYTHON) layout/kp_core.py --out build/layout/kp_core.gds

build: seq seq-rtl layout

main: setup build
	$(SIGNOFF) sim $(CONFIG) top --corner tt

test: setup build
	$(PYTHON) -m pytest -q tests

signoff: setup build
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) $(SIGNOFF) run $$c ;; esac; done

# recorded runs outside CI: the specification's range crossings, and the design review's runs
crossings: setup build
	bash runs/crossings.sh

review-runs: setup build
	bash runs/review.sh

# five fixed mismatch seeds of the no-load wake-up at fast_hot (design review D1), and of the
# short power-down's wake-up at the crossing ss, 1.62 V, -40 C, passives low (design review B1)
seeds: setup build
	@mkdir -p build
	# a missed row is part of the record; a run that failed or printed nothing fails here
	$(SIGNOFF) sim runs/seeds.toml wake --corner fast_hot --at iload=0 --samples 5 -j 5 --out build/seeds > build/seeds.txt 2>&1 || true
	$(SIGNOFF) sim runs/seeds_crossing.toml rewake --samples 5 -j 5 --out build/seeds_crossing > build/seeds_crossing.txt 2>&1 || true
	cat build/seeds.txt build/seeds_crossing.txt
	! grep -Eq "runs failed: |no line 'name = number' was printed|had not finished" build/seeds.txt build/seeds_crossing.txt

# the datasheet's plots, from the run folders that the sign-off run of kragen_pump.toml leaves
# (`top`, `model`, `ea_model` at each corner)
plots: setup
	$(PYTHON) scripts/plot_datasheet.py build/signoff/kragen_pump doc/plots

# block benches of the design review, at the corners it names
pump-rout:
	$(SIGNOFF) sim $(CONFIG) pump_rout --corner tt,slow_cold

pump-reverse:
	$(SIGNOFF) sim $(CONFIG) pump_reverse --corner tt

ea-ac:
	$(SIGNOFF) sim $(CONFIG) ea_ac --corner tt,slow_cold,fast_hot

clean:
	rm -rf build
