# Addicyc build and checks
PYTHON ?= python3
CONFIG := signoff/addicyc.toml

.PHONY: all rtl test convert convert-edges results clean

all: rtl

# CONTROLLER
rtl: build/rtl/adc_ctrl.vvp

build/rtl/adc_ctrl.vvp: rtl/adc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# CHECKS
test: rtl
	$(PYTHON) -m pytest -q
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
