CORNER ?= tt
VIN ?= 0.2
CONFIG := signoff/pievfc.toml
CELLS := ota vtoi mirror steer wincomp thgen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XHOME := $(CURDIR)/build/xhome
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.DELETE_ON_ERROR:

.PHONY: netlist layout sim signoff test unit sweep trim core-lvs clean

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; the top-level SPICE needs them
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

sim: netlist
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
	signoff run $(CONFIG)

test: unit signoff

sweep trim:
	@echo "make $@: the real-number model (model/pievfc_model.sv) is not built yet" >&2
	@exit 1

core-lvs: netlist layout
	signoff run signoff/wincomp.toml --only drc,lvs

clean:
	rm -rf build
