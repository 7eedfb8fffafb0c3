# ------------------------------------------------------------------------
# Makefile   GUSTIQ build, tests and benches
# ------------------------------------------------------------------------

CONFIG  := signoff/gustiq.toml
CORNER  ?= tt
BENCH   ?= tx
PYTHON  ?= python3

.PHONY: all main test test-python bench signoff ci plots

all: rtl

include rtl/rtl.mk

# ------------------------------------------------------------------------
# Main job: power-up calibration and transmission at tt
# ------------------------------------------------------------------------
main: rtl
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
