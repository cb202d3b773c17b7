# kilnull: simulation and checks

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test check clean

# the whole slice at typical
sim:
	$(SIGNOFF) sim signoff/kilnull.toml slice --corner tt

# measurement script tests
test:
	tclsh tests/run.tcl

# what CI runs
check: test
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
