PYTHON ?= python3
LINEARITY_OUT ?= build/linearity
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout test test-python test-rtl signoff system ci gmid clean crossings operating plots linearity tdnoise

all: rtl layout

rtl: build/rtl/pf_cal

# the drawn core
layout:
	$(PYTHON) layout/core.py

build/rtl/pf_cal: rtl/pf_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/pf_cal_tb
	vvp -n build/rtl/pf_cal_tb | tee build/rtl/pf_cal_tb.log
	grep -q '^PASS$$' build/rtl/pf_cal_tb.log

build/rtl/pf_cal_tb: rtl/pf_cal.sv tests/rtl/pf_cal_tb.sv tests/rtl/pf_cal_model.svh
	mkdir -p build/rtl
	iverilog -g2012 -I tests/rtl -o $@ rtl/pf_cal.sv tests/rtl/pf_cal_tb.sv

# the main job: power-up, calibration and conversion at typical
system: rtl layout
	signoff sim signoff/puck_fold.toml system --corner tt
	@$(PYTHON) -m benches.views signoff/puck_fold.toml

signoff: rtl layout
	@for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
		tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

ci: rtl test signoff

gmid:
	$(PYTHON) gmid/gmid.py

clean:
	rm -rf build

# each block's shortest bench at the crossings of the ranges, outside CI; writes crossings/results.md
crossings: rtl layout
	$(PYTHON) -m crossings.run

# band edges, lo level and IREF on transistors, outside CI; writes operating/results.md
operating: rtl layout
	$(PYTHON) -m operating.run

# the datasheet's curves from the spec folder of a sign-off run (matplotlib, outside CI)
RUN ?= build/signoff/puck_fold/spec
plots:
	PYTHONPATH=. $(PYTHON) doc/plot_datasheet.py $(RUN)

# two-tone IIP3, compression and blocking on the whole mixer at tt beside the model, outside CI; writes linearity/results.md
linearity: layout
	$(PYTHON) -m linearity.run $(LINEARITY_OUT)

# the LO chain's noise groups in seeded transients of the whole mixer at tt beside the NF estimate, outside CI; writes tdnoise/results.md
tdnoise: rtl layout
	$(PYTHON) -m tdnoise.run
