XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pa_input pa_bias pa_taper pa_core pa_decap
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists test clean

all: netlists

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/cells -N $*.spice $<
	@test -s $@

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
