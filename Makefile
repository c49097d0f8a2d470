# VGA channel: benches, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: ac build layout layout-png test census sim-% clean

# main job: the ac bench at typical
ac: build
	$(SIGNOFF) sim signoff/vga.toml ac --corner tt --samples 0

# generated sources are rebuilt and must equal the committed ones
build: layout
	$(PYTHON) tools/dac_taps.py tools/dac_share_tt.txt --span 0.248 --check ip/dac.spice

# drawn core, build/layout/core.gds from the Magic script
# The folder is emptied first because Magic would load and add to an old core.mag.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s build/layout/core.gds || { echo "layout: no core.gds written"; exit 1; }

# picture of the drawn core for the docs, with KLayout's Python module
layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/core.gds doc/core_layout.png 600

test: build
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	$(MAKE) --no-print-directory census

# device census of the netlists that the sign-off run simulated at tt
census:
	@for bench in ac p1db noise tran; do \
		echo "== census of the $$bench bench"; \
		$(PYTHON) tools/census.py build/signoff/vga/spec/$$bench/tt/run.sp build/signoff/vga/spec/$$bench/tt/cells.spice || exit 1; \
	done

# one bench at one corner, e.g. make sim-tran CORNER=ss_cold
CORNER ?= tt
sim-%: build
	$(SIGNOFF) sim signoff/vga.toml $* --corner $(CORNER)

clean:
	rm -rf build spec
