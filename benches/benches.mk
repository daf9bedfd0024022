.PHONY: rnet-report rnet-crossings

rnet-report: build/netlist/scamp_rnet.spice build/gds/scamp_rnet.gds
	$(CPUTIME) $(PYTHON) -m lizampsizer.rnet_report --out doc/scamp_rnet.md

# The crossings run outside CI; their figures are committed with the report.
rnet-crossings: build/netlist/scamp_rnet.spice build/gds/scamp_rnet.gds
	$(CPUTIME) $(PYTHON) -m lizampsizer.rnet_report --crossings --out doc/scamp_rnet.md
