MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RNET_SIZES := design/scamp_rnet.sizes.json
DEVICES_DIR := build/gds/devices
# helpers that every Magic script sources and every assembly script imports
COMMON_TCL := layout/common.tcl
COMMON_PY := layout/common.py

# The unit cell is named after the sizes file's resistor device
# (sky130_fd_pr__res_xhigh_po_1p41 -> rnet_unit_xhigh_po_1p41).
RNET_UNIT := rnet_unit_$(shell sed -n 's/.*"device": *"sky130_fd_pr__res_\([^"]*\)".*/\1/p' $(RNET_SIZES))
DEVICE_CELLS := $(RNET_UNIT) \
	dev_nfet_g5v0d10v5_w10_l2_nf4 dev_pfet_g5v0d10v5_w10_l2_nf4 dev_cap_mim_m3_1_w10_l10
DEVICES_GDS := $(DEVICE_CELLS:%=$(DEVICES_DIR)/%.gds)

.PHONY: devices layout
devices: $(DEVICES_GDS)
layout: build/gds/scamp_rnet.gds build/gds/scamp_inquad.gds build/gds/scamp_cmiller.gds

# One Magic run writes every device cell (a grouped target).  A failed run
# removes what it wrote, so make never takes a half-written set as built.
$(DEVICES_GDS) &: layout/devices.tcl $(COMMON_TCL) $(RNET_SIZES) $(MAGIC_RC)
	@mkdir -p $(DEVICES_DIR)
	RNET_SIZES=$(RNET_SIZES) DEVICES_DIR=$(DEVICES_DIR) \
		$(CPUTIME) $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/devices.tcl </dev/null \
		|| { rm -f $(DEVICES_GDS); exit 1; }
	@for f in $(DEVICES_GDS); do test -s $$f || { echo "devices.tcl wrote no $$f" >&2; rm -f $(DEVICES_GDS); exit 1; }; done

build/gds/scamp_rnet.gds: layout/scamp_rnet.py $(COMMON_PY) $(RNET_SIZES) $(DEVICES_DIR)/$(RNET_UNIT).gds
	$(CPUTIME) $(PYTHON_EXE) layout/scamp_rnet.py --sizes $(RNET_SIZES) --devices $(DEVICES_DIR) --out $@

include layout/inquad.mk
include layout/cmiller.mk

# The matched cells' report reads the GDS and the netlists that `signoff run signoff/scamp.toml` extracted, so it
# runs after the sign-off.
.PHONY: layout-report
layout-report:
	$(CPUTIME) $(PYTHON) -m lizampsizer.report.layout --out doc/scamp_matched.md
