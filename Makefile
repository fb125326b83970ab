RTL      := rtl/hp_counters.sv rtl/hp_fsm.sv rtl/hp_logic.sv rtl/hp_cosim.sv
COSIM_SO := build/cosim/hp_cosim.so
CORES    ?= $(shell nproc)

.PHONY: all cosim logic-test tcl-test conversion transfer mismatch test layout png clean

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
conversion: cosim layout
	signoff sim signoff/habitat_probe.toml conversion --corner tt --at temp=27 --out build/conversion

# hp_analog alone over the range at every corner: the two-point residual and its split
transfer: layout
	tclsh benches/transfer.tcl build/transfer tt,ss_cold,ff_hot -40,-35,-30,-25,-20,-15,-10,-5,0,5,10,15,20,25,30,35,40,45,50,55,60,65,70,75,80,85 $(CORES)

# Ten fixed-seed mismatch samples at every corner: the residual at -40 C and the runts on ctrl
mismatch: layout
	tclsh benches/transfer.tcl build/mismatch tt,ss_cold,ff_hot -40,0,70 $(CORES) 10

# Own tests, the RTL testbench, then signoff run on every configuration in
# signoff/; only SIGNOFF PASS is signed off
test: cosim layout
	tclsh tests/run.tcl

# osc_core and its four cells as GDS in build/layout, then the wire loads of the
# osc_core level. Magic's batch mode hides Tcl errors, so both scripts exit 1 on one.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build
	$(MAGIC) layout/osc_core.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	$(MAGIC) layout/wires.tcl < /dev/null >> build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }

# The layout picture of the documentation, rendered by KLayout with the kit's layer colours
png: layout
	klayout -zz -r layout/render.py -rd gds=build/layout/osc_core.gds \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/osc_core.png

clean:
	rm -rf build
