XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3

.PHONY: all netlists layout rtl test loop loop-full loop-steps logic agreement-reach clean

all: netlists rtl layout

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "no subckt $* in $@"; rm -f $@; exit 1)

build/netlist build/rtl:
	mkdir -p $@

layout: build/gds/kasdeg_vco_cell.gds

build/gds/kasdeg_vco_cell.gds: layout/kasdeg_vco_cell.py
	$(PYTHON_EXE) $< $@

doc/layout.png: build/gds/kasdeg_vco_cell.gds doc/layout_plot.py
	$(PYTHON_EXE) doc/layout_plot.py $< $@ 900

rtl: build/rtl/kasdeg_mash.vvp build/rtl/kasdeg_ctrl.vvp build/rtl/loop_mash.vvp build/rtl/loop_models.vvp \
	build/rtl/loop_settle.vvp

build/rtl/kasdeg_mash.vvp: $(RTL) | build/rtl
	iverilog -g2012 -Wall -o $@ -s kasdeg_mash $(RTL)

build/rtl/kasdeg_ctrl.vvp: $(RTL) | build/rtl
	iverilog -g2012 -Wall -o $@ -s kasdeg_ctrl $(RTL)

build/rtl/loop_mash.vvp: benches/models/loop_mash.sv $(RTL) | build/rtl
	iverilog -g2012 -Wall -o $@ -s loop_mash $^

build/rtl/loop_settle.vvp: benches/models/loop_settle.sv benches/models/kasdeg_divider_model.sv $(RTL) | build/rtl
	iverilog -g2012 -Wall -o $@ -s loop_settle $^

build/rtl/loop_models.vvp: benches/models/loop_models.sv benches/models/kasdeg_divider_model.sv $(RTL) | build/rtl
	iverilog -g2012 -Wall -o $@ -s loop_models $^

test: all
	python3 -m pytest -q tests
	signoff run signoff/vco_core.toml
	signoff run signoff/kasdeg.toml
	@echo "pending:"; cat signoff/pending

loop: all
	signoff sim signoff/kasdeg.toml loop --corner typ

logic: rtl
	signoff sim signoff/kasdeg.toml logic

clean:
	rm -rf build

loop-full: all
	signoff sim signoff/kasdeg.toml loop_full --corner typ

loop-steps: all
	signoff sim signoff/kasdeg.toml loop_steps --corner typ

agreement-reach:
	python3 -m kasdeg.reach
