# ==============================================================================
# Makefile  Simulation, tests and sign-off of ccf_pa
# ==============================================================================

CONFIG  := signoff/ccf_pa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
PACKAGES := numpy scipy matplotlib scikit-rf pytest
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: sim check deps test layout layout-plot signoff pending waveforms band drive edges cpu tables bracket \
        crossings bus-run losses clean

# ------------------------------------------------------------------------------
# Carrier at typical
# ------------------------------------------------------------------------------

sim: $(VENV)/.done layout
	signoff sim $(CONFIG) carrier --corner tt --at freq=2.4e9 --at pin_dbm=0 \
	  --samples 0 --out build/sim | head -n 1 | tr ',' '\n' \
	  | grep -E 'pout_dbm|gain_db|pae_pct|pdc_mw|compression_db'

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: deps test layout signoff pending

deps: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)
	touch $@

test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN     := power_stage driver

layout: $(DRAWN:%=build/gds/%.gds)

# Each script draws its cell in the current folder and writes CELL.gds.
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 \
	  || { tail -n 20 $*.log; exit 1; }
	test -s $@

# Picture of the drawn cells, doc/layout.png. KLayout's Python module is in
# $PYTHON_EXE on the build machine, not in the venv. A missing GDS stops it.
LAYOUT_PY  ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PLOT_CELLS ?= $(DRAWN)
PLOT_PNG   ?= doc/layout.png
layout-plot: $(PLOT_CELLS:%=build/gds/%.gds)
	$(LAYOUT_PY) scripts/layout_plot.py $(PLOT_PNG) $^

# Every configuration is run whole; the last line of each is its verdict.
signoff: $(VENV)/.done
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# ------------------------------------------------------------------------------
# Datasheet figures
# ------------------------------------------------------------------------------

# One carrier run at each end and the centre of the band, each in its own
# folder. signoff sim exits 1 when a row is missed, so the copy of its
# results is the check that the run happened.
waveforms: $(VENV)/.done layout
	for freq in 2.1e9 2.4e9 2.7e9; do \
	  signoff sim $(CONFIG) carrier --corner tt --at freq=$$freq --at pin_dbm=0 \
	    --samples 0 --out build/waveforms/run_$$freq > /dev/null; \
	  mkdir -p build/waveforms/$$freq; \
	  cp build/waveforms/run_$$freq/spec/carrier/tt_*/carrier*.* build/waveforms/$$freq/ || exit 1; \
	done
	$(PYTHON) scripts/drain_waveforms.py build/waveforms doc

# Pout and PAE from 2.0 to 2.8 GHz at tt and slow_hot, three runs at a time
band: $(VENV)/.done layout
	$(PYTHON) scripts/band_curves.py build/band doc

# The model testbench at typical: the drive sweep with the fitted model
drive: $(VENV)/.done layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/drive > /dev/null; \
	  test -s build/drive/spec/model/tt/sweep.csv
	$(PYTHON) scripts/drive_curves.py build/drive/spec/model/tt doc/drive.png

# Both edges with the carrier applied, from the last whole sign-off run
edges: $(VENV)/.done
	$(PYTHON) scripts/edge_plots.py build/signoff/ccf_pa/spec doc/edges.png

# Tables of the last whole sign-off run
tables: $(VENV)/.done
	$(PYTHON) scripts/datasheet_tables.py build/signoff/ccf_pa/spec doc/tables

cpu: $(VENV)/.done layout
	$(PYTHON) scripts/cpu_table.py $(CONFIG) doc/cpu_time.rst

# The coil law bracketed by a coil of Q 10 at every frequency
bracket: $(VENV)/.done layout
	$(PYTHON) scripts/coil_bracket.py build/bracket doc/coil_bracket.rst --jobs 3 --cores 3

# Each block's shortest testbench at the crossing corners
crossings: $(VENV)/.done layout
	$(PYTHON) scripts/crossings.py build/crossings doc/crossings.rst

# The extracted carrier with the drawn buses' resistance, slow_hot at 2.4 GHz
# and tt at the band edges
bus-run: $(VENV)/.done layout
	$(PYTHON) scripts/bus_resistance_run.py build/bus_run slow_hot 2.4e9 > doc/bus_resistance.txt
	$(PYTHON) scripts/bus_resistance_run.py build/bus_run_tt_2.1e9 tt 2.1e9 > build/bus_tt_2.1.txt
	$(PYTHON) scripts/bus_resistance_run.py build/bus_run_tt_2.7e9 tt 2.7e9 > build/bus_tt_2.7.txt
	{ cat build/bus_tt_2.1.txt; echo; tail -n +2 build/bus_tt_2.7.txt; } > doc/bus_resistance_edges.txt
	cat doc/bus_resistance.txt doc/bus_resistance_edges.txt

# Power lost in each part at 2.1, 2.4 and 2.7 GHz, schematic and extracted
losses: $(VENV)/.done layout
	$(PYTHON) scripts/loss_table.py build/losses doc/losses.rst

clean:
	rm -rf build
