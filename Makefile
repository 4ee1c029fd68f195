CORNER ?= tt
VIN ?= 0.2
CELLS := ota vtoi mirror steer wincomp thgen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XHOME := $(CURDIR)/build/xhome
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: netlist sim signoff test sweep trim core-lvs clean

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; the top-level SPICE needs them
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

clean:
	rm -rf build
