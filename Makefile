PYTHON ?= python3
CONFIG := signoff/receiver.toml

.PHONY: all test link signoff tables sizes layout plot clean

all: build/python.stamp build/trim_sar.vvp benches/stimulus/link_prbs7.inc benches/stimulus/modes_prbs7.inc

# PYTHON PACKAGES
# The scripts and tests import only what requirements.txt lists; a fresh machine gets them here.
build/python.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

build/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

benches/stimulus/link_prbs7.inc: build/python.stamp measure/prbs.py Makefile
	$(PYTHON) -m measure.prbs --start-ns 2000 > $@

benches/stimulus/modes_prbs7.inc: build/python.stamp measure/prbs.py Makefile
	$(PYTHON) -m measure.prbs --start-ns 2000 --bits 2250 --settle > $@

# MAIN JOB AND TESTS
link: all
	signoff sim $(CONFIG) link --corner typ

test: build/python.stamp
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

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

build/gds/tia.gds: layout/tia.py layout/pcell.py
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

clean:
	rm -rf build
