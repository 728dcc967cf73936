CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/meagate.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
B ?= edge
C ?= tt
CROSSED := ss_cold_high_vdd ff_hot_low_vdd ss_cold_low_passives ff_hot_high_passives
CROSSED_BENCHES := edge deadtime pixel_mc top trim

.PHONY: all build layout sim test pytest signoff bench pending crossed clean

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

# RECORDS OUTSIDE CI
crossed: build
	mkdir -p build/crossed
	for corner in $(CROSSED); do \
		( signoff sim crossed/crossed.toml $(CROSSED_BENCHES) --corner $$corner --samples 2 -j 2 \
			--out build/crossed/$$corner > build/crossed/$$corner.log 2>&1 \
			|| echo "signoff sim failed at $$corner" >> build/crossed/$$corner.log ) & \
	done; wait
	$(PYTHON) crossed/report.py build/crossed > doc/crossed_corners.md

clean:
	rm -rf build

# LOGIC RECORDS
.PHONY: trim_short_trigger sar_flow

trim_short_trigger:
	$(PYTHON) benches/trim_short_trigger.py

# LOGIC FLOW
sar_flow:
	$(PYTHON) flow/sar_flow.py

# MODEL RECORDS
# the model's block simulations at each process corner, at both supply and temperature ends and at 1.8 V 27 C
SPREAD_JOBS ?= 2
.PHONY: untrimmed_spread
untrimmed_spread: build
	rm -rf build/untrimmed_spread
	signoff sim $(CONFIG) model_blocks --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-20,85 -j $(SPREAD_JOBS) \
		--out build/untrimmed_spread/ends
	signoff sim $(CONFIG) model_blocks --corner tt,ss_cold,ff_hot --at vdd=1.8 --at temp=27 -j $(SPREAD_JOBS) \
		--out build/untrimmed_spread/middle
	$(PYTHON) benches/model.py --spread build/untrimmed_spread/ends build/untrimmed_spread/middle --runs 15 \
		> build/untrimmed_spread.md
	mv build/untrimmed_spread.md doc/untrimmed_spread.md
