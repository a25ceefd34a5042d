# Ossira make targets

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/ossira.toml
TYPICAL_BENCHES := whole supply ratio psrr noise loop

.PHONY: sim test pytest signoff pending clean layout plots

# Run the whole reference at typical and print its figures
sim: layout
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Draw the bias core; the GDS is built, never committed
layout:
	$(PYTHON_EXE) layout/bias_core.py build/gds/bias_core.gds

# Run the unit tests, then sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off the drawn core, then the whole reference on its extraction
signoff: layout
	@status=0; for config in signoff/bias_core.toml $(CONFIG); do \
		signoff run $$config || status=1; \
	done; exit $$status

# Draw the datasheet plots from the last full sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/ossira

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
