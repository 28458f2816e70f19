# kragen-pump: build, main job and tests.
#   make main   - set up, build, and run the whole circuit at the typical corner (the `top` bench)
#   make test   - set up, build, and run the project's tests
#   make signoff - the sign-off run of every configuration in signoff/ (what CI runs)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kragen_pump.toml

.PHONY: all setup build tables seq main test signoff pump-rout pump-reverse ea-ac clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID tables (generated, committed) and the logic's gate netlist (generated, committed)
tables:
	$(PYTHON) sizing/gmid.py --out sizing/tables

include logic/Makefile.inc

build: seq

main: setup build
	$(SIGNOFF) sim $(CONFIG) top --corner tt

test: setup build
	$(PYTHON) -m pytest -q tests

signoff: setup build
	$(SIGNOFF) run $(CONFIG)

# block benches of the design review, at the corners it names
pump-rout:
	$(SIGNOFF) sim $(CONFIG) pump_rout --corner tt,slow_cold

pump-reverse:
	$(SIGNOFF) sim $(CONFIG) pump_reverse --corner tt

ea-ac:
	$(SIGNOFF) sim $(CONFIG) ea_ac --corner tt,slow_cold,fast_hot

clean:
	rm -rf build
