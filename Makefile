# OVERT: characterise, merge, test and sign off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
OVERT := $(BIN)/overt
JOBS ?= $(shell nproc)
CONFIGS := signoff/sky130hd.toml signoff/sky130hd-ss.toml signoff/ihp-sg13g2.toml signoff/asap7.toml

.PHONY: all characterise merge test unit checks signoff report pending bench clean

all: characterise

# Install the package and its test tools into a local environment
$(OVERT): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Characterise the default corners and cells
characterise: $(OVERT)
	$(OVERT) run --jobs $(JOBS)

# Merge one library per corner from the per-cell files again and rewrite its report (overt run does both itself)
merge: $(OVERT)
	$(OVERT) merge

test: unit all signoff report checks pending

unit: $(OVERT)
	$(BIN)/pytest -v tests --ignore=tests/built

# After-build checks: second simulations of written figures, the stored-state start, clear levels, simulator options and the STA read order
checks: $(OVERT)
	$(BIN)/pytest -v tests/built

# Run every sign-off configuration whole; SIGNOFF FAIL or ERROR stops the build
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Add the errors against the kit to the corner reports, from signoff's reports and both Liberty files
report: $(OVERT)
	$(OVERT) report

# Characterise the default corners and cells from an empty cache and print the cost of each step
bench: $(OVERT)
	$(OVERT) bench --jobs $(JOBS)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
