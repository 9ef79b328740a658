# Python packages live in a virtual environment of the project's own, first on PATH,
# because a distribution's python3 may refuse pip into its own environment.
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)

# the kit and the tools, checked before any target that needs them
TOOLS := xschem ngspice magic signoff
NO_KIT_GOALS := setup clean unit datasheet plot-model envelope
ifneq ($(filter-out $(NO_KIT_GOALS),$(or $(MAKECMDGOALS),all)),)
  ifeq ($(strip $(PDK_ROOT)),)
    $(error PDK_ROOT is not set: point it at the folder that holds the sky130A PDK)
  endif
  ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc),)
    $(error PDK_ROOT is $(PDK_ROOT), which holds no sky130A PDK (no sky130A/libs.tech/xschem/xschemrc))
  endif
  $(foreach tool,$(TOOLS),$(if $(shell command -v $(tool)),,$(error $(tool) is not on PATH)))
endif

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := pa_input pa_taper pa_core pa_decap pa_hold pa_tank pa_enable pa_enable_drv
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/pintail.toml

.PHONY: FORCE all setup netlists layout extracted probe top rc power unit signoff test crossings model envelope plots plot-model datasheet clean

all: netlists

setup:
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/cells -N $*.spice $<
	@test -s $@

# One Magic script a drawn block in layout/, each with its own configuration
# signoff/BLOCK.toml, which make signoff runs. Both lists are named here, and
# make stops if a script or a configuration is left out of them. A GDS is always
# rebuilt (a second or two), so that a patched script never leaves an older
# layout in place.
DRAWN := pa_core pa_enable pa_enable_drv pa_hold pa_input pa_taper
BLOCK_CONFIGS := signoff/pa_core.toml signoff/pa_enable.toml signoff/pa_enable_drv.toml \
                 signoff/pa_hold.toml signoff/pa_input.toml signoff/pa_taper.toml
ifneq ($(sort $(basename $(notdir $(wildcard layout/*.tcl)))),$(DRAWN))
  $(error DRAWN names $(DRAWN), but layout/ holds $(sort $(basename $(notdir $(wildcard layout/*.tcl)))))
endif
ifneq ($(sort $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))),$(sort $(BLOCK_CONFIGS)))
  $(error BLOCK_CONFIGS names $(BLOCK_CONFIGS), but signoff/ holds $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) besides $(CONFIG))
endif
ifneq ($(BLOCK_CONFIGS),$(DRAWN:%=signoff/%.toml))
  $(error BLOCK_CONFIGS must be one signoff/BLOCK.toml for each drawn block of DRAWN, in its order)
endif

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl FORCE
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# The stage simulates each block's C-only extraction with each group of parallel
# fingers as one finger times their count, which is the same circuit and ten
# times faster; the fingers bench compares the two.
extracted: $(DRAWN:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds netlists FORCE
	signoff extract signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

FORCE:

# the whole stage at the typical corner
top: extracted
	signoff sim $(CONFIG) top --corner tt

# every bench once at the crossings of the corner ranges, outside CI
crossings: extracted
	python3 report/crossings.py --jobs 8 > doc/crossings.md

# the model against the transistors at VDRAIN 0.3, 0.5, 0.8, 1.1 and 1.35 V, outside CI
model: extracted
	@mkdir -p build/model
	python3 model/compare.py --jobs 2 > build/model/check.md
	cp build/model/check.md doc/model-check.md

# A W-CDMA envelope through the model at tt, ss_cold and ff_hot, outside CI. It reads
# the files that make model leaves in build/model and fails until they are there.
envelope:
	@mkdir -p build/envelope
	python3 model/envelope.py > build/envelope/envelope.md
	cp build/envelope/envelope.md doc/envelope.md

# The power bench simulates copies of the merged taper and core with ammeters in
# them, and pa_top with those copies in place, which probe.py writes.
probe: extracted
	@mkdir -p build/power
	python3 benches/probe.py build/extracted/pa_taper.merged.spice build/cells/pa_taper.spice build/extracted/pa_core.merged.spice netlist/pa_top.spice > build/power/probe.spice

# Driver power by stage at tt, ss_cold and ff_hot; make signoff prints the same as rows.
power: probe
	signoff sim $(CONFIG) power --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/power/runs

# The core's wire and contact resistance, outside CI: the top bench on a copy of the
# configuration that asks for an RC extraction of pa_core (the other drawn blocks stay
# C-only and merged) and keeps only the locked rows.
# ss_cold and the ss, 85 C crossing run at 1 mW and 0.5 mW available, tt and ff_hot at 1 mW.
# One RC run takes 20 to 40 minutes, so the bench is given 90.
rc: extracted
	@mkdir -p build/rc
	sed -n '1,/^# the project.s own rows/p' $(CONFIG) | sed '/^name = "pa_core"$$/,/^extracted = /{s/^parasitics = "c"$$/parasitics = "rc"/; /^extracted = /d}; /^deck = "benches\/top.sp"$$/a minutes = 90' > build/rc/rc.toml
	grep -q '^parasitics = "rc"$$' build/rc/rc.toml
	signoff sim build/rc/rc.toml top --corner ss_cold --at temp=-40,85 --at pin_avail=0.5m,1m --samples 0 -j 4 > build/rc/slow.log 2>&1; status=$$?; cat build/rc/slow.log; exit $$status
	signoff sim build/rc/rc.toml top --corner tt,ff_hot --samples 0 -j 2 > build/rc/typical_fast.log 2>&1; status=$$?; cat build/rc/typical_fast.log; exit $$status

# Datasheet plots, outside CI. The top bench runs once at tt and at seven
# carriers at three corners, one signoff sim at a time.
plots: extracted
	python3 report/plots.py waveforms band input vdrv layout

# Pout and efficiency against VDRAIN; fails until the model's files are in build/model
plot-model:
	python3 report/plots.py model

# the datasheet's row tables, from the last make signoff
datasheet:
	python3 report/datasheet.py

unit:
	python3 -m pytest -q tests

# Every configuration runs even when another fails. The drawn blocks' own
# configurations are short and run side by side on two cores each, then the
# stage's on all of them. Each run's output is kept in build/verdict, so that
# make test can end on the verdicts.
signoff: extracted probe
	@mkdir -p build/verdict
	@for config in $(BLOCK_CONFIGS); do \
	  log=build/verdict/$$(basename $$config .toml).log; \
	  rm -f $$log.failed; \
	  { signoff run -v -j 2 $$config > $$log 2>&1 || touch $$log.failed; } & \
	done; wait; \
	status=0; for config in $(BLOCK_CONFIGS); do \
	  log=build/verdict/$$(basename $$config .toml).log; \
	  echo "signoff run -v -j 2 $$config"; cat $$log; \
	  if [ -e $$log.failed ] || [ ! -s $$log ]; then status=1; fi; \
	done; \
	log=build/verdict/$$(basename $(CONFIG) .toml).log; \
	echo "signoff run -v $(CONFIG)"; \
	signoff run -v $(CONFIG) > $$log 2>&1 || status=1; \
	cat $$log; exit $$status

test: extracted probe unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff/pending:"; cat signoff/pending; echo; \
	for config in $(BLOCK_CONFIGS) $(CONFIG); do \
	  log=build/verdict/$$(basename $$config .toml).log; \
	  echo "$$config: $$(tail -n 1 $$log 2>/dev/null || echo 'no verdict: the run left no log')"; \
	done; exit $$status

clean:
	rm -rf build
