# Addicyc build and checks
PYTHON ?= python3
CONFIG := signoff/addicyc.toml

.PHONY: all rtl test convert convert-edges mismatch crossed-sweep results layout layout-picture logic flow model-ramp plots datasheet clean

all: rtl

# CONTROLLER
rtl: build/rtl/adc_ctrl.vvp

build/rtl/adc_ctrl.vvp: rtl/adc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# LOGIC AND FLOW
# The logic bench and the stock OpenROAD flow of adc_ctrl, as CI runs them.
logic:
	$(PYTHON) -m addicyc.logic

flow:
	bash flow/run.sh

# LAYOUT
# The kit's PCells need its KLayout path. doc/s1_caps_layout.png and doc/ota1_layout.png
# are committed and remade from the built GDS by layout-picture.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

layout: build/layout/s1_caps.gds build/layout/ota1.gds build/extracted/ota1_merged.spice

build/layout/%.gds: layout/%.py layout/drawing.py ip/%.spice
	mkdir -p $(dir $@)
	$(KLAYOUT) -r $< -rd out=$@

# Magic's extraction of ota1 has one device a finger. The benches simulate it with the
# parallel fingers merged, which signoff matches against the schematic again.
build/extracted/ota1_merged.spice: build/layout/ota1.gds ip/ota1.spice layout/merge_fingers.py
	signoff extract -D ota1_extracted= signoff/ota1.toml ota1
	$(PYTHON) layout/merge_fingers.py build/extracted/ota1.spice $@

layout-picture: build/layout/s1_caps.gds build/layout/ota1.gds
	$(KLAYOUT) -r layout/layout_png.py -rd gds=build/layout/s1_caps.gds -rd png=doc/s1_caps_layout.png \
	  -rd lyp=$(LYP) -rd width=700 -rd height=860
	$(KLAYOUT) -r layout/layout_png.py -rd gds=build/layout/ota1.gds -rd png=doc/ota1_layout.png \
	  -rd lyp=$(LYP) -rd width=1100 -rd height=320

# CHECKS
# Every configuration in signoff/, the converter's last. Each one runs even when
# one before it failed, and the target fails if any did.
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml))) $(CONFIG)

test: rtl layout
	$(PYTHON) -m pytest -q
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

CORNER ?= tt

convert: rtl layout
	signoff sim $(CONFIG) convert --corner $(CORNER)

# SECOND INPUT SET
# The convert deck with its inputs section replaced by tests/cases/convert_edges.sp.
EDGES_DECK := build/benches/convert_edges.sp

$(EDGES_DECK): benches/convert.sp tests/cases/convert_edges.sp
	mkdir -p $(dir $@)
	awk 'FNR == NR { inputs = inputs $$0 "\n"; next } \
	     /^\* INPUTS/ { printf "%s", inputs; skip = 1; next } \
	     /^\* SUPPLY/ { skip = 0 } !skip' tests/cases/convert_edges.sp benches/convert.sp > $@

convert-edges: rtl layout $(EDGES_DECK)
	signoff sim -D convert_deck=$(EDGES_DECK) $(CONFIG) convert --corner $(CORNER) --out build/signoff/convert_edges_$(CORNER)

# WHOLE-CONVERTER MISMATCH
# Five fixed mismatch seeds of the convert deck at tt, one ngspice run a core.
# Not part of CI. The design notes record each seed's figures.
mismatch: rtl layout
	signoff sim $(CONFIG) convert --corner tt --samples 5 -j 6 --out build/signoff/mismatch

# CROSSED CORNERS
# Each block's shortest bench, and ota1's stability bench, at the four crossed corners of sweeps/crossed.toml,
# one nominal run each, outside CI. The design notes record the figures.
CROSSED_CORNERS := ff_hot_low ss_cold_high ff_cold_wcs ss_hot_bcs
CROSSED_BENCHES := ota1_gain ota1 ota2 comparator decode startup powerdown

crossed-sweep: rtl layout
	status=0; for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim sweeps/crossed.toml $$bench --corner $$corner --samples 0 -j 1 \
	    --out build/crossed/$${bench}_$$corner || status=1; done; done; exit $$status

# MODEL LINEARITY
# The model at tt on a slow ramp, 8 inputs a code, for DNL and INL from the code
# histogram. The ramp's model binary is removed first, since a stale one would
# keep an older controller. The design notes record the result.
model-ramp: rtl layout
	rm -f build/model_ramp/model.vvp
	signoff sim $(CONFIG) model --corner tt --out build/model_ramp
	$(PYTHON) -m addicyc.linearity build/model_ramp/spec/model/tt/sine.params build/model_ramp

# DATASHEET PLOTS
# doc/plots.py remakes the committed PNGs from a sign-off run and the model ramp.
# PLOT_PYTHON must have matplotlib.
PLOT_PYTHON ?= $(PYTHON)
PLOT_RUN ?= build/signoff/addicyc/spec

plots:
	$(PLOT_PYTHON) doc/plots.py --model build/model_ramp/spec/model/tt --linearity build/model_ramp \
	  --convert $(PLOT_RUN)/convert/tt --ota1 $(PLOT_RUN)/ota1/tt

# DATASHEET
# The performance table in doc/datasheet.md is generated from spec/values.csv of a
# signoff run, and RUN_NAME names that run in its caption (e.g. RUN_NAME="CI of commit abc1234").
RESULTS_DIR ?= build/signoff/addicyc/spec

datasheet: $(RESULTS_DIR)/values.csv
	test -n "$(RUN_NAME)" || { echo "datasheet: give RUN_NAME, e.g. RUN_NAME='CI of commit abc1234'" >&2; exit 1; }
	$(PYTHON) -m addicyc.datasheet $(RESULTS_DIR)/values.csv signoff/addicyc.limits.toml $(CONFIG) "$(RUN_NAME)" doc/datasheet.md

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
