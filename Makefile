XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pa_input pa_bias pa_taper pa_core pa_decap
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/pintail.toml

.PHONY: all setup netlists top unit signoff test crossings clean

all: netlists

setup:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/cells -N $*.spice $<
	@test -s $@

# the whole stage at the typical corner
top: netlists
	signoff sim $(CONFIG) top --corner tt

# every bench once at the crossings of the corner ranges, outside CI
crossings: netlists
	python3 benches/crossings.py > doc/crossings.md

unit:
	python3 -m pytest -q tests

signoff: netlists
	signoff run -v $(CONFIG)

test: netlists unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
