# klarwideband

PYTHON ?= python3
CONFIG := signoff/klarwideband.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise p1db supply function stages decoupling model
BLOCKS := cg_stage cascode_stage follower mirror_bank decap
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all budget deps coils layout layout-png pytest sim signoff test p1db-steps crossings iip3 flatness kit-spirals touchstone datasheet-plots clean

all: sim

# Install the Python packages the project imports
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Draw the core block by block, assemble it and extract it with merged fingers,
# then draw each coil's spiral as a cell of its own and write the coil, route
# and spiral netlists from the coil table into build/coils, where the sign-off
# holds the committed copies in spice/ equal to them
# Magic can end a failed script with status 0, so each step is judged by the
# views that it must write. The coil views are named from the rows of the
# script's coil table.
COIL_VIEWS = $(shell sed -n '/^set coil_table {/,/^}/s|^ *{\([^ ]*\) .*|build/layout/coil_\1.gds|p' layout/coils.tcl)
layout:
	@rm -rf build/layout && mkdir -p build/layout
	@for script in $(BLOCKS) lna_core extract coils; do \
		echo "== layout/$$script.tcl"; \
		$(MAGIC) layout/$$script.tcl > build/layout/$$script.log 2>&1; \
		views=build/layout/$$script.gds; \
		[ $$script = extract ] && views=build/layout/lna_core.merged.spice; \
		[ $$script = coils ] && views="$(COIL_VIEWS)"; \
		test -n "$$views" || { echo "layout/$$script.tcl has no view to check"; exit 1; }; \
		for view in $$views; do \
			test -s $$view || { cat build/layout/$$script.log; echo "layout/$$script.tcl wrote no $$view"; exit 1; }; \
		done; \
		tail -n 1 build/layout/$$script.log; \
		grep "^ground path" build/layout/$$script.log || true; \
	done
	@$(PYTHON) -m model.coilnet check-pins build/layout/lna_core.log
	@$(PYTHON) -m model.coilnet build/coils

# Draw the core's picture for the documents with KLayout's Python module
PYTHON_EXE ?= python3
layout-png: layout
	@$(PYTHON_EXE) doc/plot_layout.py

pytest: deps
	$(PYTHON) -m pytest -v tests

# Run every bench at the typical corner and print the results table
# A missed row does not stop the loop, so the whole table is printed and the
# missed rows are listed after it. A bench that gives no figure fails.
sim: deps layout
	@mkdir -p build
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt > build/sim.$$bench.log 2>&1; \
		cat build/sim.$$bench.log; \
	done
	@echo "== results at tt (extracted core with the schematic of bias_ref)"
	@head -n 2 build/signoff/klarwideband.sim.sparam/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/klarwideband.sim.$$bench/spec/table.md; done
	@echo "== rows missed at tt"
	@grep -h "^row .*missed" $(foreach bench,$(BENCHES),build/sim.$(bench).log) || echo "none"
	@! grep -h "not measured\|^ERROR\|error:" $(foreach bench,$(BENCHES),build/sim.$(bench).log)

# Run the whole sign-off on each configuration; only PASS or OPEN is accepted
signoff: layout
	@mkdir -p build
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
		status=$$?; \
		cat build/$$(basename $$config .toml).signoff.log; \
		verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || exit 1 ;; \
			*) echo "$$config: verdict '$$verdict' is neither PASS nor OPEN"; exit 1 ;; \
		esac; \
	done

test: pytest signoff

# Rerun the compression bench at tt with every step twice as long
# The record run for the step-length check, outside CI: IP1dB must move less
# than 0.2 dB between the two.
STEPS_DIR := build/p1db_steps
CELLS := build/layout/lna_core.merged.spice spice/bias_ref.spice
p1db-steps: deps layout
	@for length in short long; do \
		mkdir -p $(STEPS_DIR)/$$length; \
		printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $(STEPS_DIR)/$$length/.spiceinit; \
		{ echo "* compression, $$length steps, tt"; \
		  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
		  echo ".temp 27"; echo ".param vdd=1.8"; \
		  for cell in $(CELLS); do echo ".include $(CURDIR)/$$cell"; done; \
		  tail -n +2 benches/p1db.sp | sed 's#^.include environment.spice#.include $(CURDIR)/benches/environment.spice#'; \
		} > $(STEPS_DIR)/$$length/deck.sp; \
	done
	@sed -i 's/tran 1p 6n 0 1p/tran 1p 12n 0 1p/; s/from=4n to=6n/from=10n to=12n/g' $(STEPS_DIR)/long/deck.sp
	@for length in short long; do \
		echo "== compression with $$length steps"; \
		(cd $(STEPS_DIR)/$$length && ngspice -b deck.sp > run.log 2>&1) || exit 1; \
		SIGNOFF_DIR=$(STEPS_DIR)/$$length $(PYTHON) -m measure.compression || exit 1; \
	done

# Run sparam, p1db and supply at the six crossings, outside CI
# The configuration is written from the sign-off one, with the crossings as its
# corners, and only the spec check is run, so the verdict is PARTIAL.
crossings: deps layout
	@$(PYTHON) benches/crossings.py build/crossings/crossings.toml
	@signoff run build/crossings/crossings.toml --only spec -v 2>&1 | tee build/crossings/crossings.log
	@cp build/signoff/crossings/spec/table.md build/crossings/table.md 2>/dev/null || true

# Run the model bench at every corner and read the records that only the model makes
# Both run outside CI. A failed block simulation or a missed figure stops the
# target, as in sim, and the tables go to build/records. A missed row does
# not, since signoff sim ends non-zero on it and the record must still be made.
RECORDS := build/records
MODEL_RUNS := build/signoff/klarwideband.sim.model/spec/model
iip3: deps layout
	@mkdir -p $(RECORDS)
	@echo "== model bench at every corner, high gain"
	@signoff sim $(CONFIG) model > $(RECORDS)/iip3.sim.log 2>&1 || grep -q "^row .*missed" $(RECORDS)/iip3.sim.log || { cat $(RECORDS)/iip3.sim.log; exit 1; }
	@! grep -h "not measured\|^ERROR\|error:" $(RECORDS)/iip3.sim.log
	@$(PYTHON) -m model.records iip3 $(MODEL_RUNS) | tee $(RECORDS)/iip3.md

flatness: deps layout
	@mkdir -p $(RECORDS)
	@echo "== model bench at every corner, both modes"
	@signoff sim $(CONFIG) model --at hg=0,1 > $(RECORDS)/flatness.sim.log 2>&1 || grep -q "^row .*missed" $(RECORDS)/flatness.sim.log || { cat $(RECORDS)/flatness.sim.log; exit 1; }
	@! grep -h "not measured\|^ERROR\|error:" $(RECORDS)/flatness.sim.log
	@$(PYTHON) -m model.records flatness $(MODEL_RUNS) $(RECORDS)/flatness_curves.txt | tee $(RECORDS)/flatness.md

# Compare the coil expressions with the kit's three measured spiral models
# A check of kind, outside CI: the kit's spirals are metal3 octagons, so the
# table goes to build/kit_spirals and gates nothing.
kit-spirals: deps
	@$(PYTHON) -m model.kit_spirals

# Write a Touchstone file for each corner and mode of the sparam bench
# Old files are removed first, so that a corner dropped from the configuration
# leaves no stale file behind.
TOUCHSTONE_DIR := build/touchstone
touchstone: deps layout
	@mkdir -p $(TOUCHSTONE_DIR)
	@rm -f $(TOUCHSTONE_DIR)/*.s2p
	@echo "== sparam at every corner, both modes"
	@signoff sim $(CONFIG) sparam > $(TOUCHSTONE_DIR)/sim.log 2>&1 || grep -q "^row .*missed" $(TOUCHSTONE_DIR)/sim.log || { cat $(TOUCHSTONE_DIR)/sim.log; exit 1; }
	@! grep -h "not measured\|^ERROR\|error:" $(TOUCHSTONE_DIR)/sim.log
	@$(PYTHON) -m measure.touchstone build/signoff/klarwideband.sim.sparam/spec/sparam $(TOUCHSTONE_DIR)

# Run the noise, stages and model benches at ss_hot and tabulate the budget
# Node capacitance and gain in both modes, and each group's share of the noise
# factor at 4 GHz in high gain, outside CI.
budget: deps layout
	@mkdir -p $(RECORDS)
	@for bench in noise stages; do \
		signoff sim $(CONFIG) $$bench --corner ss_hot > $(RECORDS)/budget.$$bench.log 2>&1 || grep -q "^row .*missed" $(RECORDS)/budget.$$bench.log || { cat $(RECORDS)/budget.$$bench.log; exit 1; }; \
	done
	@signoff sim $(CONFIG) model --corner ss_hot --at hg=0,1 > $(RECORDS)/budget.model.log 2>&1 || grep -q "^row .*missed" $(RECORDS)/budget.model.log || { cat $(RECORDS)/budget.model.log; exit 1; }
	@! grep -h "not measured\|^ERROR\|error:" $(RECORDS)/budget.*.log
	@$(PYTHON) -m model.budget ss_hot | tee $(RECORDS)/budget.txt

# Write the coil, route and spiral netlists from the coil table into spice/
coils:
	@$(PYTHON) -m model.coilnet

# Draw the datasheet curves from the last sign-off run, and the floorplan
datasheet-plots: deps
	@$(PYTHON) doc/plot_datasheet.py
	@$(PYTHON) doc/plot_floorplan.py

clean:
	rm -rf build spec
