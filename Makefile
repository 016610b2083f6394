# inscram: one target per step. Run outputs go under build/ (never committed).
#   make                       sign-off of the default block (the unit cell), one summary table
#   make test                  every test, then the one list of unmet items
#   make signoff BLOCK=unitcell
#   make signoff BLOCK=array   the array: layout, layout check, DRC, LVS, extraction, row.dnl and row.inl on
#                              both views (40 seeds at tt, ss, ff), the 31 -> 32 step and the drain wires
#   make signoff BLOCK=driver  the switch driver: layout, layout check, DRC, LVS, extraction, its three
#                              figures at the five MOS corners on both views
#   make lvs BLOCK=unitcell [SCH=netlist]     make drc BLOCK=unitcell [GDS=file]
#   make netlist BLOCK=unitcell               the generator's netlist (Hdl21 venv)
#   make unmet                 the one list of unmet items
#   make spectra               the behavioural model's experiment: tables and PNG spectra (gate nothing)
#   make rtl                   the controller RTL: Verilator lint -Wall, then Icarus against the model
#   make cosim [DIE=9]         256 clocks of the RTL through d_cosim driving the DAC's schematic top (nominal
#                              devices, or one Monte Carlo die of the kit's mismatch)
#   make hd2                   the HD2 study: 10 dice x DEM off, DEM on, ISI scrambling at N_delay 16 and 256,
#                              a 256-point coherent FFT of each, the model beside it; table, PNG (gate nothing)
#   make mc                    the array's Monte Carlo: 40 seeds at tt, ss, ff; row.dnl, row.inl table and PNG
#   make mc-full N=<samples>   the same with N seeds, across all cores (JOBS)
#   make mc-bench              seconds a sample: a seed loop in one ngspice against one process a sample
#   make fs                    the DAC top: full scale after the trim search at the row's 9 corners, supply at 15,
#                              the trim over 40 Monte Carlo dice, the drift; table, verdict and a PNG
#   make loop                  the reference loop's gain and phase margin (probe) at the five MOS corners
#   make sizing                the reference loop's string and op-amp sizing, the switch driver's output
#                              stages, every step printed
#   make driver                the switch driver driving one unit cell at the five MOS corners: edges,
#                              crossing, the cell's settling, supply currents; table and verdict
#   make gradient              the array's gradient study: a linear Vth gradient on the common-centroid and a
#                              row-by-row placement, worst DNL and INL and each element's error
SHELL   := /bin/bash
PYTHON  ?= python3
BLOCK   ?= unitcell
BUILD   ?= build
JOBS    ?= $(shell nproc)
VENV    := $(BUILD)/venv-hdl21
HPY     := $(VENV)/bin/python
RUN     := $(BUILD)/$(BLOCK)

N       ?= 200

.PHONY: all signoff lvs drc netlist unmet spectra rtl cosim hd2 mc mc-full mc-bench fs loop sizing driver gradient test deps venv clean

all: signoff

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

venv: $(VENV)/.installed
$(VENV)/.installed: requirements-hdl21.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements-hdl21.txt
	touch $@

netlist: venv
	mkdir -p $(RUN)/netlist
	$(HPY) cells/$(BLOCK)/gen.py --out $(RUN)/netlist/$(BLOCK).spice
	@echo "netlist: $(RUN)/netlist/$(BLOCK).spice"

signoff: deps netlist
	$(PYTHON) -m flow.signoff --block $(BLOCK) --run $(RUN) --jobs $(JOBS) \
	  --sch $(RUN)/netlist/$(BLOCK).spice

lvs:
	$(PYTHON) -m flow.signoff --block $(BLOCK) --run $(RUN)/lvs-only --only lvs \
	  $(if $(SCH),--sch $(SCH))

drc:
	$(PYTHON) -m flow.signoff --block $(BLOCK) --run $(RUN)/drc-only --only drc \
	  $(if $(GDS),--gds $(GDS))

unmet:
	@$(PYTHON) -m flow.unmet

spectra: deps
	$(PYTHON) -m inscram.model spectra --out $(BUILD)/spectra

rtl: deps
	$(PYTHON) -m inscram.cosim rtl --work $(BUILD)

cosim: deps
	mkdir -p $(BUILD)/cosim/runs
	$(PYTHON) -m inscram.cosim run --cycles 256 --dem on --isi on $(if $(DIE),--die $(DIE))

hd2: deps
	$(PYTHON) -m inscram.cosim.study run --jobs $(JOBS) --out $(BUILD)/hd2

mc: deps
	$(PYTHON) -m cells.array.mc run --jobs 3 --out $(BUILD)/mc

mc-full: deps
	$(PYTHON) -m cells.array.mc run --samples $(N) --jobs $(JOBS) --out $(BUILD)/mc-full

mc-bench: deps
	$(PYTHON) -m cells.array.mc bench --samples 4 --out $(BUILD)/mc-bench

fs: deps
	$(PYTHON) -m cells.dac.fs run --jobs $(JOBS) --out $(BUILD)/fs

loop: deps
	$(PYTHON) -m cells.refloop.bench loop --corners tt,ss,ff,sf,fs --out $(BUILD)/loop

sizing: deps
	$(PYTHON) -m cells.refloop.sizing
	$(PYTHON) -m cells.driver.sizing

driver: deps
	$(PYTHON) -m cells.driver.bench --jobs 5 --out $(BUILD)/driver

gradient: deps
	$(PYTHON) -m cells.array.gradient run --out $(BUILD)/gradient --jobs 3

test: deps venv
	@rc=0; $(PYTHON) -m pytest -q -n $(JOBS) --dist worksteal tests || rc=$$?; \
	  $(MAKE) --no-print-directory unmet || rc=1; \
	  [ $$rc -eq 0 ] || rc=1; exit $$rc

clean:
	rm -rf $(BUILD)
