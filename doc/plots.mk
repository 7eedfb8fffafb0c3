# ------------------------------------------------------------------------
# plots.mk   datasheet plots from named runs
# ------------------------------------------------------------------------

PLOT_SPEC  ?= build/signoff/gustiq/spec
PLOT_MODEL ?= $(PLOT_SPEC)/model/tt_sample_1
PLOT_LOCAL := build/layout/mixcore.gds
PLOT_GDS   ?= $(PLOT_LOCAL)
PLOT_OUT   ?= doc

# The local layout is drawn only when the plots read it. A GDS named from
# another run is plotted as it stands.
PLOT_DRAW  := $(if $(filter $(PLOT_LOCAL),$(PLOT_GDS)),layout)

.PHONY: plots plots-transistor plots-model products

# every plot of the datasheet, e.g. make plots PLOT_SPEC=path/to/spec
plots: $(PLOT_DRAW)
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) doc/plots.py all --spec $(PLOT_SPEC) --model $(PLOT_MODEL) \
	  --gds $(PLOT_GDS) --out-dir $(PLOT_OUT)

# the plots of transistor runs and the layout, which need no model run
plots-transistor: $(PLOT_DRAW)
	$(PYTHON) doc/plots.py spectrum $(PLOT_SPEC)/tx/tt -o $(PLOT_OUT)/tx_spectrum.png
	$(PYTHON) doc/plots.py dac $(sort $(wildcard $(PLOT_SPEC)/dac/tt_sample_?)) \
	  $(sort $(wildcard $(PLOT_SPEC)/dac/tt_sample_??)) -o $(PLOT_OUT)/dac_transfer.png
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) doc/plots.py layout $(PLOT_GDS) -o $(PLOT_OUT)/mixcore_layout.png

# detector law and calibration trajectory of one model run,
# e.g. make plots-model PLOT_MODEL=build/sim/model_tt/spec/model/tt
plots-model:
	$(PYTHON) doc/plots.py detector $(PLOT_MODEL) -o $(PLOT_OUT)/detector_law.png
	$(PYTHON) doc/plots.py trajectory $(PLOT_MODEL) -o $(PLOT_OUT)/cal_trajectory.png

# counter-intermodulation and 3 LO - fbb of the tx run at tt
products:
	$(PYTHON) doc/plots.py products $(PLOT_SPEC)/tx/tt

# ------------------------------------------------------------------------
# Results tables of README and datasheet
# ------------------------------------------------------------------------
# e.g. make tables TABLE_RUN="CI run of revision abc1234" PLOT_SPEC=CLONE/build/signoff/gustiq/spec
TABLE_CORE ?= $(dir $(PLOT_SPEC:%/=%))../mixcore/spec

.PHONY: tables

tables:
	@test -n "$(TABLE_RUN)" || { echo "tables: name the run with TABLE_RUN"; exit 1; }
	$(PYTHON) doc/tables.py --spec $(PLOT_SPEC) --core-values $(TABLE_CORE)/values.csv --run "$(TABLE_RUN)"
