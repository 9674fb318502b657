ROOT := $(abspath .)
COSIM := build/cosim
CONFIG := signoff/nelcellvga.toml
CORNER ?= tt
SIGNOFF_SIM := signoff sim $(CONFIG)

.PHONY: all cosim layout prbs test unit signoff setup eye eye-mismatch eye-redraw crossings op rails tail-rc dr7 \
	modes budget noise-table offset-budget offset-yield powerup model seq flow eye-codes plots datasheet clean

all: cosim layout

# SEQUENCER FOR D_COSIM
# vlnggen names its library after a source ending in .v, so the wrapper is linked under
# that name and -sv keeps Verilator reading it as SystemVerilog.
cosim: $(COSIM)/dcoc_seq_cosim.so

$(COSIM)/dcoc_seq_cosim.so: rtl/dcoc_seq.sv rtl/dcoc_seq_cosim.sv
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	ln -s $(ROOT)/rtl/dcoc_seq_cosim.sv $(COSIM)/dcoc_seq_cosim.v
	cd $(COSIM) && ngspice vlnggen -- -sv --top-module dcoc_seq_cosim \
		dcoc_seq_cosim.v $(ROOT)/rtl/dcoc_seq.sv > vlnggen.log 2>&1
	test -f $@

# LAYOUT
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

# One script a block; vga_cascade.py draws vga_cell too. The GDS and each block's current
# map for tools/em.py stay in build/.
BLOCKS := vga_cascade gc_bias out_buf dcoc_lpf
layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/devices.py
	$(LAYOUT_PYTHON) layout/$*.py build/layout

# GENERATED BENCH DATA
prbs: benches/prbs7.inc

benches/prbs7.inc: tools/prbs.py
	python3 tools/prbs.py $@

# TESTS
# Our own tests first, then every configuration in signoff/, then the open items.
test: setup all unit signoff

unit:
	python3 tools/prbs.py build/prbs7.inc && cmp build/prbs7.inc benches/prbs7.inc
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config -j $$(nproc) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# SET-UP
# Installs the Debian and Python packages that are missing and checks for the other tools.
setup:
	@bash tools/setup.sh

# MAIN JOB
# The whole circuit passing PRBS7 at the typical corner, with its eye plot.
eye: setup all
	$(SIGNOFF_SIM) eye --corner tt --out build/eye
	python3 tools/plot.py eye build/eye/spec/eye/tt/eye.txt build/eye/eye_tt.png

# RECORDED RUNS
# signoff draws mismatch only for rows with samples, and the eye rows have none, so this run
# takes the tt eye deck that signoff wrote and switches mismatch on with a fixed seed.
SEED ?= 1
EYE_RUN := build/eye/spec/eye/tt

eye-mismatch: eye
	rm -rf build/eye_mismatch && mkdir -p build/eye_mismatch
	sed 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/; s/^\.option seed=1 /.option seed=$(SEED) /' \
		$(EYE_RUN)/run.sp > build/eye_mismatch/run.sp
	cp $(EYE_RUN)/cells.spice build/eye_mismatch/
	cd build/eye_mismatch && SPICE_USERINIT_DIR=$(ROOT)/build/eye/spice ngspice -b run.sp > run.log 2>&1
	grep "^power_mw\|^dcoc_handover_mv" build/eye_mismatch/run.log
	SIGNOFF_DIR=build/eye_mismatch python3 tools/eye.py --start 475e-9 --bits 254 --sent benches/prbs7.inc --data-start 375e-9

# An eye's input noise is one seeded draw, and a netlist with other devices draws another
# sequence from the same seed. This reruns an eye deck that signoff wrote (EYE_RUN) with
# another SEED, or with the noise source off (NOISE=0), into REDRAW.
REDRAW ?= build/eye_redraw
NOISE ?= 1

eye-redraw:
	test -f $(EYE_RUN)/run.sp
	rm -rf $(REDRAW) && mkdir -p $(REDRAW)
	sed 's/^\.option seed=1 /.option seed=$(SEED) /; $(if $(filter 0,$(NOISE)),s/^alterparam vnoise = .*/alterparam vnoise = 0/)' \
		$(EYE_RUN)/run.sp > $(REDRAW)/run.sp
	grep -q '^\.option seed=$(SEED) ' $(REDRAW)/run.sp
	$(if $(filter 0,$(NOISE)),grep -q '^alterparam vnoise = 0$$' $(REDRAW)/run.sp)
	cp $(EYE_RUN)/cells.spice $(REDRAW)/
	cd $(REDRAW) && SPICE_USERINIT_DIR=$(ROOT)/$(REDRAW) ngspice -b run.sp > run.log 2>&1
	SIGNOFF_DIR=$(REDRAW) python3 tools/eye.py --start 475e-9 --bits 254 --sent benches/prbs7.inc --data-start 375e-9

# The crossings of the specification's ranges, outside the five sign-off corners, are named
# in benches/crossings.toml.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml | paste -sd, -)
CROSSING_BENCHES ?= op startup stab_cell hpf ac eye

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings -j $$(nproc)

op: all
	$(SIGNOFF_SIM) op --corner $(CORNER) --out build/op/$(CORNER)
	cp build/op/$(CORNER)/spec/op/$(CORNER)/optable.md build/op/optable_$(CORNER).md

# DR11: the extracted cascade with wire resistance against capacitance only, at tt
rails: all
	$(SIGNOFF_SIM) rails --corner tt --out build/rails_c
	signoff sim benches/rails.toml rails --corner tt --out build/rails

# The out_buf tail headroom with out_buf extracted with wire resistance against capacitance
# only, at the crossing where it is smallest
tail-rc: all
	signoff sim benches/crossings.toml op --corner ss_hot_lowr --out build/tail_c
	signoff sim benches/out_buf_rc.toml op --corner ss_hot_lowr --out build/tail_rc

dr7:
	mkdir -p build/dr7
	cd build/dr7 && ngspice -b $(ROOT)/benches/gc_bias_mismatch.sp | tee run.log | grep -i "igc\|floor"

# Mode runs of the offset bench: each prints V(DCP,DCN) at hand-over and the offset at 2 us.
MODES := hold=0 hold=255 rstpulse=1.25u enlow=1.25u clkstop=0 clkstop=1.2u+enlow=1.25u

modes: all
	for mode in $(MODES); do \
		$(SIGNOFF_SIM) offset --corner tt --samples 0 $$(echo $$mode | sed 's/^/--at /; s/+/ --at /g') \
			--out build/modes/$$(echo $$mode | tr '=.+' '__-') | grep "^offset"; \
	done

# Cost of the drawn leaves: gain, bandwidth and offset with gc_bias, out_buf and dcoc_lpf
# extracted against the same macro with those three as schematics (cascade extracted in both).
BUDGET := build/budget
BUDGET_JOBS ?= $$(nproc)

budget: all
	mkdir -p $(BUDGET)
	awk 'BEGIN{RS="";ORS="\n\n"} !/^\[\[cell\]\]\nname = "(gc_bias|out_buf|dcoc_lpf)"/' \
		$(CONFIG) > $(BUDGET)/schematic_leaves.toml
	for config in $(CONFIG) $(BUDGET)/schematic_leaves.toml; do \
		name=$$(basename $$config .toml); \
		signoff sim $$config ac offset --corner $(FIVE_CORNERS) --out $(BUDGET)/$$name -j $(BUDGET_JOBS) \
			| grep "^row"; \
	done

# Input-referred noise of each device at 100 MHz, tt, on the schematic, whose device names
# the extraction renumbers
noise-table: all
	$(SIGNOFF_SIM) noise_table --corner tt --at igc=100u --schematic --out build/noise_table
	cat build/noise_table/spec/noise_table/tt*/noise_table.md

# Output offset by source from the kit's mismatch figures, on the schematic, whose devices
# keep their names (the extraction renumbers them)
offset-budget: all
	$(SIGNOFF_SIM) offset_budget --corner $(FIVE_CORNERS) --schematic --out build/offset_budget -j $$(nproc)
	cat build/offset_budget/spec/offset_budget/*/budget.md

# Offset yield: 100 mismatch samples at tt and 40 at ss_cold and ff_hot, drawn core
offset-yield: all
	$(SIGNOFF_SIM) offset --corner tt --samples 100 --out build/yield/tt -j $$(nproc) | grep "^row offset,"
	for corner in ss_cold ff_hot; do \
		$(SIGNOFF_SIM) offset --corner $$corner --samples 40 --out build/yield/$$corner -j $$(nproc) | grep "^row offset,"; \
	done
	python3 tools/offset_yield.py build/yield/tt/spec/offset build/yield/ss_cold/spec/offset build/yield/ff_hot/spec/offset

# Offset 2 us after an EN raised TEN after a 10 ns supply ramp, on the offset row's ten
# mismatch samples at ss_cold, where the hold capacitors charge slowest
TEN ?= 100u

powerup: all
	$(SIGNOFF_SIM) powerup --corner ss_cold --samples 10 --at ten=$(TEN) --out build/powerup -j $$(nproc) \
		| grep "^powerup"

# MODEL AND LOGIC
# The model bench fits the model to the block benches and compares it with the transistors.
model: all
	$(SIGNOFF_SIM) model --corner $(CORNER) --out build/model/$(CORNER)

seq:
	bash tb/seq.sh

flow:
	bash flow/run.sh

# DATASHEET
# Eye and jitter against the FL code at tt and at ss_cold, the corner of the smallest eye.
CODES := 0,1,2,3,4,5,6,7

eye-codes: all
	$(SIGNOFF_SIM) eye --corner tt,ss_cold --at fl=$(CODES) --out build/eye_codes -j $$(nproc)

FIVE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

plots: eye
	cp build/eye/eye_tt.png doc/eye_tt.png
	$(SIGNOFF_SIM) ac --corner tt --out build/gain
	python3 tools/plot.py gain build/gain/spec/ac doc/gain_tt.png
	$(LAYOUT_PYTHON) layout/plot_layout.py build/layout/vga_cascade.gds doc/layout_cascade.png
	$(LAYOUT_PYTHON) layout/plot_layout.py $(BLOCKS:%=build/layout/%.gds) doc/layout_blocks.png

datasheet: plots
	$(SIGNOFF_SIM) model --corner $(FIVE_CORNERS) --out build/model_all -j $$(nproc)
	python3 tools/plot.py gain-igc build/model_all/spec/model doc/gain_igc.png
	$(SIGNOFF_SIM) fl_codes --corner $(FIVE_CORNERS) --out build/fl_codes -j $$(nproc)
	python3 tools/plot.py fl-codes build/fl_codes/spec/fl_codes doc/fl_codes.png
	$(SIGNOFF_SIM) power_blocks --corner $(FIVE_CORNERS) --out build/power_blocks -j $$(nproc)
	$(SIGNOFF_SIM) eye --corner ss_cold --out build/eye_worst
	python3 tools/plot.py eye build/eye_worst/spec/eye/ss_cold/eye.txt doc/eye_ss_cold.png --corner ss_cold

clean:
	rm -rf build
