# ------------------------------------------------------------------------
# Makefile   GUSTIQ build, tests and benches
# ------------------------------------------------------------------------

CONFIG  := signoff/gustiq.toml
CORNER  ?= tt
BENCH   ?= tx
PYTHON  ?= python3

.PHONY: all setup main test test-python bench signoff ci study-offset

all: rtl

include rtl/rtl.mk

# ------------------------------------------------------------------------
# Main job: power-up calibration and transmission at tt
# ------------------------------------------------------------------------
setup:
	bash .ci/setup

main: setup rtl
	signoff sim $(CONFIG) top --corner tt

# ------------------------------------------------------------------------
# Tests of the project's own code
# ------------------------------------------------------------------------
test: test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------
# Benches and sign-off
# ------------------------------------------------------------------------
# one bench at one corner: make bench BENCH=dac CORNER=ss_hot
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

ci:
	bash .ci/run

# ------------------------------------------------------------------------
# Studies, recorded in doc/ and not part of sign-off
# ------------------------------------------------------------------------
# idle to full-scale change of a 26 mV offset's carrier: make study-offset CORNER=ss_cold
STUDY := build/study/offset_$(CORNER)
study-offset:
	mkdir -p $(STUDY)
	benches/study_header.sh $(CORNER) > $(STUDY)/header.spice
	echo "set num_threads=1" > $(STUDY)/.spiceinit
	cp benches/offset_gain.sp $(STUDY)/
	cd $(STUDY) && ngspice -b offset_gain.sp > ngspice.log 2>&1
	$(PYTHON) benches/offset_gain.py $(STUDY) | tee $(STUDY)/figures.txt
