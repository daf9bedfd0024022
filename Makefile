PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

# each step prints its CPU time, children included, for the CI time table of the README
CPUTIME = /usr/bin/time -f "cpu-time $@: %U s user + %S s system, %e s wall"

.PHONY: all views install sizes bias-sizes add-sizes main-sizes matched-sizes signoff signoff-scamp signoff-preamp lock \
	test clean

all: views signoff

views: sizes bias-sizes add-sizes main-sizes matched-sizes netlists layout

# The EDA tools and the kit come with the machine; only Python packages are installed here.
INSTALLED = build/install.stamp
install: $(INSTALLED)
$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test,doc]'
	@mkdir -p $(@D) && touch $@

sizes: $(INSTALLED)
	$(CPUTIME) $(PYTHON) -m lizampsizer size rnet --out design/scamp_rnet.sizes.json

# scamp_inquad and scamp_cmiller take the input pairs and the Miller capacitors of scamp_main's sizes
matched-sizes: main-sizes
	$(CPUTIME) $(PYTHON) -m lizampsizer size inquad --out design/scamp_inquad.sizes.json
	$(CPUTIME) $(PYTHON) -m lizampsizer size cmiller --out design/scamp_cmiller.sizes.json

# scamp_bias is sized from the gm/ID tables and the scamp_rnet unit as signoff sim gives it at each corner
bias-sizes: build/netlist/scamp_rnet.spice lookups
	$(CPUTIME) $(PYTHON) -m lizampsizer size bias --out design/scamp_bias.sizes.json

# scamp_add is sized from the lookups, the Pelgrom and noise fits and the unit current that scamp_bias predicts
add-sizes: bias-sizes lookups
	$(CPUTIME) $(PYTHON) -m lizampsizer size add --out design/scamp_add.sizes.json

# scamp_main is sized from the lookups, the unit current of scamp_bias and a table of the crossing ss_hot_3v0,
# where the output devices are weakest
main-sizes: bias-sizes lookups build/gmid/ss_hot_3v0.npz
	$(CPUTIME) $(PYTHON) -m lizampsizer size main --out design/scamp_main.sizes.json

include xschem/xschem.mk
include layout/layout.mk
include benches/benches.mk

# gm/ID tables of the crossing where the output devices are weakest, for their sizing
build/gmid/ss_hot_3v0.npz: $(GMID_SOURCES) signoff/scamp_crossings.toml $(INSTALLED)
	$(CPUTIME) $(PYTHON) -m lizampsizer lookup build --corners ss_hot_3v0 --config signoff/scamp_crossings.toml --jobs 1

signoff: signoff-scamp signoff-preamp

signoff-scamp:
	$(CPUTIME) signoff run signoff/scamp.toml

signoff-preamp:
	$(CPUTIME) signoff run signoff/preamp.toml

# The specification is a locked copy, refreshed by this command and never edited.
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

# some tests read the built gm/ID tables
test: $(INSTALLED) lookups
	$(CPUTIME) $(PYTHON) -m pytest -q tests

clean:
	rm -rf build
