# shaft-trip: make sim (the whole chain at typical), make test (what CI runs)
SHELL := /bin/bash
CONFIG := signoff/shaft_trip.toml
PYTHON ?= python3

.PHONY: sim setup test pytest signoff sizing pending clean crossings mismatch

# The main job: the whole chain, transistors, at the typical corner; prints the trip points.
sim: setup extract
	signoff sim $(CONFIG) trip --corner typical --samples 0 --at temp=27

# The Python packages that the scripts import, as .ci/run installs them
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# The tests: the project's own measurement code, then both sign-off runs, whole (the drawn
# core, then the chain on the extracted core).
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extract cosim
	@mkdir -p build
	@echo "== signoff/pending (open items, printed by CI)"; cat signoff/pending
	@failed=0; for config in signoff/core.toml $(CONFIG); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config | tee $$log; \
	  case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) failed=1;; esac; \
	done; exit $$failed

# gm/ID tables of the kit's 1.8 V devices (build/sizing/), the source of the device sizes.
sizing:
	$(PYTHON) sizing/gmid.py

# Each block's shortest bench and the whole chain at the crossings, outside CI; three
# simulations at once. The table is written whatever the verdict, then a failed run fails.
crossings: extract cosim
	@mkdir -p build/crossings
	@set -o pipefail; signoff run signoff/crossings.toml -j 3 --out build/crossings/signoff \
	  | tee build/crossings/signoff-run.log; \
	  $(PYTHON) bench/post/crossings_table.py build/crossings/signoff/report.json signoff/crossings.toml \
	  > build/crossings/results.md || exit 2; cat build/crossings/results.md; \
	  verdict=$$(tail -n 1 build/crossings/signoff-run.log); \
	  case "$$verdict" in "SIGNOFF FAIL"*|"SIGNOFF ERROR"*|"") exit 1;; esac

# The whole chain's switch points over 10 mismatch samples at slow_cold, outside CI: eleven
# trip runs, about 40 CPU-minutes, then the power-on reset's bench at both ramps (2 minutes).
# temp=-40 is slow_cold's own; it folds the typical-only stretch row bop_temperature into the
# nominal run (its verdict there means nothing), which would otherwise add three runs.
mismatch: extract
	@mkdir -p build/mismatch
	@signoff sim $(CONFIG) trip --corner slow_cold --at temp=-40 --samples 10 -j 3 \
	  --out build/mismatch/signoff | tee build/mismatch/sim.log; status=$${PIPESTATUS[0]}; \
	  for run in $$(ls -dv build/mismatch/signoff/spec/trip/*); do \
	    echo "$${run##*/} $$(grep -h '_mt = ' $$run/post.log | tr '\n' ' ')"; \
	  done | tee build/mismatch/samples.txt; [ $$status -eq 0 ] || exit $$status
	@set -o pipefail; signoff sim $(CONFIG) por --corner slow_cold --samples 10 --at tramp=1u,1m -j 3 \
	  --out build/mismatch/por | tee build/mismatch/por.log

# The drawn blocks, each by its own gdstk script (GDS is built, never committed), and their
# plots for the datasheet.
.PHONY: layout extract layout-plots
DRAWN := core state por preamp latch tdac
layout:
	@mkdir -p build/gds
	@for block in $(DRAWN); do echo "layout/$$block.py"; $(PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; done

# Magic's extraction (signoff extract); the parallel fingers of core, preamp and latch merged,
# and the DAC's units merged back per bit. signoff/core.toml simulates these. The chain takes
# the core's and, for the other five, *_chain.spice: couplings moved to ground at both ends
# (the DAC's couplings to its four injection nodes kept), which cost the chain 40 % more CPU.
extract: layout
	signoff extract -D core_netlist= -D preamp_netlist= -D latch_netlist= -D tdac_netlist= signoff/core.toml \
	  core preamp latch tdac
	@for block in core preamp latch; do \
	  $(PYTHON) layout/reduce.py build/extracted/$$block.spice build/extracted/$${block}_reduced.spice || exit 1; done
	$(PYTHON) layout/reduce.py --units build/extracted/tdac.spice build/extracted/tdac_reduced.spice
	signoff extract signoff/core.toml state por
	@for block in preamp latch state por; do \
	  $(PYTHON) layout/reduce.py --ground "" build/extracted/$$block.spice build/extracted/$${block}_chain.spice || exit 1; done
	$(PYTHON) layout/reduce.py --units --ground inp,inn,inp_plate,inn_plate build/extracted/tdac.spice \
	  build/extracted/tdac_chain.spice

# one PNG a drawn block in doc/plots/
layout-plots: layout
	@for block in $(DRAWN); do $(PYTHON) layout/plot.py build/gds/$$block.gds doc/plots/$$block.png || exit 1; done

# Generates the datasheet's PNGs (hysteresis, trip_points, dac_linearity, test_trip) in
# doc/plots/ from a finished signoff run, which it does not start. RUN=folder plots another
# run and PLOTS=folder writes elsewhere. A missing or garbled input fails with no PNG written.
.PHONY: plots
RUN := build/signoff/shaft_trip
PLOTS := doc/plots
plots:
	$(PYTHON) bench/post/plots.py $(RUN) $(PLOTS)

clean:
	rm -rf build

# The sequencer through the kit's stock OpenROAD flow (build/flow, about 2 CPU-minutes), then
# its routed netlist as SPICE of the kit's cells and as Verilog, and the d_cosim view made from
# its port list. The outputs of `make gates` are committed.
.PHONY: flow gates cosim
SEQ_NETLIST := build/flow/results/sky130hd/seq/base/6_final.v
KIT_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

flow: build/flow/figures.txt
	@cat $<

build/flow/figures.txt: rtl/seq.sv flow/config.mk flow/seq.sdc flow/sta.tcl flow/run.py
	@mkdir -p build/flow
	$(PYTHON) flow/run.py build/flow > $@.part && mv $@.part $@

gates: spice/seq_gates.spice

spice/seq_gates.spice: build/flow/figures.txt flow/gates.tcl flow/cosim.py
	GATES_NETLIST=$(SEQ_NETLIST) GATES_OUTPUT=$@ GATES_VERILOG=rtl/seq_gates.v \
	  GATES_KIT_SPICE=$(KIT_CELLS_SPICE) TMPDIR=/tmp yosys -q -l build/flow/gates.log -c flow/gates.tcl
	$(PYTHON) flow/cosim.py $@ rtl/seq_gates.v rtl/seq_cosim.v spice/seq_cosim.spice

# The sequencer's gate netlist with the kit's functional cell models, compiled for Icarus: the
# simulation that bench testmode runs in d_cosim (a build step, as the extraction is).
cosim: build/cosim/seq.vvp

build/cosim/seq.vvp: rtl/seq_cosim.v rtl/seq_gates.v
	@mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_cosim -o $@ rtl/seq_cosim.v rtl/seq_gates.v \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
