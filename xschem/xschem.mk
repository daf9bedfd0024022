# xschem netlists, included by the top Makefile (which sets PDK_ROOT).
#
# xschem in batch can exit 1 with no netlist where $HOME has no .xschem, so the
# recipe makes that folder; CI runs with HOME on an empty temporary folder.
# The rc keeps undo in memory, so runs started together do not collide.
XSCHEM ?= xschem
PYTHON ?= python3
XSCHEM_RC := xschem/xschemrc
XSCHEM_DEPS := $(XSCHEM_RC) xschem/sizes.tcl

# $(xschem_netlist) in a rule: top-level .subckt netlist of $< into $@.
# A run that exits 0 but writes nothing must still fail: hence test -s.
define xschem_netlist
	@test -f $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc || \
		{ echo "no sky130A xschemrc under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@mkdir -p $(@D) "$$HOME/.xschem"
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) $(CPUTIME) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }
endef

.PHONY: netlists
netlists: build/netlist/scamp_rnet.spice

# The drawing holds the unit and dummy counts; the check fails (and removes the
# netlist, so make does not take it as built) when they differ from the sizes.
build/netlist/scamp_rnet.spice: xschem/scamp_rnet.sch design/scamp_rnet.sizes.json \
		xschem/check_netlist.py $(XSCHEM_DEPS)
	$(xschem_netlist)
	$(PYTHON) xschem/check_netlist.py design/scamp_rnet.sizes.json $@ || { rm -f $@; exit 1; }
