PYTHON ?= python3
CONFIG := signoff/receiver.toml

.PHONY: all test link signoff tables sizes clean

all: build/trim_sar.vvp benches/stimulus/link_prbs7.inc

build/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

benches/stimulus/link_prbs7.inc: measure/prbs.py
	$(PYTHON) -m measure.prbs --start-ns 1200 > $@

# MAIN JOB AND TESTS
link: all
	signoff sim $(CONFIG) link --corner typ

test:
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
