# ------------------------------------------------------------------------
# Makefile   GUSTIQ build, tests and benches
# ------------------------------------------------------------------------

CONFIG  := signoff/gustiq.toml
CORNER  ?= tt
BENCH   ?= tx
PYTHON  ?= python3

.PHONY: all setup main test test-python bench signoff ci study-offset study-headroom study-sign study-reltol
.PHONY: study-cm-drain study-detector-noise study-detector-settle crossed

all: rtl

include rtl/rtl.mk
-include model/model.mk
-include flow/flow.mk
include doc/plots.mk

# ------------------------------------------------------------------------
# Main job: power-up calibration and transmission at tt
# ------------------------------------------------------------------------
setup:
	bash .ci/setup

main: setup rtl model extract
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
bench: rtl model extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl model extract
	signoff run $(CONFIG)

ci:
	bash .ci/run

# ------------------------------------------------------------------------
# Layout of the mixer core
# ------------------------------------------------------------------------
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: layout layout-plot extract

layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/mixcore.py build/layout/mixcore.gds

# Magic's extraction with each device's fingers merged, which the
# whole-circuit benches simulate
extract: layout
	signoff extract signoff/mixcore.toml mixcore
	$(PYTHON) layout/merge_fingers.py build/extracted/mixcore.spice build/extracted/mixcore_merged.spice

# committed picture of the layout
layout-plot: layout
	$(PYTHON_EXE) layout/plot_mixcore.py build/layout/mixcore.gds doc/mixcore_layout.png

# ------------------------------------------------------------------------
# Crossed corners, recorded in doc/ and not part of sign-off
# ------------------------------------------------------------------------
CROSSED := ss_cold_low_rc,ff_hot_low_vdd,ff_cold,tt_high_rc,tt_low_rc

crossed: rtl extract
	signoff sim studies/crossed.toml dac detector tx --corner $(CROSSED) --samples 0 --out build/crossed

# ------------------------------------------------------------------------
# Studies, recorded in doc/ and not part of sign-off
# ------------------------------------------------------------------------
# Each study runs its deck at one corner in $(STUDY_ROOT)/NAME_CORNER, on
# the merged extraction of the mixer core or, with CORE=schematic, on its
# schematic, e.g. make study-offset CORNER=ss_cold.
CORE       ?= extracted
STUDY_ROOT ?= build/study
STUDY_DIR   = $(STUDY_ROOT)/$(1)_$(CORNER)
define study_deck
	mkdir -p $(call STUDY_DIR,$(1))
	studies/study_header.sh $(CORNER) $(CORE) > $(call STUDY_DIR,$(1))/header.spice
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $(call STUDY_DIR,$(1))/.spiceinit
	cp studies/$(2) $(call STUDY_DIR,$(1))/
	cd $(call STUDY_DIR,$(1)) && ngspice -b $(2) > ngspice.log 2>&1
endef

# idle to full-scale change of the carrier of the top bench's offsets
study-offset:
	$(call study_deck,offset,offset_gain.sp)
	$(PYTHON) studies/offset_gain.py $(call STUDY_DIR,offset) | tee $(call STUDY_DIR,offset)/figures.txt

# plateau voltage, tail current and tail margin over a full-scale cycle
study-headroom:
	$(call study_deck,headroom,study_headroom.sp)
	grep -E '^[a-z_]+ = -?[0-9]' $(call STUDY_DIR,headroom)/ngspice.log > $(call STUDY_DIR,headroom)/figures.txt
	grep -q '^tail_margin_mv = ' $(call STUDY_DIR,headroom)/figures.txt
	cat $(call STUDY_DIR,headroom)/figures.txt

# trimmed carrier at reltol 1e-3 against 1e-4, e.g. CORNER=ss_cold CORE=extracted
study-reltol:
	$(call study_deck,reltol,study_reltol.sp)
	$(PYTHON) benches/spectrum.py $(call STUDY_DIR,reltol)/reltol_coarse.txt --prefix coarse_ | tee $(call STUDY_DIR,reltol)/figures.txt
	$(PYTHON) benches/spectrum.py $(call STUDY_DIR,reltol)/reltol_fine.txt --prefix fine_ | tee -a $(call STUDY_DIR,reltol)/figures.txt

# carrier of code +0 against -0 on each axis
study-sign:
	$(call study_deck,sign,study_sign.sp)
	$(PYTHON) studies/sign_flip.py $(call STUDY_DIR,sign) | tee $(call STUDY_DIR,sign)/figures.txt

# quads' common-mode drain current at 8 and 16 GHz, which the detector
# bench injects
study-cm-drain:
	$(call study_deck,cm_drain,cm_drain.sp)
	$(PYTHON) studies/cm_drain.py $(call STUDY_DIR,cm_drain)/cm_out.txt | tee $(call STUDY_DIR,cm_drain)/figures.txt

# baseband noise on the held difference: the path, the detector alone
# and the comparator
study-detector-noise:
	$(call study_deck,detector_noise,detector_noise.sp)
	grep -E '^[a-z_]+ = -?[0-9]' $(call STUDY_DIR,detector_noise)/ngspice.log > $(call STUDY_DIR,detector_noise)/figures.txt
	grep -q '^cmp_uv = ' $(call STUDY_DIR,detector_noise)/figures.txt
	cat $(call STUDY_DIR,detector_noise)/figures.txt

# hold A settling within its 25 ns window
study-detector-settle:
	$(call study_deck,detector_settle,detector_settle.sp)
	grep -E '^[a-z_]+ = -?[0-9]' $(call STUDY_DIR,detector_settle)/ngspice.log > $(call STUDY_DIR,detector_settle)/figures.txt
	grep -q '^settled_pct = ' $(call STUDY_DIR,detector_settle)/figures.txt
	cat $(call STUDY_DIR,detector_settle)/figures.txt
