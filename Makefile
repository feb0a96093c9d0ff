MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG = signoff/quickstart_xo.toml
# ngspice runs at once for the supply currents; empty means one a processor.
JOBS ?=

.PHONY: all environment build netlists layout extraction size supply analyse plot-rn bands power pierce startup trim trim-segments signoff unit test clean

all: build

# PYTHON
# The tool runs from its own environment in .venv, made on first use. A PYTHON given from outside
# is taken as set up already, and no environment is made for it.
VENV = .venv
PYTHON ?= $(VENV)/bin/python

ifeq ($(PYTHON),$(VENV)/bin/python)
ENVIRONMENT = $(VENV)/installed

# signoff's post steps call python3, so the environment stands first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif

environment: $(VENV)/installed

# The stamp is a copy of pyproject.toml. The fault builds run make -B, which remakes every target,
# so the recipe installs only when the copy differs.
$(VENV)/installed: pyproject.toml
	if cmp -s pyproject.toml $@; then \
		touch $@; \
	else \
		python3 -m venv $(VENV) && \
		$(VENV)/bin/python -m pip install -q --upgrade pip && \
		$(VENV)/bin/python -m pip install -q -e '.[test,plot]' && \
		cp pyproject.toml $@; \
	fi

build: netlists layout extraction

# NETLISTS AND SIZES
netlists: build/spice/xo_core.spice build/spice/chirp_gen.spice

build/spice/xo_core.spice build/spice/chirp_gen.spice &: design/sizing.toml cells/xo_core.spice.in cells/chirp_gen.spice.in $(wildcard spawn_kick/*.py) | $(ENVIRONMENT)
	$(PYTHON) -m spawn_kick netlist

# LAYOUT AND LEF
# Old views are removed first, since Magic can exit 0 without writing, and a fault's build
# must never be judged on the views of the clean design.
layout: build/gds/xo_core.gds

build/gds/xo_core.gds: build/spice/xo_core.spice layout/xo_core.tcl
	mkdir -p build/gds build/lef build/magic
	rm -f build/gds/xo_core.gds build/lef/xo_core.lef
	$(MAGIC) layout/xo_core.tcl </dev/null > build/magic/xo_core.log 2>&1 || { tail -n 30 build/magic/xo_core.log; exit 1; }
	test -s build/gds/xo_core.gds && test -s build/lef/xo_core.lef

# EXTRACTION FOR SIMULATION
extraction: build/pex/xo_core.spice

# The inner nodes of the wiring are eliminated after the merge. The DC resistance between kept nodes
# stays exact, and transients run about ten times faster than on the full network.
build/pex/xo_core.spice: build/gds/xo_core.gds layout/extract_xo_core.tcl $(wildcard spawn_kick/*.py) | $(ENVIRONMENT)
	rm -f build/pex/xo_core.flat.spice build/pex/xo_core.merged.spice $@
	$(MAGIC) layout/extract_xo_core.tcl </dev/null > build/magic/extract_xo_core.log 2>&1 || { tail -n 30 build/magic/extract_xo_core.log; exit 1; }
	$(PYTHON) -m spawn_kick merge build/pex/xo_core.flat.spice build/pex/xo_core.merged.spice --cell xo_core_flat --name xo_core
	$(PYTHON) -m spawn_kick reduce build/pex/xo_core.merged.spice $@ --cell xo_core

# SIZING
# The study on the schematic, then its candidates in order of power until one draws and holds the
# trim_step row on its own extraction, since neither shows on the schematic. The band codes are then
# searched again at every band edge on both extractions, and the views built again with those codes.
# A study in SIZE_STORAGE resumes where it stopped. It runs outside CI.
SIZE_TRIALS ?= 224
SIZE_RANKS ?= 8
SIZE_STORAGE ?= sqlite:///runs/size.db
SIZE = $(PYTHON) -m spawn_kick size --trials $(SIZE_TRIALS) --storage $(SIZE_STORAGE) $(if $(JOBS),--jobs $(JOBS))

size: netlists $(ENVIRONMENT)
	$(SIZE)
	rank=1; until $(MAKE) build && $(PYTHON) -m spawn_kick trim $(if $(JOBS),--jobs $(JOBS)); do \
		rank=$$((rank + 1)); \
		if [ $$rank -gt $(SIZE_RANKS) ]; then echo "make size: none of the first $(SIZE_RANKS) candidates draws and holds trim_step" >&2; exit 1; fi; \
		$(SIZE) --rank $$rank || exit 1; \
	done
	$(MAKE) build/extracted/xo_core.spice
	$(PYTHON) -m spawn_kick bands --search --set-codes --netlist ours=build/pex/xo_core.spice \
		--netlist signoff=build/extracted/xo_core.spice --edges \
		--out build/size/bands.csv --runs build/runs/size-bands $(if $(JOBS),--jobs $(JOBS))
	$(MAKE) build

# SUPPLY RAILS
# Segment currents at every point of the limits, then current density and IR drop on the built layout.
supply: build $(ENVIRONMENT)
	$(PYTHON) -m spawn_kick currents $(if $(JOBS),--jobs $(JOBS))
	$(PYTHON) -m spawn_kick supply

# START-UP ANALYSIS
# The analysis of the stated crystal, then equation (2) against the rn bench on the schematic.
analyse: netlists $(ENVIRONMENT)
	$(PYTHON) -m spawn_kick analyse
	$(PYTHON) -m spawn_kick twoport $(if $(JOBS),--jobs $(JOBS))

# The plot of |R_N| against gm in doc/.
plot-rn: netlists $(ENVIRONMENT)
	$(PYTHON) -m spawn_kick plot-rn $(if $(JOBS),--jobs $(JOBS))

# SUPPLY BANDS
# The allowance at every band's edges and middle on our extraction and on signoff's own with wire
# resistance, outside CI. It took 11 minutes on eight processors and writes doc/xo_core_bands.csv.
# BAND_TEMPS adds temperatures between the limits' own.
BAND_TEMPS ?= -30 0 27 85 125

build/extracted/xo_core.spice: build/gds/xo_core.gds
	sed 's|^extracted = "build/pex/xo_core.spice"$$|parasitics = "rc"|' $(CONFIG) > build/quickstart_xo_rc.toml
	grep -q '^parasitics = "rc"$$' build/quickstart_xo_rc.toml
	signoff extract build/quickstart_xo_rc.toml xo_core

bands: build build/extracted/xo_core.spice $(ENVIRONMENT)
	$(PYTHON) -m spawn_kick bands --netlist ours=build/pex/xo_core.spice --netlist signoff=build/extracted/xo_core.spice \
		$(foreach temp,$(BAND_TEMPS),--temp $(temp)) $(if $(JOBS),--jobs $(JOBS))

# STEADY STATE
# The power bench at every point of the limits, with R_N read at four fractions of the steady current,
# outside CI. It writes doc/xo_core_power.csv.
power: build $(ENVIRONMENT)
	$(PYTHON) -m spawn_kick power --probes $(if $(JOBS),--jobs $(JOBS))

# PLAIN PIERCE START-UP
# The pierce bench's envelope growth at the default code against the rn bench's |R_N|, and the start-up
# that each gives through equation (1), at tt. runs/pierce_full.py runs the whole start-up once.
pierce: build $(ENVIRONMENT)
	$(PYTHON) -m spawn_kick pierce $(if $(JOBS),--jobs $(JOBS))

# START-UP
# signoff's startup bench at every point of the limits and at tt's own point, and its spread bench at
# each corner, outside CI. They write doc/startup.csv and the plot of the typical wake-up in doc/.
STARTUP_RUNS = build/startup
startup: build $(ENVIRONMENT)
	rm -rf $(STARTUP_RUNS)
	signoff sim $(CONFIG) startup --corner tt,ss,ff --at vdd=1.2,1.8 --at temp=-30,125 --out $(STARTUP_RUNS)/points
	signoff sim $(CONFIG) startup --corner tt --out $(STARTUP_RUNS)/typical
	signoff sim $(CONFIG) spread --corner tt,ss,ff --out $(STARTUP_RUNS)/spread
	$(PYTHON) -m spawn_kick startup-table $(STARTUP_RUNS)/points/spec $(STARTUP_RUNS)/typical/spec $(STARTUP_RUNS)/spread/spec
	$(PYTHON) -m spawn_kick plot-startup $(STARTUP_RUNS)/typical/spec/startup/tt

# TRIM TRANSFER
# The least carry step of the Inv1 bank at the thirteen points, then gm and the allowance at every code
# at tt, outside CI. trim-segments builds one copy for each segment at half its fingers.
trim: build $(ENVIRONMENT)
	$(PYTHON) -m spawn_kick trim $(if $(JOBS),--jobs $(JOBS))
	$(PYTHON) -m spawn_kick trim --every-code $(if $(JOBS),--jobs $(JOBS))

trim-segments: build $(ENVIRONMENT)
	tests/fault_segments.sh

# SIGN-OFF
signoff: build $(ENVIRONMENT)
	signoff run $(CONFIG)

# pytest runs the unit tests on two workers that each take whole files, so that a module's fixtures,
# such as the op grid's runs and the chirp bench's short form, run once.
# The start-up bench's test runs its short form at tt for some six minutes of CPU, so it runs beside
# the other tests.
unit: build $(ENVIRONMENT)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_startup_bench.py > build/startup_bench_tests.log 2>&1 & forms=$$!; \
	$(PYTHON) -m pytest -q -n 2 --dist loadfile --no-loadscope-reorder tests --ignore=tests/test_startup_bench.py; rest=$$?; \
	wait $$forms; long=$$?; echo "--- tests/test_startup_bench.py"; cat build/startup_bench_tests.log; \
	test $$rest -eq 0 && test $$long -eq 0

# In the test command signoff runs from the start. The unit tests, the supply check and the analysis
# run beside it at the lowest priority, so they take only what signoff leaves of the cores and its
# spread bench keeps a core. The start-up bench's test then reads signoff's own startup run at tt
# instead of simulating the same wake-up again.
STARTUP_RUN = build/signoff/quickstart_xo/spec/startup/tt

test: build $(ENVIRONMENT)
	signoff run $(CONFIG) > build/signoff.log 2>&1 & signoff=$$!; \
	nice -n 19 $(MAKE) --no-print-directory supply analyse PYTHON=$(PYTHON) > build/supply_analyse.log 2>&1 & checks=$$!; \
	nice -n 19 $(PYTHON) -m pytest -q -n 2 --dist loadfile --no-loadscope-reorder --durations=25 tests --ignore=tests/test_startup_bench.py; rest=$$?; \
	wait $$checks; supply=$$?; cat build/supply_analyse.log; \
	wait $$signoff; status=$$?; cat build/signoff.log; \
	echo "--- tests/test_startup_bench.py on $(STARTUP_RUN)"; \
	STARTUP_RUN=$(STARTUP_RUN) $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_startup_bench.py; forms=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	test $$rest -eq 0 && test $$supply -eq 0 && test $$forms -eq 0 && exit $$status; exit 1

clean:
	rm -rf build
