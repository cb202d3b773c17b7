# kilnull: simulation and checks

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# blocks drawn by a Magic script in layout/
DRAWN := kilnull_correlator kilnull_integrator_ota kilnull_integrator_network
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: sim test layout merged pictures crossed sweeps datasheet check clean
.SECONDARY:

# the whole slice at typical
sim: merged
	$(SIGNOFF) sim signoff/kilnull.toml slice --corner tt

# measurement script tests
test:
	tclsh tests/run.tcl

# drawn blocks
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl ip/%.spice
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "$@ was not written"; exit 1; }

# Magic's extraction of each drawn cell, and the same with the fingers of each
# transistor merged, which the slice benches simulate
config_of = $(if $(filter kilnull_integrator_%,$1),signoff/kilnull_integrator.toml,signoff/$1.toml)
merged: $(DRAWN:%=build/merged/%.spice)

build/extracted/%.spice: build/layout/%.gds
	$(SIGNOFF) extract $(call config_of,$*) $* --to build/extracted --out build/extract/$*

build/merged/%.spice: build/extracted/%.spice layout/merge.tcl
	@mkdir -p build/merged
	tclsh layout/merge.tcl $< $@

# layout pictures for the documents; the integrator's two cells share one
pictures: doc/kilnull_correlator.png doc/kilnull_integrator.png

doc/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $*

doc/kilnull_integrator.png: build/layout/kilnull_integrator_ota.gds build/layout/kilnull_integrator_network.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py kilnull_integrator kilnull_integrator_ota kilnull_integrator_network

# each block's shortest bench at the crossed corners, outside CI
crossed: merged
	$(SIGNOFF) sim signoff/crossed/kilnull_crossed.toml vga tia_loop integrator_loop correlator integrator startup --out build/crossed

# README results, plots and datasheet from the last signoff runs of
# signoff/kilnull.toml and signoff/kilnull_desired.toml
PLOTS_PYTHON := build/venv-plots/bin/python

datasheet: merged
	$(SIGNOFF) sim signoff/datasheet/kilnull_datasheet.toml noise_spectrum --corner tt --samples 0 --out build/datasheet
	tclsh doc/results.tcl
	@$(PLOTS_PYTHON) -c "import matplotlib" 2>/dev/null || { python3 -m venv build/venv-plots && $(PLOTS_PYTHON) -m pip install matplotlib; }
	$(PLOTS_PYTHON) doc/plots.py
	tclsh doc/datasheet.tcl

# the model's long sweeps at every corner, from the last signoff run's
# parameters, outside CI
sweeps:
	tclsh model/sweeps.tcl

# what CI runs
# The tests and the configurations run side by side. The slice configuration
# takes every core, the desired-tone configuration one core for each of its
# three runs, which last about 10 minutes and so start at once, and each drawn
# block's configuration one. Three times as many runs as cores had cost a
# quarter more CPU time. The tests and the drawn blocks' configurations run
# at a lower priority, so that they take less from the slice configuration's
# first runs and more of the cores that it leaves idle at its end (Simulation
# settings, section Order of the runs). At niceness 5 they still end well
# inside the slice's run, although their tools wait: in the clean-clone run of
# commit ccfba93 the correlator's DRC took 713 s against 66 s at normal
# priority, and that configuration ended after 15 minutes.
SLICE_JOBS := $(shell nproc)
LOW := nice -n 5

check:
	$(MAKE) -j3 merged
	@status=0; \
	mkdir -p build/check; rm -f build/check/*.status; \
	{ $(LOW) tclsh tests/run.tcl >build/check/tests.log 2>&1; echo $$? >build/check/tests.status; } & \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in \
		kilnull) jobs=$(SLICE_JOBS); low=;; \
		kilnull_desired) jobs=3; low=;; \
		*) jobs=1; low="$(LOW)";; \
		esac; \
		{ $$low $(SIGNOFF) run -j $$jobs $$config >build/check/$$name.log 2>&1; echo $$? >build/check/$$name.status; } & \
	done; \
	wait; \
	echo "== tests"; \
	cat build/check/tests.log; \
	test "$$(cat build/check/tests.status 2>/dev/null)" = 0 || status=1; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
