.PHONY: rnet-report rnet-crossings

rnet-report: build/netlist/scamp_rnet.spice build/gds/scamp_rnet.gds
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.rnet --out doc/scamp_rnet.md

# The crossings run outside CI; their figures are committed with the report.
rnet-crossings: build/netlist/scamp_rnet.spice build/gds/scamp_rnet.gds
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.rnet --crossings --out doc/scamp_rnet.md

# gm/ID tables and mismatch coefficients of the kit's devices, in build/gmid/
.PHONY: lookups devices-report

GMID_SOURCES = lizampsizer/gmid.py lizampsizer/bench/gmid_sweep.py lizampsizer/files.py lizampsizer/spice.py benches/gmid_devices.spice signoff/scamp.toml

lookups: build/gmid/tables.stamp build/gmid/mismatch.json build/gmid/noise.json

build/gmid/tables.stamp: $(GMID_SOURCES) $(INSTALLED)
	$(CPUTIME) $(PYTHON) -m lizampsizer lookup build --jobs 2
	@touch $@

build/gmid/mismatch.json: lizampsizer/mismatch.py lizampsizer/bench/mismatch_fit.py $(GMID_SOURCES) $(INSTALLED)
	$(CPUTIME) $(PYTHON) -m lizampsizer lookup mismatch

build/gmid/noise.json: lizampsizer/noise.py lizampsizer/bench/noise_fit.py $(GMID_SOURCES) $(INSTALLED)
	$(CPUTIME) $(PYTHON) -m lizampsizer lookup noise

devices-report: lookups
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.devices --out doc/devices.md

.PHONY: bias-report bias-crossings

bias-report: build/netlist/scamp_bias.spice
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.bias --out doc/scamp_bias.md

# The crossings run outside CI; their figures are committed with the report.
bias-crossings: build/netlist/scamp_bias.spice
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.bias --crossings --out doc/scamp_bias.md

.PHONY: add-report add-crossings add-doc add-offset

add-report: build/netlist/scamp_add.spice build/netlist/scamp_bias.spice
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.add --out doc/scamp_add_benches.md

# The crossings run outside CI; their figures are committed with the report.
add-crossings: build/netlist/scamp_add.spice build/netlist/scamp_bias.spice
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.add --crossings --out doc/scamp_add_benches.md

# scamp_add's input offset over 40 mismatch samples at tt, outside CI; doc/scamp_add.offset.csv is committed
add-offset: build/netlist/scamp_add.spice build/netlist/scamp_bias.spice
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.add_offset --out doc/scamp_add.offset.csv

# doc/scamp_add.md: the sizes of scamp_add and the predict bench at tt, ss and ff
add-doc: build/netlist/scamp_add.spice build/netlist/scamp_bias.spice build/netlist/scamp_rnet.spice
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.add_doc --out doc/scamp_add.md

.PHONY: main-report main-crossings

main-report: build/netlist/scamp_main.spice build/netlist/scamp_bias.spice
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.main --out doc/scamp_main.md

# The crossings run outside CI; their figures are committed with the report.
main-crossings: build/netlist/scamp_main.spice build/netlist/scamp_bias.spice
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.main --crossings --out doc/scamp_main.md

.PHONY: scamp-report scamp-runs

# doc/scamp.md from the committed record of the runs and the sizes files; it simulates nothing
scamp-report:
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.scamp --out doc/scamp.md

# loop and supply at the corners and crossings, outside CI; doc/scamp.runs.csv is committed with the report
scamp-runs: build/netlist/scamp.spice build/netlist/scamp_bias.spice build/netlist/scamp_add.spice \
	build/netlist/scamp_main.spice build/netlist/scamp_rnet.spice
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.scamp --runs --out doc/scamp.md
