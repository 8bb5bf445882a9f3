# Harquen build: netlists from the schematics, then the tests

CELLS := harquen_bias harquen_ota harquen_int2 harquen_quantizer harquen_dac1 harquen_dac2 harquen_dacdrv
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# Python packages in a venv of the project's own, first on PATH so that signoff's post scripts use it too
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Layouts drawn by one Magic script a cell
LAYOUTS := build/layout/harquen_quantizer.gds build/layout/harquen_dac1.gds build/layout/harquen_dac2.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# xschem runs that start together can exit 1 without a netlist unless HOME has .xschem
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layout latchup plots sim test pytest signoff clean crossings dr2 dr4 dr6 power decimator decimator-flow datasheet-plots

all: netlists layout $(VENV)/.installed

# pydsm, the outside reference for the SNDR measurement, builds only where libopenblas-dev is installed
$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest pydsm
	touch $@

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# Magic waits at its prompt after an error in a script, so stdin is closed
build/layout/%.gds: layout/%.tcl layout/row.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "layout of $* was not written, see build/layout/$*.log"; exit 1; }

# DAC1's GDS gets EXTBlock over its rppd bars from layout/extblock.py
build/layout/harquen_dac1.gds: layout/extblock.py

# The kit's latch-up rule LU.b on each part of every N+ diffusion, where the kit's deck in the
# sign-off DRC flags a diffusion only when all of it is out of reach
latchup: layout
	@status=0; for gds in $(LAYOUTS); do \
	    klayout -b -rd gds=$$gds -r layout/latchup.py || status=1; \
	done; exit $$status

# Layout plots in doc/, committed
plots: $(LAYOUTS:build/layout/%.gds=doc/%.png)

doc/%.png: build/layout/%.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py

clean:
	rm -rf build

# Tests: pytest, the latch-up check, then signoff on every configuration; the pending list and
# the loop run times are printed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: pytest latchup signoff

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

signoff: netlists layout $(VENV)/.installed
	@echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending || true
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	$(PYTHON) -m harquen.runtimes build/signoff/harquen || status=1; \
	exit $$status

sim: netlists layout $(VENV)/.installed
	signoff sim signoff/harquen.toml loop_pos --corner tt --samples 0

# sinc3 decimator: its Icarus benches (seconds), and its OpenROAD flow with slack at each corner (minutes, two threads)
decimator: $(VENV)/.installed
	signoff sim signoff/harquen.toml decimator --out build/decimator

decimator-flow: $(VENV)/.installed
	signoff sim signoff/harquen.toml decimator_flow --out build/decimator_flow

# Long runs outside CI; each leaves its figures in build/sweeps/NAME and doc/crossings.rst records them
SWEEPS := sweeps/harquen_sweeps.toml
CROSSING_BENCHES := bias_loop bias_startup ota_loop int2_loop int2_gm quantizer dac_isi dac1_saturation noise

crossings: netlists $(VENV)/.installed
	signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 4 --out build/sweeps/crossings

dr2: netlists $(VENV)/.installed
	signoff sim $(SWEEPS) bias_supply --corner ss_cold --at vdd=1.0,1.04,1.08,1.12,1.16,1.2,1.24,1.28,1.32 -j 4 --out build/sweeps/dr2

dr4: netlists $(VENV)/.installed
	signoff sim $(SWEEPS) dac1_current --corner tt --samples 50 -j 4 --out build/sweeps/dr4

dr6: netlists $(VENV)/.installed
	signoff sim $(SWEEPS) loop_swing --corner ss_cold,ff_hot --samples 0 -j 2 --out build/sweeps/dr6

power: netlists $(VENV)/.installed
	signoff sim $(SWEEPS) power_blocks --corner tt --samples 0 --out build/sweeps/power

# Datasheet plots: the model and agreement benches at tt, then the model's spectrum, DC and level
# sweeps on that run's parameters, with the agreement run's transistor points
DATASHEET_RUN := build/datasheet/spec
datasheet-plots: netlists layout $(VENV)/.installed
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/harquen.toml model agreement --corner tt --out build/datasheet
	$(PYTHON) -m harquen.plots --params $(DATASHEET_RUN)/model/tt/harquen_model.params \
	    --agreement-log $(DATASHEET_RUN)/agreement/tt/command.log --out doc
