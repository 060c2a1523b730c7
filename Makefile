# sram16x16 build and checks

SIGNOFF_CONFIG := signoff/sram16x16.toml
CORNER ?= tt

.PHONY: all deps rtl netlists test march signoff clean

all: rtl netlists

rtl: build/trim_search

build/trim_search: rtl/trim_search.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

netlists: macro/sram16x16.sp
	python3 scripts/gen_benches.py

macro/sram16x16.sp: scripts/gen_macro.py
	python3 scripts/gen_macro.py

deps:
	python3 -m pip install -q -r requirements.txt

test: deps all
	python3 -m pytest -q tests

march: all
	signoff sim $(SIGNOFF_CONFIG) march --corner $(CORNER)

signoff: all
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
