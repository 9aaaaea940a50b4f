# ------------------------------------------------------------------------------
# Makefile    dolmen-rx benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: gain test pytest gds layout signoff plots crossings corners clean

# whole receiver at the typical corner
gain:
	signoff sim signoff/dolmen_rx.toml conv_gain --corner tt

# measurement tests, the drawn core, then every configuration; the pending
# list is printed
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# drawn core: GDS from the Magic script, Magic's extraction through signoff,
# and the finger-merged netlist that the models configurations simulate
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds:
	mkdir -p build
	$(MAGIC) layout/rx_core.tcl > build/magic.log 2>&1 || { cat build/magic.log; exit 1; }
	test -s build/gds/rx_core.gds

layout: gds
	signoff extract signoff/rx_core.toml rx_core
	$(PYTHON) layout/merge_fingers.py build/extracted/rx_core.spice build/extracted/rx_core_merged.spice

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# sizing curves from fresh runs at tt, and the picture of the drawn core
plots: gds
	signoff sim signoff/dolmen_rx.toml lna_sizing --corner tt
	signoff sim signoff/dolmen_rx.toml gm_sizing --corner tt
	$(PYTHON) doc/plot_sizing.py
	$(PYTHON_EXE) doc/plot_layout.py

# each block's shortest bench once at the crossings, outside CI
CROSSINGS := $(shell sed -n 's/^name *= *"\([a-z0-9_]*_v[0-9]*_.*\)"/\1/p' signoff/crossings.toml)
BLOCK_BENCHES := s11 stability bias lo_step injector_nf lna_gain

crossings:
	@for bench in $(BLOCK_BENCHES); do \
		for corner in $(CROSSINGS); do \
			signoff sim signoff/crossings.toml $$bench --corner $$corner \
				--out build/crossings/$$bench.$$corner | head -1; \
		done; \
	done

# conversion gain and loopback at all 64 sweep corners and tt, then the
# blocks' short benches there, outside CI
corners: layout
	$(PYTHON) meas/corners.py --jobs 4
	$(PYTHON) meas/corners.py --jobs 4 --benches s11,stability,bias,injector_nf --table blocks.csv

clean:
	rm -rf build
