# ============================================================================
# Makefile  Jiant benches, tests and sign-off
# ============================================================================

CONFIG  := signoff/jiant.toml
CONFIGS := signoff/jiant.toml signoff/jiant_core.toml
BENCHES := ac noise wake leak function cmfb startup model
CORNERS := typical slow fast
RUN     := build/signoff/jiant

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all typical check test signoff layout picture op crossed lock clean results model-params plots datasheet

all: typical

# Every bench at the typical corner, then the results table
typical: layout
	@for bench in $(BENCHES) op; do \
		rm -rf build/signoff/jiant.sim.$$bench; \
		signoff sim $(CONFIG) $$bench --corner typical || exit 1; \
	done
	@{ echo "row,where,value,unit,netlist"; \
	  for bench in $(BENCHES) op; do tail -n +2 build/signoff/jiant.sim.$$bench/spec/values.csv || exit 1; done; \
	} > build/typical_values.csv
	@tclsh tools/results_table.tcl build/typical_values.csv signoff/jiant.limits.toml signoff/jiant.toml

# What CI runs
check: test layout signoff

test:
	tclsh tests/run_cases.tcl

# Every configuration runs, and the target fails if any of them failed
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The drawn core, from its script. Magic exits cleanly even when the script
# stops on an error, so the GDS is removed first and must come back.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/lnta_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lnta_core.tcl \
		< /dev/null > build/layout/lnta_core.log 2>&1
	@test -s build/layout/lnta_core.gds || { tail -20 build/layout/lnta_core.log; exit 1; }

# Saturation margin of every core device at each corner
op: layout
	@mkdir -p build
	@echo "# make op: signoff sim $(CONFIG) op, core extracted, Vds - Vdsat in mV" > build/op_margins.txt
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) op --corner $$corner --samples 0 > build/op_$$corner.log || exit 1; \
		grep "^op $$corner:" build/op_$$corner.log >> build/op_margins.txt || exit 1; \
	done
	@mv build/op_margins.txt doc/op_margins.txt
	@cat doc/op_margins.txt

# Picture of the drawn core for the documents
picture: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/lnta_core.gds doc/lnta_core_layout.png 1000

lock:
	signoff lock

clean:
	rm -rf build

# README table from the last sign-off run
results:
	tclsh tools/results_table.tcl --readme README.md $(RUN)/spec/values.csv \
		signoff/jiant.limits.toml signoff/jiant.toml

# Each block's shortest bench once at the crossings of the specification's
# ranges that no locked corner covers; the figures go to doc/crossed_corners.txt
crossed: layout
	tools/crossed.sh doc/crossed_corners.txt

# Model parameters of each corner from the last sign-off run
model-params:
	@for corner in $(CORNERS); do \
		test -s $(RUN)/spec/model/$$corner/lnta.params || { echo "no fitted parameters for $$corner in $(RUN)"; exit 1; }; \
		cp $(RUN)/spec/model/$$corner/lnta.params model/params/$$corner.params; \
	done

# Datasheet curves from the model bench's transistor runs of the last
# sign-off run; LABEL names that run on the plots
plots:
	tclsh tools/datasheet_plots.tcl $(RUN) doc/plots $(if $(LABEL),"$(LABEL)")

# Datasheet tables and the parameters they show, all from the last sign-off run
datasheet: model-params
	tclsh tools/results_table.tcl --datasheet doc/datasheet.rst $(RUN)/spec/values.csv \
		signoff/jiant.limits.toml signoff/jiant.toml
	tclsh tools/model_table.tcl doc/datasheet.rst model/params
