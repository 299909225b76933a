# Addicyc build and checks
PYTHON ?= python3
CONFIG := signoff/addicyc.toml

.PHONY: all rtl test convert signoff clean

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

convert: rtl
	signoff sim $(CONFIG) convert --corner tt

clean:
	rm -rf build
