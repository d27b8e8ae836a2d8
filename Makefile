BUILD ?= build
PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT_CELLS)/spice/sg13g2_stdcell.spice
CELL_VERILOG := $(KIT_CELLS)/verilog/sg13g2_udp.v $(KIT_CELLS)/verilog/sg13g2_stdcell.v

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SAR_RTL := rtl/rigmac_cg.sv rtl/rigmac_sar.sv
SAR_PORTS := CLK RST_N CMP B0 B1 B2 B3 B4 RSTX LATCH CODE0 CODE1 CODE2 CODE3 CODE4 DONE VDD VSS

# abc hangs with a long TMPDIR
export TMPDIR := /tmp

.PHONY: build test column headroom netlists cosim synth sar_rtl sar_gates layout clean
.DELETE_ON_ERROR:

# TOP
build: cosim synth layout

# The core's configuration runs beside the column's on two cores, so that its time hides behind the
# column's longest runs; its report follows the column's.
test: build
	python3 -m pytest -q tests
	@mkdir -p $(BUILD)
	@signoff run -j 2 signoff/core.toml > $(BUILD)/core.log 2>&1 & core=$$!; \
	signoff run signoff/rigmac.toml; rigmac=$$?; \
	wait $$core; core_rc=$$?; \
	echo "signoff run signoff/core.toml"; cat $(BUILD)/core.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$rigmac -eq 0 && test $$core_rc -eq 0

# The column at typical, with the code of every conversion
column: build
	signoff sim signoff/rigmac.toml column --corner tt --out $(BUILD)/column
	@grep -h '^frame' $(BUILD)/column/spec/column/tt/post.log

# Device margins of the clamp, mirror and DAC at every corner, on the schematic
headroom: build
	signoff sim signoff/rigmac.toml headroom --schematic --out $(BUILD)/headroom

# Regular netlists and benches typed out by their scripts
netlists:
	python3 ip/rigmac_dac.py ip/rigmac_dac.sp
	python3 ip/rigmac_array.py ip/rigmac_array.sp
	python3 benches/column.py

# LAYOUT
layout: $(BUILD)/gds/rigmac_core.gds

$(BUILD)/gds/rigmac_core.gds: layout/rigmac_core.py ip/rigmac_core.sp ip/rigmac_clamp.sp ip/rigmac_mirror.sp ip/rigmac_dac.sp
	$(LAYOUT_PYTHON) layout/rigmac_core.py $@

# LOGIC
sar_rtl:
	scripts/sar_rtl.sh $(BUILD)/sar_rtl

sar_gates: $(BUILD)/synth/rigmac_sar.v
	scripts/sar_rtl.sh $(BUILD)/sar_gates $(abspath $(CELL_VERILOG) $<)

# D_COSIM MODEL
# vlnggen names its output after the first .v source; with .sv sources it writes ".so".
cosim: $(BUILD)/cosim/rigmac_sar_cosim.so

$(BUILD)/cosim/rigmac_sar_cosim.so: $(SAR_RTL) rtl/rigmac_sar_cosim.sv
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module rigmac_sar_cosim --build-jobs 2 -Wall \
		$(abspath $^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(@D)/.so || { cat $(@D)/vlnggen.log; exit 1; }
	mv $(@D)/.so $@

# SYNTHESIS
synth: $(BUILD)/synth/rigmac_sar.sp

$(BUILD)/synth/rigmac_sar.json $(BUILD)/synth/rigmac_sar.v &: $(SAR_RTL)
	mkdir -p $(@D)
	yosys -q -l $(@D)/yosys.log -p "\
		read_liberty -lib $(LIBERTY); \
		read_verilog -sv -DSYNTHESIS $^; \
		hierarchy -check -top rigmac_sar; \
		synth -top rigmac_sar -flatten; \
		dfflibmap -liberty $(LIBERTY); \
		abc -liberty $(LIBERTY); \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		opt_clean -purge; \
		tee -q -o $(@D)/stat.txt stat -liberty $(LIBERTY); \
		check -assert; \
		write_json $(@D)/rigmac_sar.json; \
		write_verilog -noattr $(@D)/rigmac_sar.v"

$(BUILD)/synth/rigmac_sar.sp: $(BUILD)/synth/rigmac_sar.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $@ --top rigmac_sar --subckt rigmac_sar_gates \
		--ports "$(SAR_PORTS)" --kit-spice $(CELL_SPICE)

clean:
	rm -rf $(BUILD)
