# Addicyc build and checks
PYTHON ?= python3
CONFIG := signoff/addicyc.toml

.PHONY: all rtl test convert convert-edges clean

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

clean:
	rm -rf build
