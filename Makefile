# Ossira make targets

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/ossira.toml
TYPICAL_BENCHES := whole supply ratio psrr noise loop pins

.PHONY: sim test pytest signoff pending clean layout logic flow model card yield cosim plots

# Run the whole reference at typical and print its figures
sim: layout
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Draw the bias core and the output stage; the GDS is built, never committed
layout:
	$(PYTHON_EXE) layout/bias_core.py build/gds/bias_core.gds
	$(PYTHON_EXE) layout/output_stage.py build/gds/output_stage.gds

# Compile the trim register for the co-simulation bench
cosim: build/cosim/trim_register.vvp

build/cosim/trim_register.vvp: tb/cosim_top.sv rtl/trim_reg.sv
	mkdir -p $(@D)
	iverilog -g2012 -s cosim_top -o $@ tb/cosim_top.sv rtl/trim_reg.sv

# Run the unit tests, then sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off the drawn cells, then the whole reference on their extractions
signoff: layout cosim
	@status=0; for config in signoff/bias_core.toml signoff/output_stage.toml $(CONFIG); do \
		signoff run $$config || status=1; \
	done; exit $$status

# Run the trim register's testbench and reset test in Icarus
logic:
	$(PYTHON) tb/run.py

# Place and route the trim register in build/flow
flow:
	$(PYTHON) flow/run.py

# Compile the Verilog-A model for ngspice (pre_osdi build/model/ossira.osdi)
model:
	mkdir -p build/model
	openvaf model/ossira.va -o build/model/ossira.osdi

# Fit the model at typical and keep its card beside the model
card: layout
	signoff sim $(CONFIG) model --corner tt --out build/card
	cp build/card/spec/model/tt/ossira_fitted.lib model/ossira_typical.lib

# Trim yield on the model fitted by the last sign-off run (matplotlib for the plot)
yield:
	$(PYTHON) model/trim_yield.py build/signoff/ossira

# Draw the datasheet plots from the last full sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/ossira

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
