# ============================================================================
# Makefile  Jiant benches, tests and sign-off
# ============================================================================

CONFIG  := signoff/jiant.toml
CONFIGS := signoff/jiant.toml signoff/jiant_core.toml
BENCHES := ac noise wake rewake leak function cmfb startup model
CORNERS := typical slow fast
RUN     := build/signoff/jiant
MERGED  := build/merged/lnta_core.spice
JOBS    ?= 8

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all typical check test signoff layout merged picture op crossed lock clean results model-params plots datasheet characteristics baseband-curve

all: typical

# Every bench at the typical corner in one call, so that they share the
# cores, then the whole table with misses marked. The exit status of the
# run is kept until the table has been printed.
TYPICAL := build/signoff/jiant.typical
typical: merged
	@status=0; \
	signoff sim $(CONFIG) $(BENCHES) op --corner typical -j $(JOBS) --out $(TYPICAL) || status=$$?; \
	echo; tclsh tools/results_table.tcl $(TYPICAL)/spec/values.csv signoff/jiant.limits.toml signoff/jiant.toml || exit 1; \
	exit $$status

# What CI runs
check: test signoff

test:
	tclsh tests/run_cases.tcl

# Every configuration runs, and the target fails if any of them failed
signoff: merged
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The drawn core, from its script. Magic exits cleanly even when the script
# stops on an error, so the GDS is removed first and must come back. The
# merged netlist of an older layout goes with it.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/lnta_core.gds build/extracted/lnta_core.spice $(MERGED)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lnta_core.tcl \
		< /dev/null > build/layout/lnta_core.log 2>&1
	@test -s build/layout/lnta_core.gds || { tail -20 build/layout/lnta_core.log; exit 1; }

# The netlist that sign-off simulates: signoff's extraction of the drawn
# core, matched to the schematic, with each device's gate fingers merged
# per schematic instance
merged: layout
	@mkdir -p build/merged
	signoff extract layout/extract.toml lnta_core
	tclsh tools/merge_fingers.tcl build/extracted/lnta_core.spice cells/lnta_core.sp $(MERGED)

# Saturation margin of every core device, and of the bias and amplifier
# devices that set currents, at each corner. A missed row does not stop the
# record; a run that printed no margins does.
op: merged
	@mkdir -p build
	@{ echo "# make op on commit $$(git rev-parse --short HEAD): signoff sim $(CONFIG) op, no mismatch, core extracted, other blocks schematic, Vds - Vdsat in mV"; \
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) op --corner $$corner --samples 0 -j 1 --out build/signoff/jiant.op.$$corner > build/op_$$corner.log; \
		log=build/signoff/jiant.op.$$corner/spec/op/$$corner/run.log; \
		grep -q "^sat_margin_mv = " $$log || { echo "make op: no margins at $$corner" >&2; exit 1; }; \
		printf 'op %s:' $$corner; \
		awk '/^[a-z_0-9]+ = [-+0-9.e]+$$/ {printf " %s=%.1f", $$1, $$3}' $$log; echo; \
	done; } > build/op_margins.txt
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

# Every binding row's bench once at six crossings of the specification's
# ranges that no locked corner covers, all with slow or fast transistors;
# the figures go to doc/crossed_corners.txt
crossed: merged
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

# Characteristics for integration at the three corners, written into the
# datasheet's table. The p1db runs sweep the tone's source amplitude, so they
# go to a run folder of their own. Each p1db run is about 30000 steps, 2 to
# 4 minutes on the merged netlist.
CHARACTERISTICS  := build/signoff/jiant.characteristics
COMPRESSION      := build/signoff/jiant.compression
P1DB_AMPLITUDES  ?= 0.02,0.04,0.063,0.1,0.14,0.18,0.25,0.35,0.5
P1DB_CORNERS     ?= typical,slow,fast
CHARACTERISTICS_JOBS ?= 8
characteristics: merged
	signoff sim $(CONFIG) ports psrr --corner typical,slow,fast --samples 0 \
		-j $(CHARACTERISTICS_JOBS) --out $(CHARACTERISTICS)
	signoff sim $(CONFIG) p1db --corner $(P1DB_CORNERS) --samples 0 --at amp=$(P1DB_AMPLITUDES) \
		-j $(CHARACTERISTICS_JOBS) --out $(COMPRESSION)
	tclsh tools/characteristics.tcl --datasheet doc/datasheet.rst --p1db-corners $(P1DB_CORNERS) \
		$(CHARACTERISTICS) $(COMPRESSION)

# Application curve: Gm through the switching mixer against rbb at typical,
# with the static Gm at 510 MHz from a psrr run beside it.
BASEBAND      := build/signoff/jiant.baseband
RBB_VALUES    := 3,10,30,100,300,1000
BASEBAND_JOBS ?= 6
baseband-curve: merged
	signoff sim $(CONFIG) rbb --corner typical --samples 0 --at rbb=$(RBB_VALUES) \
		-j $(BASEBAND_JOBS) --out $(BASEBAND)
	signoff sim $(CONFIG) psrr --corner typical --samples 0 --out $(BASEBAND).reference
	tclsh tools/baseband_curve.tcl $(if $(LABEL),--label "$(LABEL)") --datasheet doc/datasheet.rst doc/plots $(BASEBAND) $(BASEBAND).reference
