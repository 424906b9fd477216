# klarwideband

PYTHON ?= python3
CONFIG := signoff/klarwideband.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise p1db supply function

.PHONY: all deps pytest sim signoff test clean

all: sim

# Install the Python packages the project imports
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -v tests

# Run every bench at the typical corner and print the results table
sim:
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Run the whole sign-off on each configuration; only PASS or OPEN is accepted
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
		status=$$?; \
		cat build/$$(basename $$config .toml).signoff.log; \
		verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"|"SIGNOFF OPEN") [ $$status -eq 0 ] || exit 1 ;; \
			*) echo "$$config: verdict '$$verdict' is neither PASS nor OPEN"; exit 1 ;; \
		esac; \
	done

test: pytest signoff

clean:
	rm -rf build spec
