# sopfscvfront build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists layout bitstreams cosim flow plots datasheet_plots datasheet_results datasheet_production test chain signoff check crossings rejection200 dem_pump chain_mismatch cmr_powerup exchange clean

all: netlists layout bitstreams cosim

layout: build/layout/cmr.gds

# layout picture for the README, committed
plots: build/layout/cmr.gds
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/cmr.gds doc/cmr_layout.png

# draw the rejection amplifier core
build/layout/cmr.gds: layout/cmr.tcl layout/cmr_resistors.tcl
	@rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/cmr.tcl) > magic.log 2>&1
	@test -s $@ || { tail -20 $(dir $@)magic.log; exit 1; }
	@grep '^cmr:' $(dir $@)magic.log

# datasheet curves from the last sign-off run, committed
SIGNOFF_RESULTS ?= build/signoff/sopfscvfront/spec
datasheet_plots:
	python3 scripts/datasheet_plots.py $(SIGNOFF_RESULTS) doc/datasheet

# datasheet results table from the same run, committed; RUN names it
datasheet_results:
	@test -n "$(RUN)" || { echo "name the run: make datasheet_results RUN=..."; exit 1; }
	python3 scripts/results_table.py $(SIGNOFF_RESULTS)/values.csv doc/results.rst --run "$(RUN)" \
	  --config signoff/sopfscvfront.limits.toml signoff/sopfscvfront.toml

# datasheet production-test tables from the bist bench's printed counts, committed; RUN names it
BIST_LOGS ?= $(foreach corner,tt ss_cold ff_hot,$(corner)=$(SIGNOFF_RESULTS)/bist/$(corner)/command.log)
datasheet_production:
	@test -n "$(RUN)" || { echo "name the run: make datasheet_production RUN=..."; exit 1; }
	python3 scripts/production_tables.py $(BIST_LOGS) --out doc --run "$(RUN)"

netlists: $(NETLISTS)

bitstreams: build/sequencer/verdicts.txt

# bitstreams and expected verdicts that the sequencer testbench replays
build/sequencer/verdicts.txt: model/bitstreams.py model/modulator.py
	python3 model/bitstreams.py $(dir $@)

# sequencer through the stock OpenROAD flow, also run by signoff as the flow bench
flow:
	bash flow/run.sh

# compile the sequencer for d_cosim in the macro netlist
cosim: build/sequencer/sequencer_cosim.vvp

build/sequencer/sequencer_cosim.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s sequencer_cosim $^

# netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $< >/dev/null
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "netlist of $* failed"; rm -f $@; exit 1; }

test: netlists cosim
	python3 -m pytest -q tests

chain: netlists layout cosim
	signoff sim signoff/sopfscvfront.toml chain --corner tt

signoff: netlists layout bitstreams cosim
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# crossings of the specification's ranges, outside CI (recorded in doc/crossings.rst)
CROSSINGS := slow_cold_nominal_passives,fast_hot_low_supply,slow_devices_low_passives,fast_devices_high_passives
crossings: netlists layout cosim
	@mkdir -p build
	signoff sim crossings/crossings.toml cmr_loop conveyor_loop integrator_loop conveyor noise \
	  cmr_test dac startup rejection --corner $(CROSSINGS) -j 4 --out build/crossings \
	  | tee build/crossings.log
	signoff sim crossings/crossings.toml chain --corner $(CROSSINGS) --at sign=1 --at slope=1 \
	  -j 4 --out build/crossings_chain | tee build/crossings_chain.log

# DEM charge pump on the nominal chain at ff_hot, running against frozen, outside CI
dem_pump: netlists layout cosim
	bash scripts/dem_pump.sh ff_hot

# rejection over 200 mismatch samples at ff_hot, its worst corner, outside CI
rejection200: netlists layout
	@mkdir -p build
	signoff sim signoff/sopfscvfront.toml rejection --corner ff_hot --samples 200 -j 4 \
	  --out build/rejection200 | tee build/rejection200.log

# chain over 10 mismatch samples at tt, one window each way, outside CI (doc/chain_mismatch.rst)
chain_mismatch: netlists layout cosim
	@mkdir -p build
	signoff sim crossings/chain_mismatch.toml chain --corner tt --at sign=1 --at slope=1 -j 4 \
	  --out build/chain_mismatch_up | tee build/chain_mismatch.log
	signoff sim crossings/chain_mismatch.toml chain --corner tt --at sign=-1 --at slope=-1 -j 4 \
	  --out build/chain_mismatch_down | tee -a build/chain_mismatch.log

# CMR and conveyor class-AB currents after power-up, 50 mismatch samples at ss_cold and ff_hot, outside CI
POWERUP_JOBS ?= 3
cmr_powerup: netlists layout
	@mkdir -p build
	signoff sim crossings/cmr_powerup.toml cmr_powerup --corner ss_cold,ff_hot --samples 50 \
	  -j $(POWERUP_JOBS) --out build/cmr_powerup | tee build/cmr_powerup.log

# CMR branch exchange running against frozen in either phase at ff_hot, outside CI
exchange: netlists layout
	@mkdir -p build
	signoff sim crossings/exchange.toml exchange --corner ff_hot --samples 0 -j 3 \
	  --out build/exchange_nominal | tee build/exchange.log
	signoff sim crossings/exchange.toml exchange --corner ff_hot --samples 5 -j 3 \
	  --out build/exchange_mismatch | tee -a build/exchange.log

clean:
	rm -rf build spec
