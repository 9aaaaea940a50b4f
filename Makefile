# ------------------------------------------------------------------------------
# Makefile    dolmen-rx benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: gain test pytest signoff plots clean

# whole receiver at the typical corner
gain:
	signoff sim signoff/dolmen_rx.toml conv_gain --corner tt

# measurement tests, then every configuration; the pending list is printed
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# datasheet curves from the last sizing runs at tt
plots:
	signoff sim signoff/dolmen_rx.toml lna_sizing --corner tt
	signoff sim signoff/dolmen_rx.toml gm_sizing --corner tt
	$(PYTHON) doc/plot_sizing.py

clean:
	rm -rf build
