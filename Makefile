# VGA channel: benches, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: ac build test census sim-% crossed cold-mismatch clean

# main job: the ac bench at typical
ac: build
	$(SIGNOFF) sim signoff/vga.toml ac --corner tt --samples 0

# generated sources are rebuilt and must equal the committed ones
build:
	$(PYTHON) tools/dac_taps.py tools/dac_share_tt.txt --span 0.248 --check ip/dac.spice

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

cold-mismatch: build
	$(SIGNOFF) sim sweeps/cold_mismatch.toml ac --corner ss_cold,ff_cold -j $(JOBS) --out build/sweeps/cold-mismatch

clean:
	rm -rf build spec
