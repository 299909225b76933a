# Addicyc build and checks
PYTHON ?= python3
CONFIG := signoff/addicyc.toml

.PHONY: all rtl test convert convert-edges mismatch results layout layout-picture clean

all: rtl

# CONTROLLER
rtl: build/rtl/adc_ctrl.vvp

build/rtl/adc_ctrl.vvp: rtl/adc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# The kit's PCells need its KLayout path. doc/s1_caps_layout.png is committed and
# remade from the built GDS by layout-picture.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/s1_caps.gds

build/layout/s1_caps.gds: layout/s1_caps.py ip/s1_caps.spice
	mkdir -p $(dir $@)
	$(KLAYOUT) -r $< -rd out=$@

layout-picture: build/layout/s1_caps.gds
	$(KLAYOUT) -r layout/s1_caps_png.py -rd gds=$< -rd png=doc/s1_caps_layout.png \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd width=700 -rd height=860

# CHECKS
test: rtl layout
	$(PYTHON) -m pytest -q
	signoff run signoff/s1_caps.toml
	signoff run $(CONFIG)

CORNER ?= tt

convert: rtl
	signoff sim $(CONFIG) convert --corner $(CORNER)

# SECOND INPUT SET
# The convert deck with its inputs section replaced by tests/cases/convert_edges.sp.
EDGES_DECK := build/benches/convert_edges.sp

$(EDGES_DECK): benches/convert.sp tests/cases/convert_edges.sp
	mkdir -p $(dir $@)
	awk 'FNR == NR { inputs = inputs $$0 "\n"; next } \
	     /^\* INPUTS/ { printf "%s", inputs; skip = 1; next } \
	     /^\* SUPPLY/ { skip = 0 } !skip' tests/cases/convert_edges.sp benches/convert.sp > $@

convert-edges: rtl $(EDGES_DECK)
	signoff sim -D convert_deck=$(EDGES_DECK) $(CONFIG) convert --corner $(CORNER) --out build/signoff/convert_edges_$(CORNER)

# WHOLE-CONVERTER MISMATCH
# Five fixed mismatch seeds of the convert deck at tt, one ngspice run a core.
# Not part of CI. The design notes record each seed's figures.
mismatch: rtl layout
	signoff sim $(CONFIG) convert --corner tt --samples 5 -j 6 --out build/signoff/mismatch

# README RESULTS
# The results table in README.md is generated. signoff writes it as
# spec/table.md of its last run, and this copies it between the markers.
RESULTS ?= build/signoff/addicyc/spec/table.md

results: $(RESULTS)
	grep -q '^<!-- results begin' README.md && grep -q '^<!-- results end' README.md
	mkdir -p build
	awk 'FNR == NR { table = table $$0 "\n"; next } \
	     /^<!-- results end/ { skip = 0 } \
	     !skip { print } \
	     /^<!-- results begin/ { printf "%s", table; skip = 1 }' $(RESULTS) README.md > build/README.md
	mv build/README.md README.md

clean:
	rm -rf build
