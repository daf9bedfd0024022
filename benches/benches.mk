# Own benches and their reports, included by the top Makefile (which sets PDK_ROOT,
# PYTHON and CPUTIME).
#
#   rnet-report  benches/rnet_dc.sp on scamp_rnet at the five corners, schematic and
#                extracted, plus one temperature run of a unit; writes doc/scamp_rnet.md

.PHONY: rnet-report

# The extraction is rerun every time (about 2 s): the report must characterise
# the layout as it is now, and build/extracted has no rule of its own to go stale by.
rnet-report: build/netlist/scamp_rnet.spice build/gds/scamp_rnet.gds
	$(CPUTIME) signoff extract signoff/scamp.toml scamp_rnet
	$(CPUTIME) $(PYTHON) -m lizampsizer.rnet_report --out doc/scamp_rnet.md
