# Ossira make targets

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/ossira.toml
TYPICAL_BENCHES := whole supply ratio psrr noise loop

.PHONY: sim test pytest signoff pending clean layout

# Run the whole reference at typical and print its figures
sim:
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

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
