PDK_ROOT ?= /opt/pdk
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
IVERILOG ?= iverilog
VVP ?= vvp
TCLSH ?= tclsh

RTL := rtl/olowur_trim.sv
TESTS := build/tests/rtl

.PHONY: all rtl synth test-rtl clean

all: rtl synth

# compiled sequencer that d_cosim loads through ivlng
rtl: build/rtl/olowur_trim_cosim.vvp

build/rtl/olowur_trim_cosim.vvp: $(RTL) rtl/olowur_trim_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s olowur_trim_cosim -o $@ $^

# synthesis on sky130_fd_sc_hd and library leakage
synth: build/synth/leakage_nw.txt

build/synth/olowur_trim.v: $(RTL) scripts/synth.tcl
	$(TCLSH) scripts/synth.tcl $(LIBERTY) build/synth

build/synth/leakage_nw.txt: build/synth/olowur_trim.v scripts/leakage.tcl
	$(TCLSH) scripts/leakage.tcl $(LIBERTY) $< > $@.tmp
	mv $@.tmp $@
	@cat $@

# Icarus benches; each passes only on its own printed figure
test-rtl:
	@mkdir -p $(TESTS)
	$(IVERILOG) -g2012 -o $(TESTS)/reset.vvp $(RTL) tests/rtl/trim_reset_tb.sv
	$(VVP) -n $(TESTS)/reset.vvp > $(TESTS)/reset.log
	@grep '^unknown_outputs = ' $(TESTS)/reset.log
	@grep -q '^unknown_outputs = 0$$' $(TESTS)/reset.log
	$(IVERILOG) -g2012 -o $(TESTS)/directed.vvp $(RTL) tests/rtl/trim_directed_tb.sv
	$(VVP) -n $(TESTS)/directed.vvp > $(TESTS)/directed.log
	@grep '^FAIL\|^cases = \|^failures = ' $(TESTS)/directed.log
	@grep -q '^failures = 0$$' $(TESTS)/directed.log
	$(TCLSH) tests/rtl/leakage_test.tcl $(TESTS)/leakage

clean:
	rm -rf build/rtl build/synth $(TESTS)
