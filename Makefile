PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LANE_RUN := build/signoff/lane.sim.lane/spec/lane/typical

SCHEMATICS := $(wildcard cells/*.sch)
CELLS := $(notdir $(SCHEMATICS:.sch=))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all layout layout-plot setup netlists update-netlists channel model model-benchmark model-plots logic lane lane-behavioural sweep test clean crossed flash-calibration correction-sweep

all: netlists channel layout

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# every netlist is rebuilt into build/netlists, and signoff compares it with the committed one
netlists:
	@mkdir -p build/xschem build/netlists $(HOME)/.xschem
	@for cell in $(CELLS); do \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/xschem -N $$cell.spice cells/$$cell.sch >build/xschem/$$cell.log 2>&1 \
	    && test -s build/xschem/$$cell.spice || { cat build/xschem/$$cell.log; exit 1; }; \
	  sed "1s|^\*\* sch_path:.*|* netlisted by xschem from cells/$$cell.sch (make netlists), do not edit|" \
	    build/xschem/$$cell.spice > build/netlists/$$cell.spice; \
	done

update-netlists: netlists
	cp build/netlists/*.spice cells/

cells/%.spice: cells/%.sch
	@$(MAKE) --no-print-directory netlists CELLS=$*
	cp build/netlists/$*.spice $@

# the drawn divider: its Magic script writes build/layout/rx_qdiv.gds
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rx_qdiv.tcl </dev/null >build/layout/rx_qdiv.log 2>&1 \
	  && grep -qx "magic drc: 0" build/layout/rx_qdiv.log && test -s build/layout/rx_qdiv.gds \
	  || { cat build/layout/rx_qdiv.log; exit 1; }

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/rx_qdiv.gds -rd png=doc/plots/rx_qdiv_layout.png

channel:
	@mkdir -p build/channel
	$(PYTHON) benches/channel/gen_channel.py build/channel/channel.spice

# link model at typical on the built-in channel: figures, eye and bathtub in seconds
model: setup
	$(PYTHON) -m pecrel.model --builtin --eye doc/plots/eye_model.png

# model speed in UI per CPU second, 16 lanes of 10^6 bits
model-benchmark: setup
	$(PYTHON) -m pecrel.model --builtin --lanes 16 --bits 1000000

# on the built-in parameter sets, or on parameter files such as a correction sweep's
# (MODEL_PARAMS="build/correction_sweep/spec/correction/*/characterise/params.json")
MODEL_PARAMS ?=
model-plots: setup
	$(PYTHON) -m pecrel.model_plots $(if $(MODEL_PARAMS),--params $(wildcard $(MODEL_PARAMS)))

# cocotb cases, reset test and synthesis of the lane logic
logic: setup
	$(PYTHON) -m pecrel.logic_bench

# transistor lane at the typical corner: errors, bits, margin, energy and the eye
lane: setup all
	signoff sim signoff/lane.toml lane --corner typical
	cp $(LANE_RUN)/eye.png doc/plots/eye_typical.png

lane-behavioural: setup channel
	$(PYTHON) -m pecrel.lane --behavioural --eye build/lane/eye_behavioural.png

test: setup all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/qdiv.toml
	signoff run signoff/lane.toml
	@echo "== signoff/pending"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build

# worst pick margin over one UI of delay, on the data of the last typical lane run
sweep:
	$(PYTHON) -m pecrel.lane --sweep $(LANE_RUN)/lane.raw

# each block's shortest bench once at the crossed cases of benches/crossed/crossed.toml, outside CI
CROSSED_BENCHES ?= pad driver mux clock comparator_lo comparator_mid comparator_hi demux_setup_hold
CROSSED_CORNERS ?= slow_cold,fast_hot_low,sf,fs,slow_low_passives,fast_high_passives
crossed: all
	signoff sim benches/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 4 \
	  --out build/crossed >build/crossed.log 2>&1; status=$$?; cat build/crossed.log; exit $$status

# one calibration of a whole flash through rx_calswitch with the driver off, two mismatch samples
# at typical, outside CI (about three hours of one core a sample, one after the other)
flash-calibration: all
	signoff sim benches/calibration/flash.toml offset_flash --corner typical --samples 2 --seed 1 -j 1 \
	  --out build/flash_calibration

# edge correction from 0 to 0.08 UI in steps of 328 counts of 2^-16 UI on the link model, each corner's
# blocks simulated in its own run folder, one corner after the other, then the table in doc/
CORRECTION_RUN := build/correction_sweep
correction-sweep: setup all
	signoff sim benches/correction/correction.toml correction --corner typical,slow,fast -j 1 \
	  --out $(CORRECTION_RUN) >build/correction_sweep.log 2>&1; status=$$?; cat build/correction_sweep.log; \
	  test $$status -eq 0
	$(PYTHON) -m pecrel.correction_sweep --join $(CORRECTION_RUN) --table doc/correction_sweep.rst
