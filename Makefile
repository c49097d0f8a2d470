# VGA channel: benches, tests and sign-off
PYTHON ?= python3
, := ,
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: ac build decoder vips layout layout-png taps vips-taps test census datasheet sim-% crossed grid cold-mismatch model-long mismatch-draws vips-core vips-trade vips-dac vips-dac-temperature vips-trim clean

# main job: the ac bench at typical
ac: build
	$(SIGNOFF) sim signoff/vga.toml ac --corner tt --samples 0

# DAC string: replica span at typical and the share table it was placed on
SPAN ?= 0.194
SHARE := tools/dac_share_mean.txt
TAP_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

# interpolator DAC string: replica span at typical and the split table it was placed on
VIPS_SPAN ?= 0.2426
VIPS_SPLIT := tools/vips_split.txt

# generated sources are rebuilt and must equal the committed ones
build: layout decoder
	$(PYTHON) tools/dac_taps.py $(SHARE) --span $(SPAN) --check ip/dac.spice
	$(PYTHON) tools/vips_taps.py $(VIPS_SPLIT) --span $(VIPS_SPAN) --check ip/vips_dac.spice

# place the interpolator DAC's taps again from the split table
vips-taps:
	$(PYTHON) tools/vips_taps.py $(VIPS_SPLIT) --span $(VIPS_SPAN) --netlist ip/vips_dac.spice

# interpolator decoder: Icarus testbench, then Yosys onto the kit's cells and the gate-level SPICE
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
decoder:
	@for tool in iverilog vvp yosys; do \
		command -v $$tool > /dev/null || { echo "decoder: $$tool is not installed"; exit 1; }; \
	done
	mkdir -p build/decoder
	iverilog -g2012 -o build/decoder/testbench.vvp tests/vips_decoder_tb.sv rtl/vips_decoder.sv
	vvp -n build/decoder/testbench.vvp | tee build/decoder/testbench.log
	@grep -q "^failures = 0$$" build/decoder/testbench.log || { echo "decoder: testbench failed"; exit 1; }
	yosys -q -l build/decoder/yosys.log -c rtl/vips_decoder.tcl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o build/decoder/gates.vvp tests/vips_decoder_tb.sv build/decoder/vips_decoder.v \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/decoder/gates.vvp | tee build/decoder/gates.log
	@grep -q "^failures = 0$$" build/decoder/gates.log || { echo "decoder: gate-level testbench failed"; exit 1; }
	$(PYTHON) tools/vips_spice.py build/decoder/raw.spice build/decoder/cells.v $(KIT_CELLS) build/vips_decoder.spice

# interpolator ac bench at typical
vips: decoder
	$(SIGNOFF) sim signoff/vips.toml vips_ac --corner tt --samples 0

# place the taps again on the mean gain of the ac runs in RUNS, or of fresh runs at every corner
# The runs must have been made with the string that ip/dac.spice holds now.
taps:
	@if [ -z "$(RUNS)" ]; then \
		$(SIGNOFF) sim signoff/vga.toml ac --corner $(TAP_CORNERS) --samples 0 --out build/taps || exit 1; \
	fi
	$(PYTHON) tools/dac_share.py $(or $(RUNS),$(addprefix build/taps/spec/ac/,$(subst $(,), ,$(TAP_CORNERS)))) --span $(SPAN) > $(SHARE).new || { rm -f $(SHARE).new; exit 1; }
	mv $(SHARE).new $(SHARE)
	$(PYTHON) tools/dac_taps.py $(SHARE) --span $(SPAN) --netlist ip/dac.spice

# drawn blocks, build/layout/NAME.gds from the Magic script layout/NAME.tcl
# Each block is drawn in a folder of its own, emptied first, because Magic would load and add to
# an old NAME.mag.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := core dac bias
layout: $(addprefix layout-,$(DRAWN))

layout-%:
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "layout: no $*.gds written"; exit 1; }
	cp build/layout/$*/$*.gds build/layout/$*.gds

# picture of the drawn channel for the docs, with KLayout's Python module: the core, then the DAC
# with its filter edge towards the core, then the bias
layout-png: layout
	$(PYTHON_EXE) layout/render.py doc/channel_layout.png 900 build/layout/core.gds build/layout/dac.gds build/layout/bias.gds

test: build
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/cpu
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		( $(SIGNOFF) run $$config; status=$$?; times > build/cpu/$$(basename $$config .toml).times; exit $$status ) || exit 1; \
	done
	$(MAKE) --no-print-directory census

# device census of the netlists that the sign-off runs simulated at typical
census:
	@for bench in ac p1db noise tran; do \
		echo "== census of the $$bench bench"; \
		$(PYTHON) tools/census.py build/signoff/vga/spec/$$bench/tt/run.sp build/signoff/vga/spec/$$bench/tt/cells.spice || exit 1; \
	done
	@echo "== census of the power bench"
	@$(PYTHON) tools/census.py build/signoff/reference/spec/power/tt_iref45/run.sp build/signoff/reference/spec/power/tt_iref45/cells.spice
	@for bench in vips_p1db vips_noise vips_tran; do \
		echo "== census of the $$bench bench"; \
		$(PYTHON) tools/census.py --top vips build/signoff/vips/spec/$$bench/tt/run.sp build/signoff/vips/spec/$$bench/tt/cells.spice \
			build/vips_decoder.spice $(KIT_CELLS) || exit 1; \
	done
	@echo "== census of the vips_ac bench, the analog part and both weight instances"
	@$(PYTHON) tools/census.py --top vips_analog,vips_weight,vips_weight build/signoff/vips/spec/vips_ac/tt/run.sp \
		build/signoff/vips/spec/vips_ac/tt/cells.spice build/vips_decoder.spice $(KIT_CELLS)

# datasheet plots and tables, and the README's results, from a whole sign-off run, the reference
# current run and a grid run
RUN ?= build/signoff/vga
REFERENCE ?= build/signoff/reference
GRID ?= build/sweeps/grid
datasheet:
	$(PYTHON) tools/datasheet.py $(RUN) --reference $(REFERENCE) --grid $(GRID) --readme README.md

# one bench at one corner, e.g. make sim-tran CORNER=ss_cold
# or make sim-power CONFIG=signoff/reference.toml CORNER=tt_iref55
CONFIG ?= signoff/vga.toml
CORNER ?= tt
sim-%: build
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

# sweeps outside CI, recorded in sweeps/README.md
JOBS ?= 2
CROSSED := sf,fs,ss_fast_rc,ff_slow_rc,ff_hot_1v7,ss_cold_1v9

# Each leaves its figures in build/sweeps/NAME/spec/values.csv. A missed row makes signoff sim
# exit non-zero, so the tran bench still runs after a miss in ac and the target fails at the end.
crossed: build
	status=0; \
	$(SIGNOFF) sim sweeps/crossed.toml ac --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/sweeps/crossed-ac || status=1; \
	$(SIGNOFF) sim sweeps/crossed.toml tran --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/sweeps/crossed-tran || status=1; \
	exit $$status

# every crossing of process, supply, temperature and the passives, ac bench only
grid: build
	corners=$$($(PYTHON) tools/grid.py build/sweeps/grid.toml) || exit 1; \
	status=0; \
	$(SIGNOFF) sim build/sweeps/grid.toml ac --corner $$corners --samples 0 -j $(JOBS) --out build/sweeps/grid || status=1; \
	$(PYTHON) tools/grid_worst.py build/sweeps/grid/spec/values.csv || status=1; \
	exit $$status

cold-mismatch: build
	$(SIGNOFF) sim sweeps/cold_mismatch.toml ac --corner ss_cold,ff_cold -j $(JOBS) --out build/sweeps/cold-mismatch

model-long: build
	$(SIGNOFF) sim sweeps/model.toml model_long --corner $(TAP_CORNERS) --samples 0 -j $(JOBS) --out build/sweeps/model-long

# three more draws of the ac bench's 30 mismatch samples at typical, each in its own folder, and
# their spread by draw and pooled
DRAWS ?= 1 2 3
mismatch-draws: build
	status=0; \
	for seed in $(DRAWS); do \
		$(SIGNOFF) sim signoff/vga.toml ac --corner tt --seed $$seed -j $(JOBS) --out build/sweeps/draw-$$seed || status=1; \
	done; \
	$(PYTHON) tools/mismatch_draws.py $(addprefix build/sweeps/draw-,$(DRAWS)) || status=1; \
	exit $$status

# interpolator core on its design bench at the five corners, and the split table the DAC's taps
# are placed from
vips-core:
	$(SIGNOFF) sim sweeps/vips_core.toml vips_core --corner $(TAP_CORNERS) --samples 0 -j $(JOBS) --out build/sweeps/vips-core
	$(PYTHON) tools/vips_split.py build/sweeps/vips-core > tools/vips_split.txt.new || { rm -f tools/vips_split.txt.new; exit 1; }
	mv tools/vips_split.txt.new tools/vips_split.txt

# tank trade of the interpolator core: each tank of tools/vips_trade.py at the five corners
vips-trade:
	points=$$($(PYTHON) tools/vips_trade.py write build/sweeps/vips-trade) || exit 1; \
	for point in $$points; do \
		$(SIGNOFF) sim build/sweeps/vips-trade/$$point/config.toml vips_core --corner $(TAP_CORNERS) --samples 0 -j $(JOBS) \
			--out build/sweeps/vips-trade/$$point/run > build/sweeps/vips-trade/$$point/sim.log 2>&1 \
			|| { tail -5 build/sweeps/vips-trade/$$point/sim.log; exit 1; }; \
	done
	$(PYTHON) tools/vips_trade.py table build/sweeps/vips-trade

# interpolator DAC on its own bench at the five corners, and its trim over temperature and
# supply at tt
# offset trims searched at 27 C on five mismatch samples at typical, then read at -40 and 85 C and
# at 1.7 and 1.9 V with the same codes
vips-trim: build
	$(SIGNOFF) sim sweeps/vips_trim.toml vips_trim --corner tt -j $(JOBS) --out build/sweeps/vips-trim

vips-dac:
	$(SIGNOFF) sim sweeps/vips_dac.toml vips_dac --corner $(TAP_CORNERS) --samples 0 -j $(JOBS) --out build/sweeps/vips-dac

vips-dac-temperature:
	$(SIGNOFF) sim sweeps/vips_dac_temperature.toml vips_dac --corner tt_cold,tt,tt_hot,tt_1v7,tt_1v9 --samples 0 -j $(JOBS) --out build/sweeps/vips-dac-temperature

clean:
	rm -rf build spec
