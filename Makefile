# Ossira make targets

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/ossira.toml
TYPICAL_BENCHES := whole supply ratio psrr noise loop pins

.PHONY: sim test pytest signoff pending clean layout pictures logic flow model card steps yield unit cosim plots

# Run the whole reference at typical and print its figures
sim: layout
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Draw the bias core and the output stage; the GDS is built, never committed
layout:
	$(PYTHON_EXE) layout/bias_core.py build/gds/bias_core.gds
	$(PYTHON_EXE) layout/output_stage.py build/gds/output_stage.gds

# Picture each drawn leaf for the datasheet, naming the script and commit that drew it
pictures: layout
	@commit=$$(git describe --always --abbrev=7 --dirty); for cell in bias_core output_stage; do \
		$(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png \
			"layout/$$cell.py, commit $$commit" || exit 1; \
	done

# Compile the trim register for the co-simulation bench
cosim: build/cosim/trim_register.vvp

build/cosim/trim_register.vvp: tb/cosim_top.sv rtl/trim_reg.sv
	mkdir -p $(@D)
	iverilog -g2012 -s cosim_top -o $@ tb/cosim_top.sv rtl/trim_reg.sv

# Run the unit tests, then sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off the drawn cells and the whole reference on their extractions
# The three runs go at once, because the drawn cells' runs leave most cores
# idle; each writes its own log, printed in order once all three are done.
# Each run folder keeps the commit it was made at, which the plots name.
SIGNOFF_CONFIGS := signoff/bias_core.toml signoff/output_stage.toml $(CONFIG)

signoff: layout cosim
	@commit=$$(git describe --always --abbrev=7 --dirty); mkdir -p build/signoff; \
	echo "signoff: running $(SIGNOFF_CONFIGS) at once; their logs follow in that order"; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/signoff/$$name.status; \
		( signoff run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status ) & \
	done; wait; status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); cat build/signoff/$$name.log; \
		echo $$commit > build/signoff/$$name/commit; \
		[ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || status=1; \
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

# Trim bench with the step gain sixteen steps up and down, which no row reads,
# on the trim rows' corners and mismatch samples
steps: layout
	@commit=$$(git describe --always --abbrev=7 --dirty); \
	OSSIRA_STEP_GAIN=1 signoff sim $(CONFIG) trim --out build/steps; status=$$?; \
	echo $$commit > build/steps/commit; exit $$status

# Trim yield on the model fitted by the last sign-off run and the step gains
# of make steps (matplotlib for the plot)
yield:
	$(PYTHON) model/trim_yield.py build/signoff/ossira --steps build/steps

# One output unit alone on the mismatch set at tt, over its size (the lane's unit table)
unit:
	$(PYTHON) benches/unit.py build/unit

# Draw the datasheet plots from the last full sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/ossira

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
