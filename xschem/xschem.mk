XSCHEM ?= xschem
PYTHON ?= python3
XSCHEM_RC := xschem/xschemrc
XSCHEM_DEPS := $(XSCHEM_RC) xschem/sizes.tcl

# top-level .subckt netlist of $< into $@
# xschem in batch can exit 1 with no netlist where $HOME has no .xschem (CI
# runs with an empty HOME), so the recipe makes that folder.
# A run can also exit 0 and write nothing, so the netlist's size is tested.
define xschem_netlist
	@test -f $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc || \
		{ echo "no sky130A xschemrc under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@mkdir -p $(@D) "$$HOME/.xschem"
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) $(CPUTIME) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }
endef

.PHONY: netlists
netlists: build/netlist/scamp_rnet.spice build/netlist/scamp_bias.spice build/netlist/scamp_add.spice \
	build/netlist/scamp_main.spice build/netlist/scamp.spice

# Each check fails when the counts or sizes drawn in the schematic differ from
# the sizes file, and then removes the netlist so that make does not take it
# as built.
build/netlist/scamp_rnet.spice: xschem/scamp_rnet.sch design/scamp_rnet.sizes.json \
		xschem/check_netlist.py $(XSCHEM_DEPS)
	$(xschem_netlist)
	$(PYTHON) xschem/check_netlist.py design/scamp_rnet.sizes.json $@ || { rm -f $@; exit 1; }

build/netlist/scamp_bias.spice: xschem/scamp_bias.sch design/scamp_bias.sizes.json \
		xschem/check_devices.py xschem/check_netlist.py $(XSCHEM_DEPS)
	$(xschem_netlist)
	$(PYTHON) xschem/check_devices.py design/scamp_bias.sizes.json $@ || { rm -f $@; exit 1; }

build/netlist/scamp_add.spice: xschem/scamp_add.sch design/scamp_add.sizes.json \
		xschem/check_devices.py xschem/check_netlist.py $(XSCHEM_DEPS)
	$(xschem_netlist)
	$(PYTHON) xschem/check_devices.py design/scamp_add.sizes.json $@ || { rm -f $@; exit 1; }

build/netlist/scamp_main.spice: xschem/scamp_main.sch design/scamp_main.sizes.json \
		xschem/check_devices.py xschem/check_netlist.py $(XSCHEM_DEPS)
	$(xschem_netlist)
	$(PYTHON) xschem/check_devices.py design/scamp_main.sizes.json $@ || { rm -f $@; exit 1; }

# scamp holds only its four instances. Each cell symbol carries spice_sym_def,
# so xschem writes no copy of a cell, and signoff takes the cells from their
# own netlists.
build/netlist/scamp.spice: xschem/scamp.sch xschem/scamp_bias.sym xschem/scamp_add.sym xschem/scamp_main.sym \
		xschem/scamp_rnet.sym design/scamp_bias.sizes.json design/scamp_add.sizes.json \
		design/scamp_main.sizes.json design/scamp_rnet.sizes.json xschem/check_top.py xschem/check_netlist.py \
		$(XSCHEM_DEPS)
	$(xschem_netlist)
	$(PYTHON) xschem/check_top.py design $@ || { rm -f $@; exit 1; }
