PYTHON ?= python3
CONFIG := signoff/receiver.toml

.PHONY: all test link signoff tables sizes clean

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

clean:
	rm -rf build
