# First integrator and bias layouts, drawn by layout/int1.py into build/gds/
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS := bias ota1 cap_int1 tgate nswitch testsw int1
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: $(wildcard layout/*.py)
	$(LAYOUT_PYTHON) layout/int1.py

# picture for the README and the datasheet
layout-png: build/gds/int1.gds
	$(LAYOUT_PYTHON) scripts/layout_png.py build/gds/int1.gds int1 doc/int1_layout.png
