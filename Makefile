RTL      := rtl/hp_counters.sv rtl/hp_fsm.sv rtl/hp_logic.sv rtl/hp_cosim.sv
COSIM_SO := build/cosim/hp_cosim.so
CORES    ?= $(shell nproc)

.PHONY: all cosim logic-test tcl-test conversion transfer mismatch test layout png plots clean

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

build/hp_logic_tb.vvp: $(RTL) tests/rtl/hp_logic_tb.sv tests/rtl/hp_tb_common.svh
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -I tests/rtl -o $@ $(filter %.sv,$^)

logic-test: build/hp_logic_tb.vvp
	vvp -n $<

tcl-test:
	tclsh tests/all.tcl

# One conversion at tt, 27 C: the code and every figure of the run. signoff sim exits 1
# when a row misses, and tee drops that status: the target fails only when no code was
# printed, and lists missed rows for information. make test keeps the verdict.
conversion: cosim layout
	signoff sim signoff/habitat_probe.toml conversion --corner tt --at temp=27 --out build/conversion 2>&1 | tee build/conversion.log
	@grep -Eq '^conversion .*[:,] code=[0-9]+,.* code_error_lsb=[0-9.e+-]+' build/conversion.log || \
		{ echo "conversion: no code printed, the conversion did not run"; exit 1; }
	@grep '^row [^,]*, missed' build/conversion.log | sed 's/^row /information, missed: /' || true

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

# hp_logic synthesised at typical as instances of the kit's cells, which load
# vdd_sw in the power-down bench
LOGIC_RTL   := rtl/hp_counters.sv rtl/hp_fsm.sv rtl/hp_logic.sv
LOGIC_SPICE := build/logic/hp_logic.spice

.PHONY: logic-netlist flow

logic-netlist: $(LOGIC_SPICE)

$(LOGIC_SPICE): $(LOGIC_RTL) flow/logic_spice.tcl
	tclsh flow/logic_spice.tcl $@ $(LOGIC_RTL)

# hp_logic through the stock OpenROAD flow into build/flow, with its slack and violations
flow:
	tclsh benches/flow.tcl

# osc_core and its four cells as GDS in build/layout, then the wire loads of the
# osc_core level. Magic's batch mode hides Tcl errors, so both scripts exit 1 on one.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build
	$(MAGIC) layout/osc_core.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	$(MAGIC) layout/wires.tcl < /dev/null >> build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }

# The layout picture of the documentation, rendered by KLayout with the kit's layer colours
# The datasheet's plots from the run folder of a signoff run, drawn by gnuplot
RUN ?= build/signoff/habitat_probe

plots:
	tclsh doc/plots/plots.tcl $(RUN)

png: layout
	klayout -zz -r layout/render.py -rd gds=build/layout/osc_core.gds \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/osc_core.png

clean:
	rm -rf build
