# lizampsizer: one target a flow step. `make` builds every view of the default
# design and runs the sign-off; `make test` runs the tests.
#
#   sizes     design/*.sizes.json from the sizing tool (ngspice op of the kit models)
#   netlists  build/netlist/*.spice from the xschem schematics
#   devices   build/gds/devices/*.gds, the kit's device generators in Magic
#   layout    build/gds/*.gds, klayout.db placement and wiring
#   signoff   `signoff run` on scamp and preamp; only SIGNOFF PASS is signed off
#
# Each step prints its CPU time (user + system, children included), so the CI
# budget of the plan (section 8) is measured, not guessed.

PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

CPUTIME = /usr/bin/time -f "cpu-time $@: %U s user + %S s system, %e s wall"

.PHONY: all views install sizes signoff signoff-scamp signoff-preamp lock test clean

all: views signoff

views: sizes netlists layout

# The package and what it imports (numpy, scipy, sympy, pytest), from PyPI; the
# EDA tools and the kit come with the machine.
INSTALLED = build/install.stamp
install: $(INSTALLED)
$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	@mkdir -p $(@D) && touch $@

# The sizes files are committed; CI regenerates them and fails on a difference.
sizes: $(INSTALLED)
	$(CPUTIME) $(PYTHON) -m lizampsizer size rnet --out design/scamp_rnet.sizes.json

include xschem/xschem.mk
include layout/layout.mk
include benches/benches.mk

signoff: signoff-scamp signoff-preamp

signoff-scamp:
	$(CPUTIME) signoff run signoff/scamp.toml

signoff-preamp:
	$(CPUTIME) signoff run signoff/preamp.toml

# The specification is a locked copy: this command refreshes it; it is never edited.
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

test: $(INSTALLED)
	$(CPUTIME) $(PYTHON) -m pytest -q tests

clean:
	rm -rf build
