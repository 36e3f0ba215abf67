CORNER ?= tt
RUNS := build/run
VENV := build/venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all bench test pytest patch-tool layout picture plots crossings tester pending clean kit-newton
.PHONY: records record-sweep record-ofdm record-vbc record-settling record-evm-floor record-twotone

all: $(PYTHON) layout
	mkdir -p $(RUNS)
	signoff sim signoff/scoutpa.toml whole --corner tt --at temp=27 --out $(RUNS)/whole > $(RUNS)/whole.log 2>&1 || (tail -20 $(RUNS)/whole.log; exit 1)
	@grep -hE '^[a-z_0-9]+ = ' $(RUNS)/whole/spec/whole/*/post.log

bench: $(PYTHON) layout
	@test -n "$(BENCH)" || (echo "usage: make bench BENCH=name [CORNER=tt|slow|fast]"; exit 2)
	signoff sim signoff/scoutpa.toml $(BENCH) --corner $(CORNER) --out $(RUNS)/$(BENCH)-$(CORNER)

$(PYTHON):
	python3 -m venv $(VENV) || (apt-get update && apt-get install -y python3-venv && python3 -m venv $(VENV))
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest matplotlib

layout: build/gds/pa_core.gds

# the drawn core must hold rule LU.b at every part of its active, which the kit's DRC deck checks per shape only
build/gds/pa_core.gds: layout/pa_core.py layout/latchup.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/pa_core.py $@
	$(KLAYOUT_PYTHON) layout/latchup.py $@ || (rm -f $@; exit 1)

picture: layout/pa_core.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/pa_core.py build/gds/pa_core.gds doc/plots/pa_core_layout.png
	$(KLAYOUT_PYTHON) layout/latchup.py build/gds/pa_core.gds || (rm -f build/gds/pa_core.gds; exit 1)

# RUN is one or more run folders of signoff run or signoff sim, in quotes
plots: $(PYTHON)
	@test -n "$(RUN)" || (echo "usage: make plots RUN=build/signoff/scoutpa"; exit 2)
	$(PYTHON) doc/plots/plots.py $(RUN)

# the two short configurations run side by side on half the cores each, then scoutpa on all of them, so
# that no core is shared; a failed one is reported, the rest still run, and the pending list is printed last
SHORT_CONFIGS := $(filter-out signoff/scoutpa.toml,$(CONFIGS))

test: $(PYTHON) layout patch-tool
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs; rm -f build/logs/*.rc; half=$$(( ($$(nproc) + 1) / 2 )); \
	sign() { \
		log=build/logs/$$(basename $$1 .toml); start=$$(date +%s); rc=0; \
		signoff run "$$@" > $$log.log 2>&1 || rc=$$?; \
		echo "signoff run $$* took $$(( $$(date +%s) - start )) s, exit $$rc" >> $$log.log; \
		echo $$rc > $$log.rc; \
	}; \
	for config in $(SHORT_CONFIGS); do sign $$config -j $$half & done; wait; \
	sign signoff/scoutpa.toml; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done
	@$(MAKE) --no-print-directory pending
	@for config in $(CONFIGS); do test "$$(cat build/logs/$$(basename $$config .toml).rc 2>/dev/null)" = 0 || exit 1; done

pytest: $(PYTHON) patch-tool
	$(PYTHON) -m pytest -q tests

# the LU.b measure's pytest test applies its planted bug with patch
patch-tool:
	@command -v patch >/dev/null || (apt-get update && apt-get install -y patch)

# each block's shortest bench at the crossings that the locked corners leave out
CROSSINGS := ss_bcs_low,ss_bcs_high,ff_wcs_low,ff_wcs_high,ff_bcs_low,ss_wcs_high
CROSSING_BENCHES := sparam quiescent replica refloop detector

crossings: $(PYTHON) layout
	mkdir -p $(RUNS)
	status=0; signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out $(RUNS)/crossings > $(RUNS)/crossings.log 2>&1 || status=$$?; cat $(RUNS)/crossings.log; exit $$status

# VPD and ITEST limits for the production tester, which tester/limits.py FOLDER prints again without simulating
tester: $(PYTHON) layout
	mkdir -p build
	status=0; signoff sim signoff/scoutpa.toml detector replica --corner tt,slow,fast -j $(or $(TESTER_JOBS),2) \
		--out build/tester > build/tester.log 2>&1 || status=$$?; cat build/tester.log; \
	$(PYTHON) tester/limits.py build/tester || status=1; exit $$status

# records too long for CI, written to doc/records with their logs; a failed run is recorded and the others still run
records:
	status=0; for record in record-sweep record-ofdm record-vbc record-settling record-evm-floor record-twotone; do \
		$(MAKE) --no-print-directory $$record || status=1; \
	done; exit $$status

record-sweep: $(PYTHON) layout
	$(PYTHON) records/fine_sweep.py

# the model fitted to the fine sweep that record-sweep left in build/run/records-sweep
record-ofdm: $(PYTHON)
	$(PYTHON) records/ofdm_record.py

record-vbc: $(PYTHON) layout
	$(PYTHON) records/vbc_range.py

# each level of a 1 dB grid held twice as long as in the compression bench, at two points
record-settling: $(PYTHON) layout
	$(PYTHON) records/settling.py

# ideal memoryless limiters through the model bench's OFDM code, no simulation
record-evm-floor: $(PYTHON)
	$(PYTHON) records/evm_floor.py

# two tones at 10 and 40 MHz of spacing on each corner, beside the model fitted to its compression bench
record-twotone: $(PYTHON) layout
	$(PYTHON) records/twotone.py

# the kit note's smallest deck three ways: as it is, with selft=0 on q4, and with both thermal nodes started at 0
KIT_NEWTON := $(RUNS)/kit-newton
kit-newton:
	@for variant in plain selft0 nodeset; do \
		folder=$(KIT_NEWTON)/$$variant; mkdir -p $$folder; cp doc/kit/hbt_cold_nan.sp $$folder/; \
		printf '.lib %s/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ\n.lib %s/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n.param selft=%s\n' \
			"$$PDK_ROOT" "$$PDK_ROOT" "$$( [ $$variant = selft0 ] && echo 0 || echo 1 )" > $$folder/kit.inc; \
		if [ $$variant = nodeset ]; then echo '.nodeset v(xq3.t)=0 v(xq4.t)=0' > $$folder/start.inc; else : > $$folder/start.inc; fi; \
		echo 'set num_threads=1' > $$folder/.spiceinit; \
		(cd $$folder && SPICE_USERINIT_DIR=. ngspice -b hbt_cold_nan.sp > run.log 2>&1); \
		echo "$$variant: $$(grep -h 'Total iterations' $$folder/run.log) $$(grep -h '^v(y)' $$folder/run.log)"; \
	done

pending:
	@echo "open items in signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
