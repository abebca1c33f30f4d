PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice

CTRL := build/ctrl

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

.PHONY: all clean test
.DELETE_ON_ERROR:

all: $(CTRL)/keisrmod_ctrl.spice

# SYNTHESIS
# abc writes its scratch files under TMPDIR.
$(CTRL)/keisrmod_ctrl.json: rtl/keisrmod_ctrl.sv Makefile
	mkdir -p $(CTRL)
	TMPDIR=/tmp yosys -q -l $(CTRL)/yosys.log -p "$(SYNTH)"

# CELL NETLIST
$(CTRL)/keisrmod_ctrl.spice: $(CTRL)/keisrmod_ctrl.json scripts/cells_netlist.py
	python3 scripts/cells_netlist.py --json $< --kit $(KIT_SPICE) --top keisrmod_ctrl \
	  --ports "clk en b rst dout" --output $@

# TESTS
test: all
	python3 -m pytest -q tests

clean:
	rm -rf $(CTRL)
