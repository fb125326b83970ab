RTL      := rtl/hp_counters.sv rtl/hp_fsm.sv rtl/hp_logic.sv rtl/hp_cosim.sv
COSIM_SO := build/cosim/hp_cosim.so

.PHONY: all cosim logic-test tcl-test conversion test clean

all: cosim

cosim: $(COSIM_SO)

# vlnggen names its output after a .v source, so a .sv source leaves a hidden
# .so and an _obj_dir in the working folder; both are renamed here.
$(COSIM_SO): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module hp_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

build/hp_logic_tb.vvp: $(RTL) tests/rtl/hp_logic_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

logic-test: build/hp_logic_tb.vvp
	vvp -n $<

tcl-test:
	tclsh tests/all.tcl

# One conversion at tt, 27 C: the code and every figure of the run
conversion: cosim
	signoff sim signoff/habitat_probe.toml conversion --corner tt --at temp=27 --out build/conversion

# Own tests, the RTL testbench, then signoff run on every configuration in
# signoff/; only SIGNOFF PASS is signed off
test: cosim
	tclsh tests/run.tcl

clean:
	rm -rf build/cosim build/hp_logic_tb.vvp
