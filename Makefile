# sram16x16 build and checks

SIGNOFF_CONFIG := signoff/sram16x16.toml
CORNER ?= tt

# Huge pages for ngspice's heap of per-device model cards, as in CI
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

.PHONY: all deps rtl netlists layout plot plots results test march logic flow crossings model-sweep signoff clean

all: rtl netlists layout

rtl: build/trim_search

build/trim_search: rtl/trim_search.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

layout: build/gds/sram_column.gds

build/gds/sram_column.gds: column/sram_column.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc column/sram_column.tcl </dev/null
	test -s $@

plot: doc/sram_column.png

doc/sram_column.png: build/gds/sram_column.gds doc/sram_column_plot.py
	$${PYTHON_EXE:-python3} doc/sram_column_plot.py build/gds/sram_column.gds $@

# Datasheet plots and tables; RUN names the run that made their input
plots:
	test -n "$(RUN)" || { echo 'give the run of doc/model_sweep.csv, e.g. make plots RUN="make model-sweep, commit abc1234"' >&2; exit 1; }
	python3 -m pip install -q -r requirements-plots.txt
	python3 doc/plots.py doc/model_sweep.csv --run "$(RUN)"

results:
	test -n "$(VALUES)" -a -n "$(RUN)" || { echo 'give VALUES=.../spec/values.csv and RUN="CI run of commit abc1234 on a clean clone"' >&2; exit 1; }
	python3 scripts/datasheet_tables.py $(VALUES) --run "$(RUN)"

netlists: macro/sram16x16.sp
	python3 scripts/gen_kit_cells.py
	python3 scripts/gen_benches.py

macro/sram16x16.sp: scripts/gen_macro.py
	python3 scripts/gen_macro.py

deps:
	python3 -m pip install -q -r requirements.txt

test: deps all
	python3 -m pytest -q tests

march: all
	signoff sim $(SIGNOFF_CONFIG) march --corner $(CORNER)

logic:
	signoff sim $(SIGNOFF_CONFIG) logic

flow:
	signoff sim $(SIGNOFF_CONFIG) flow

crossings: all
	python3 scripts/crossings.py

model-sweep: all
	python3 scripts/model_sweep.py

signoff: all
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
