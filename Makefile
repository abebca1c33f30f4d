PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice

CTRL := build/ctrl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := opamp1 trim_dac sr_integrator

# Power-gating and probe cells need supplies or pins that the macro lacks.
DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*

# The Liberty is read first so that check knows which cell pins drive.
SYNTH := read_liberty -lib $(LIBERTY); \
  read_slang rtl/keisrmod_ctrl.sv; \
  synth -top keisrmod_ctrl -flatten; \
  dfflibmap $(DONT_USE) -liberty $(LIBERTY); \
  abc $(DONT_USE) -liberty $(LIBERTY); \
  setundef -zero; \
  opt_clean -purge; \
  check -assert; \
  tee -q -o $(CTRL)/stat.txt stat -liberty $(LIBERTY); \
  hierarchy -top keisrmod_ctrl -purge_lib; \
  write_json $(CTRL)/keisrmod_ctrl.json

.PHONY: all clean test layout extractions crossings plots flow mismatch datasheet
.DELETE_ON_ERROR:

all: $(CTRL)/keisrmod_ctrl.spice layout

# SYNTHESIS
# abc writes its scratch files under TMPDIR.
$(CTRL)/keisrmod_ctrl.json: rtl/keisrmod_ctrl.sv Makefile
	mkdir -p $(CTRL)
	TMPDIR=/tmp yosys -q -l $(CTRL)/yosys.log -p "$(SYNTH)"

# CELL NETLIST
$(CTRL)/keisrmod_ctrl.spice: $(CTRL)/keisrmod_ctrl.json scripts/cells_netlist.py
	python3 scripts/cells_netlist.py --json $< --kit $(KIT_SPICE) --top keisrmod_ctrl \
	  --ports "clk en por_n b rst dout" --output $@

# LAYOUT
# Devices come from the kit's Magic generators, one folder a block; the
# klayout.db scripts place and wire them.
layout: build/gds/sr_integrator.gds

build/devices/%/done: layout/%.devices layout/devices.tcl
	rm -rf build/devices/$*
	mkdir -p build/devices/$*
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl $< build/devices/$* \
	  > build/devices/$*.log 2>&1 </dev/null
	touch $@

build/gds/sr_integrator.gds: layout/sr_integrator.py layout/opamp1.py layout/trim_dac.py layout/geometry.py \
  $(foreach block,$(DRAWN),build/devices/$(block)/done)
	mkdir -p build/gds
	$(PYTHON_EXE) layout/sr_integrator.py --devices build/devices --output $@

# EXTRACTIONS FOR THE MATCHING TESTS
# Magic's flat device list and signoff's netlist with parasitic capacitance
build/layout/flat.ext: build/gds/sr_integrator.gds layout/flat_extract.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && LAYOUT_GDS=$(CURDIR)/$< magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/flat_extract.tcl > extract.log 2>&1 </dev/null
	test -s $@

build/extracted/sr_integrator.spice: build/gds/sr_integrator.gds $(foreach block,$(DRAWN),cells/$(block).spice)
	signoff extract signoff/sr_integrator.toml sr_integrator

extractions: build/layout/flat.ext build/extracted/sr_integrator.spice

# TESTS
# pytest lives in a venv of the project's own, pinned in requirements.txt
VENV := build/venv

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: all extractions $(VENV)/done
	$(VENV)/bin/python -m pytest -q tests

# PLOTS
# The committed picture of the drawn core, remade from the layout
plots: build/gds/sr_integrator.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/gds/sr_integrator.gds doc/sr_integrator_layout.png --width 600

# ONE-OFF RUNS
# Crossed corners of every block, outside CI; the record is committed
crossings: all
	bash crossings/run.sh

# MISMATCH RECORD
# Both mismatch rows at 200 fixed seeds, outside CI. signoff sim exits 1 when
# a run fails or a row is unmet, and the record lists both, so only its other
# exit codes (2 for a configuration it cannot read) stop the target.
MISMATCH := build/mismatch
MISMATCH_SAMPLES := 200
MISMATCH_JOBS ?= 3
MISMATCH_SIM = signoff sim signoff/keisrmod.toml opamp1_gain trim --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH)

mismatch: all $(VENV)/done
	$(MISMATCH_SIM) || test $$? -eq 1
	$(VENV)/bin/python scripts/mismatch_record.py $(MISMATCH) --samples $(MISMATCH_SAMPLES) --command "$(MISMATCH_SIM)"

# DATASHEET CURVES
# From the spec folder of a whole sign-off run and the mismatch record; name
# the run in DATASHEET_RUN
SIGNOFF_SPEC ?= build/signoff/keisrmod/spec
DATASHEET_RUN ?= signoff run of the work tree
datasheet: $(VENV)/done
	$(VENV)/bin/python scripts/datasheet_plots.py $(SIGNOFF_SPEC) --offsets mismatch/offsets.csv \
	  --label "$(DATASHEET_RUN)" --offset-label "make mismatch, mismatch/record.md" --out doc

# STOCK FLOW
# The control logic alone, as the logic_flow bench runs it
flow:
	bash flow/run.sh

clean:
	rm -rf $(CTRL) build/devices build/gds build/layout build/extracted
