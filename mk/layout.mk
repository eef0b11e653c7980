# Core layout: the GDS into build/layout, and the picture of it kept in doc/

PYTHON ?= python3
LAYOUT_GDS := build/layout/comtaf_core.gds
LAYOUT_PNG := doc/comtaf_core_layout.png

.PHONY: layout layout-png

# Always redrawn, since the script also reads the kit's generators; it takes a few seconds
layout:
	$(PYTHON) layout/comtaf_core.py --gds $(LAYOUT_GDS)

layout-png:
	$(PYTHON) layout/comtaf_core.py --gds $(LAYOUT_GDS) --png $(LAYOUT_PNG)

# The core's extracted netlist as the benches simulate it: Magic's extraction through signoff, then the
# parallel units merged and the shorted dummies dropped
EXTRACTED := build/extracted/comtaf_core_merged.spice

.PHONY: extracted
extracted: layout
	signoff extract layout/extract.toml
	$(PYTHON) layout/merge_extracted.py build/extracted/comtaf_core.spice $(EXTRACTED) --balance build/extracted/comtaf_core_balance.txt

# Magic's antenna check on the flattened core, which the sign-off leaves out
.PHONY: antenna
antenna: layout
	$(PYTHON) layout/antenna_check.py $(LAYOUT_GDS)
