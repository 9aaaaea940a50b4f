# ------------------------------------------------------------------------------
# Makefile    dolmen-rx benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: gain test pytest gds layout signoff plots crossings corners model_corners clean
.PHONY: two_tone mode_change constant_current datasheet_plots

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

# datasheet curves from fresh runs, outside CI; the noise shares and the
# characteristics tables read the last signoff run of every configuration
datasheet_plots: layout
	signoff sim signoff/dolmen_rx.toml s11 --corner tt,ss_cold,ss_hot,ff_cold -j 1 --out build/s11
	$(PYTHON) doc/plot_s11.py build/s11 doc/s11.png
	$(PYTHON) meas/gain_frequency.py --jobs 2 --runs build/gain_frequency
	$(PYTHON) doc/plot_gain_frequency.py build/gain_frequency/gain_frequency.csv doc/gain_frequency.png
	$(PYTHON) doc/plot_noise_shares.py
	$(PYTHON) doc/characteristics.py

# each block's shortest bench once at the crossings, outside CI
CROSSINGS := $(shell sed -n 's/^name *= *"\([a-z0-9_]*_v[0-9]*_.*\)"/\1/p' signoff/crossings.toml)
BLOCK_BENCHES := s11 stability bias lo_step injector_nf lna_gain device_voltage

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
	$(PYTHON) meas/corners.py --jobs 4 --benches s11,stability,bias,injector_nf,device_voltage --table blocks.csv

# the model's noise figure, IIP3 and gain error at all 64 sweep corners and tt,
# outside CI
model_corners: layout
	$(PYTHON) meas/corners.py --source signoff/dolmen_rx.toml --benches model --out build/corners_model --table model.csv --jobs 4

# two equal tones at -30 and -40 dBm each, and one tone at -30 dBm for the
# floor at the product lines, at tt and a second corner, outside CI
TWO_TONE_CORNER ?= ss_hot
TWO_TONE_EMFS   := 20m 6.3246m
TWO_TONE_SINGLE := 20m
TWO_TONE_PLAN   := --tones 2.451e9 2.452e9 --lo 2.449e9
TWO_TONE_READ   := $(TWO_TONE_PLAN) --start 800e-9 --stop 2800e-9

two_tone:
	rm -rf build/two_tone
	mkdir -p build/two_tone
	@for corner in tt $(TWO_TONE_CORNER); do \
		for level in $(TWO_TONE_EMFS) single; do \
			if [ $$level = single ]; then \
				at="--at rf_emf=$(TWO_TONE_SINGLE) --at rf2_emf=0"; \
			else \
				at="--at rf_emf=$$level"; \
			fi; \
			out=build/two_tone/$$corner.$$level; \
			/usr/bin/time -a -o build/two_tone/cpu.txt -f "$$corner $$level %U s user %S s system" \
				signoff sim signoff/dolmen_rx.toml two_tone --corner $$corner -j 1 $$at --out $$out \
				|| exit 1; \
			$(PYTHON) meas/two_tone.py $$out/spec/two_tone/*/two_tone.txt $(TWO_TONE_READ) \
				--table build/two_tone/two_tone.csv build/two_tone/one_tone.csv --corner $$corner \
				> /dev/null || exit 1; \
		done; \
	done
	cat build/two_tone/cpu.txt build/two_tone/two_tone.csv build/two_tone/one_tone.csv
	$(PYTHON) meas/two_tone.py --split build/two_tone/two_tone.csv build/two_tone/orders.csv $(TWO_TONE_PLAN)
	$(PYTHON) doc/plot_two_tone.py build/two_tone/two_tone.csv doc/two_tone.png

# IF settling after test_mon and then test_loop rise, at tt and at ff_cold,
# where the monitor change settled slowest of the four corners, outside CI
MODE_CHANGE_CORNERS ?= tt ff_cold

mode_change:
	rm -rf build/mode_change
	mkdir -p build/mode_change
	@for corner in $(MODE_CHANGE_CORNERS); do \
		/usr/bin/time -a -o build/mode_change/cpu.txt -f "$$corner %U s user %S s system" \
			signoff sim signoff/dolmen_rx.toml mode_change --corner $$corner -j 1 \
			--out build/mode_change/$$corner || exit 1; \
	done
	cat build/mode_change/cpu.txt

# conversion gain, LO swing and M3 headroom at the four corners, and power at
# tt, with a constant 100 uA reference and with the PTAT one, outside CI.
# signoff sim exits 1 when a row is missed, which the constant reference may
# do, so the table's script is the check: it fails on any missing figure.
CONSTANT_CURRENT_CORNERS := tt ss_cold ss_hot ff_cold

constant_current:
	rm -rf build/constant_current
	mkdir -p build/constant_current
	@for reference in constant ptat; do \
		if [ $$reference = constant ]; then at="--at iref_ptat=0"; else at=""; fi; \
		out=build/constant_current/$$reference; \
		/usr/bin/time -a -o build/constant_current/cpu.txt -f "$$reference conv_gain %U s user %S s system" \
			signoff sim signoff/dolmen_rx.toml conv_gain -j 2 $$at --out $$out/conv_gain \
			--corner $$(echo $(CONSTANT_CURRENT_CORNERS) | tr ' ' ',') || true; \
		/usr/bin/time -a -o build/constant_current/cpu.txt -f "$$reference power %U s user %S s system" \
			signoff sim signoff/dolmen_rx.toml power --corner tt -j 1 $$at --out $$out/power || true; \
	done
	cat build/constant_current/cpu.txt
	$(PYTHON) meas/constant_current.py build/constant_current --corners $(CONSTANT_CURRENT_CORNERS) \
		--table build/constant_current/table.csv

clean:
	rm -rf build
