XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := pa_input pa_bias pa_taper pa_core pa_decap
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/pintail.toml
CORE_CONFIG := signoff/pa_core.toml

.PHONY: all setup netlists layout top rc unit signoff test clean

all: netlists

setup:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/cells -N $*.spice $<
	@test -s $@

# The GDS is always rebuilt (under a second), so that a patched script never
# leaves an older layout in place.
layout:
	@mkdir -p build/layout
	rm -f build/layout/pa_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pa_core.tcl </dev/null >pa_core.log 2>&1
	@test -s build/layout/pa_core.gds || { tail -20 build/layout/pa_core.log; exit 1; }

# the whole stage at the typical corner
top: netlists
	signoff sim $(CONFIG) top --corner tt

# One RC extraction of the core, outside CI: the top bench at ss_cold on a copy
# of the configuration that asks for wire resistance in pa_core.
rc: netlists layout
	@mkdir -p build/rc
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' $(CONFIG) > build/rc/pintail_rc.toml
	grep -q '^parasitics = "rc"$$' build/rc/pintail_rc.toml
	signoff sim build/rc/pintail_rc.toml top --corner ss_cold | tee build/rc/top_ss_cold.log

unit:
	python3 -m pytest -q tests

signoff: netlists layout
	signoff run -v $(CORE_CONFIG)
	signoff run -v $(CONFIG)

test: netlists layout unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
