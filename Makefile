MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
CARGO ?= cargo
CONFIG = signoff/bw3_lpf.toml
TOOL = target/release/maeladdertile

.PHONY: all synth netlist layout rules signoff crossings test clean

all: signoff

$(TOOL): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	$(CARGO) build --release --locked

synth: build/bw3_lpf/units.json

build/bw3_lpf/units.json: $(TOOL) filters/bw3_lpf.toml signoff/bw3_lpf.limits.toml
	$(TOOL) synth filters/bw3_lpf.toml

# the netlist is made from the committed table, which a planted fault may edit
netlist: build/bw3_lpf/bw3_lpf.spice

build/bw3_lpf/bw3_lpf.spice: $(TOOL) cells/bw3_lpf.units.json
	mkdir -p build/bw3_lpf
	$(TOOL) netlist cells/bw3_lpf.units.json --out $@

ARRAYS = $(foreach a,rarray carray,$(foreach i,1 2 3,build/gds/bw3_lpf_$(a)$(i).gds))

layout: build/gds/miller_ota.gds build/gds/gm_bias.gds build/gds/trim_switch.gds $(ARRAYS)

# the arrays are tiled from the committed table, which a planted fault may edit
$(ARRAYS) &: $(TOOL) cells/bw3_lpf.units.json
	$(TOOL) tile cells/bw3_lpf.units.json --out build/gds

build/gds/miller_ota.gds: magic/miller_ota.tcl magic/layout_common.tcl cells/miller_ota.spice
	mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) magic/miller_ota.tcl < /dev/null

build/gds/gm_bias.gds: magic/gm_bias.tcl magic/layout_common.tcl cells/gm_bias.spice
	mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) magic/gm_bias.tcl < /dev/null

build/gds/trim_switch.gds: magic/trim_switch.tcl magic/layout_common.tcl cells/trim_switch.spice
	mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) magic/trim_switch.tcl < /dev/null

# our own layout rules: the arrays' dummies, guard rings and centroids
rules: $(ARRAYS)
	$(PYTHON) -m checks.layout_rules $(ARRAYS)

signoff: synth netlist layout rules
	signoff run $(CONFIG)

# the filter's benches once at the crossings outside CI, on the schematic (make -j6 crossings)
CROSSINGS = ff_hot,ss_cold_rcmin,ss_rcmax,ff_rcmin
CROSSING_BENCHES = ac dc tran noise trim startup
crossings: $(patsubst %,build/crossings/%.txt,$(CROSSING_BENCHES))
	cat $^

build/crossings/bw3_lpf.toml: $(CONFIG) signoff/bw3_lpf.crossings.toml build/bw3_lpf/units.json build/bw3_lpf/bw3_lpf.spice
	mkdir -p build/crossings
	cat $(CONFIG) signoff/bw3_lpf.crossings.toml > $@

build/crossings/%.txt: build/crossings/bw3_lpf.toml
	signoff sim $< $* --corner $(CROSSINGS) --schematic --samples 0 > $@.partial
	mv $@.partial $@

# the trim bench tests read the trim plan that synth writes, and the array tests the arrays
test: $(TOOL) build/bw3_lpf/units.json $(ARRAYS)
	$(PYTHON) -c "import pytest, numpy, klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q pytest numpy klayout
	$(CARGO) test --release --locked
	$(PYTHON) -m pytest checks/tests -q --durations=10

clean:
	rm -rf build target
