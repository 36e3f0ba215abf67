CORNER ?= tt
RUNS := build/run
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all bench test pytest pending clean

all:
	mkdir -p $(RUNS)
	benches/run_deck.sh benches/whole.sp $(RUNS)/whole-$(CORNER) $(CORNER) > $(RUNS)/whole-$(CORNER).log 2>&1 || (tail -20 $(RUNS)/whole-$(CORNER).log; exit 1)
	cd measure && $(PYTHON) whole.py ../$(RUNS)/whole-$(CORNER)

bench:
	@test -n "$(BENCH)" || (echo "usage: make bench BENCH=name [CORNER=tt|slow|fast]"; exit 2)
	mkdir -p $(RUNS)
	benches/run_deck.sh benches/$(BENCH).sp $(RUNS)/$(BENCH)-$(CORNER) $(CORNER) > $(RUNS)/$(BENCH)-$(CORNER).log 2>&1 || (tail -20 $(RUNS)/$(BENCH)-$(CORNER).log; exit 1)
	@grep -E '^[a-z_0-9]+ += +[-+0-9.eE]+$$' $(RUNS)/$(BENCH)-$(CORNER).log || true
	@if [ -f measure/$(BENCH).py ]; then $(PYTHON) measure/$(BENCH).py $(RUNS)/$(BENCH)-$(CORNER); fi

test:
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items in signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
