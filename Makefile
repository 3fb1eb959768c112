PYTHON ?= python3
CONFIG := signoff/receiver.toml

.PHONY: all test link signoff crossings tables sizes layout plot results datasheet supply-figure clean

all: build/python.stamp build/trim_sar.vvp benches/stimulus/link_prbs7.inc benches/stimulus/modes_prbs7.inc build/gds/tia.gds

# PYTHON PACKAGES
# The scripts and tests import only what requirements.txt lists; a fresh machine gets them here.
build/python.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

build/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# The link receives a clean pass of 254 bits and then a pass under a supply step, the PRBS7
# running on.
benches/stimulus/link_prbs7.inc: build/python.stamp measure/prbs.py Makefile
	$(PYTHON) -m measure.prbs --start-ns 2200 --bits 508 > $@

benches/stimulus/modes_prbs7.inc: build/python.stamp measure/prbs.py Makefile
	$(PYTHON) -m measure.prbs --start-ns 2200 --bits 2000 --settle > $@

# MAIN JOB AND TESTS
link: all
	signoff sim $(CONFIG) link --corner typ

test: build/python.stamp
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# CROSSINGS
# Each block's shortest bench once at the crossings of the ranges, outside CI. The table in
# doc/crossings_table.rst is written from this run.
CROSSINGS := slow_cold_high,fast_hot_low,slow_mos_fast_rc_low,slow_mos_fast_rc_high,fast_mos_slow_rc_low,fast_mos_slow_rc_high
CROSSING_BENCHES := tia_ac tia_loop chain_ac headroom dac_step offset_dc dac_dc comparator_dev startup

# The table is written whether or not a row misses, and make then returns the run's status.
crossings: all
	signoff sim crossings/receiver.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings > build/crossings.log 2>&1; status=$$?; \
	$(PYTHON) -m crossings.table build/crossings/spec/values.csv build/crossings.log > doc/crossings_table.rst \
	  && exit $$status

# SIZING
tables:
	$(PYTHON) -m sizing.gmid

sizes:
	for script in sizing/[a-z]*.py; do \
	  case $$script in sizing/gmid.py|sizing/__init__.py) ;; *) $(PYTHON) -m sizing.$$(basename $$script .py) || exit 1;; esac; \
	done

# LAYOUT
# KLayout generates each kit PCell once, in its own run, and the gdstk script places and wires them.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/gds/tia.gds

build/gds/tia.gds: build/python.stamp layout/tia.py layout/pcell.py
	mkdir -p build/gds/pcells
	$(PYTHON) layout/tia.py --pcells | while read -r name pcell parameters; do \
	  test -f build/gds/pcells/$$name.gds || $(KLAYOUT) -rd name=$$name -rd pcell=$$pcell \
	    -rd params=$$parameters -rd output=build/gds/pcells/$$name.gds -r layout/pcell.py || exit 1; \
	done
	$(PYTHON) layout/tia.py

# The picture needs KLayout's Python module, which the kit's tool environment provides.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

plot: doc/tia_layout.png

doc/tia_layout.png: build/gds/tia.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@ 1000

# DATASHEET
# The results tables (doc/results_table.rst and the README's) and the datasheet's figures are written
# from one sign-off run folder, RUN_DIR, and carry its RUN_LABEL, for example the date and commit of a
# CI run. FIGURES may name some of the figures while a bench is missing.
RUN_DIR ?= build/signoff/receiver
RUN_LABEL ?=
FIGURES ?= gain,eye,offset,noise,ber

results: build/python.stamp
	$(PYTHON) -m doc.results $(RUN_DIR)/spec/values.csv --run "$(RUN_LABEL)"

datasheet: results
	$(PYTHON) -m doc.plots $(RUN_DIR) --run-label "$(RUN_LABEL)" --figures $(FIGURES)

# The supply-step figure is drawn from a one-off run of the supply_step bench at slow_cold. The
# committed doc/datasheet_supply.png also carries, dashed, a run of the same deck on the landed tails
# of commit a719343, with its probes at that netlist's paths (SUPPLY_BEFORE names its supply_step.txt);
# without it only this design is drawn.
SUPPLY_BEFORE ?=
SUPPLY_LABEL ?= one-off supply_step run at slow_cold

supply-figure: all
	signoff sim $(CONFIG) supply_step --corner slow_cold --out build/supply_step
	$(PYTHON) -m doc.supply_plot build/supply_step/spec/supply_step/slow_cold/supply_step.txt doc/datasheet_supply.png \
	  $(if $(SUPPLY_BEFORE),--before $(SUPPLY_BEFORE) --before-label "landed tails, a719343") --run-label "$(SUPPLY_LABEL)"

clean:
	rm -rf build
