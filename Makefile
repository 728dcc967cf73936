CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/meagate.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
B ?= edge
C ?= tt

.PHONY: all build layout sim test pytest signoff bench pending clean

all: build

# LOGIC
build: build/rtl/trim_sar.vvp layout

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# LAYOUT
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/pixel.py

# MAIN JOB
sim: build
	signoff sim $(CONFIG) top_typ --corner tt

bench: build
	signoff sim $(CONFIG) $(B) --corner $(C)

# CHECKS
test: pytest signoff pending

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
