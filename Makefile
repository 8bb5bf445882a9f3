# Harquen build: netlists from the schematics, then the tests

CELLS := harquen_bias harquen_ota harquen_int2 harquen_quantizer harquen_dac1 harquen_dac2 harquen_dacdrv
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# Python packages in a venv of the project's own, first on PATH so that signoff's post scripts use it too
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# xschem runs that start together can exit 1 without a netlist unless HOME has .xschem
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists sim test pytest signoff clean crossings dr2 dr4 dr6

all: netlists $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

clean:
	rm -rf build

# Tests: pytest, then signoff on every configuration; the pending list and run times are printed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: pytest signoff

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

signoff: netlists $(VENV)/.installed
	@echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending || true
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	    $(PYTHON) -m harquen.runtimes build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

sim: netlists $(VENV)/.installed
	signoff sim signoff/harquen.toml loop_pos --corner tt --samples 0

# Long runs outside CI; each leaves its figures in build/sweeps/NAME and doc/crossings.rst records them
SWEEPS := sweeps/harquen_sweeps.toml
CROSSING_BENCHES := bias_loop bias_startup ota_loop int2_loop int2_gm quantizer dac_isi noise

crossings: netlists $(VENV)/.installed
	signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 4 --out build/sweeps/crossings

dr2: netlists $(VENV)/.installed
	signoff sim $(SWEEPS) bias_supply --corner ss_cold --at vdd=1.0,1.04,1.08,1.12,1.16,1.2,1.24,1.28,1.32 -j 4 --out build/sweeps/dr2

dr4: netlists $(VENV)/.installed
	signoff sim $(SWEEPS) dac1_current --corner tt --samples 50 -j 4 --out build/sweeps/dr4

dr6: netlists $(VENV)/.installed
	signoff sim $(SWEEPS) loop_swing --corner ss_cold,ff_hot --samples 0 -j 2 --out build/sweeps/dr6
