CORNER ?= tt
VIN ?= 0.2
CONFIG := signoff/pievfc.toml
CELLS := ota vtoi mirror steer wincomp thgen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XHOME := $(CURDIR)/build/xhome
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := wincomp
LVS_NETLISTS := $(DRAWN:%=build/xschem/lvs/%.spice)

.DELETE_ON_ERROR:

.PHONY: netlist layout sim signoff test unit sweep trim core-lvs plots clean

netlist: $(NETLISTS) $(LVS_NETLISTS)

# xschem comments out the top cell's .subckt lines; the top-level SPICE needs them
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

# the netlist that LVS reads: xschem leaves out the elements marked lvs_ignore (the estimated wire loads)
build/xschem/lvs/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem/lvs $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' -o build/xschem/lvs -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@
	! grep -q cparasitic $@

sim: netlist layout
	signoff sim $(CONFIG) conv --corner $(CORNER) --at vin=$(VIN)
	signoff sim $(CONFIG) power --corner $(CORNER) --at vin=$(VIN)

unit:
	python3 -m pytest -q tests

layout: build/layout/wincomp.gds

build/layout/wincomp.gds: layout/wincomp.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/wincomp.py

signoff: netlist layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/wincomp.toml
	signoff run signoff/crossings.toml
	signoff run signoff/schematic.toml
	signoff run $(CONFIG)

test: unit signoff

# the trim bench at CORNER's process, 1.2 V, 27 C: the model's parameters from the block benches, the search of
# rtl/pievfc_trim.sv on the model (Icarus), the code confirmed on transistors at 200 mV, and the transfer after trim
trim: netlist layout
	signoff sim $(CONFIG) trim --corner $(CORNER)
	@cat build/signoff/$(basename $(notdir $(CONFIG))).sim.trim/spec/trim/$(CORNER)_*/command.log

# the real-number model over 25..400 mV and -20..85 C at CORNER's process and supply: the model bench at the
# corner (its parameter file, header and netlist), then the block benches at each temperature, two ngspice
# runs at a time; prints the nonlinearity and the drift, and writes the points to build/sweep/model_CORNER.csv
sweep: netlist layout
	signoff sim $(CONFIG) model --corner $(CORNER)
	python3 scripts/model.py sweep build/signoff/$(basename $(notdir $(CONFIG))).sim.model $(CORNER)

# the datasheet's curves in doc/ from the last sign-off run (make signoff first); the table of its figures:
# python3 scripts/plot_datasheet.py --table build/signoff/pievfc
plots:
	python3 scripts/plot_datasheet.py build/signoff/pievfc doc

core-lvs: netlist layout
	signoff run signoff/wincomp.toml --only drc,lvs

clean:
	rm -rf build
