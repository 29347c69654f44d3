MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
CONFIG = signoff/bw3_lpf.toml

.PHONY: all layout signoff test clean

all: signoff

layout: build/gds/miller_ota.gds

build/gds/miller_ota.gds: magic/miller_ota.tcl cells/miller_ota.spice
	mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) magic/miller_ota.tcl < /dev/null

signoff: layout
	signoff run $(CONFIG)

test:
	$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install -q pytest numpy
	$(PYTHON) -m pytest checks/tests -q

clean:
	rm -rf build
