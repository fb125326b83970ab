.subckt aon_ctrl vdd vss rst_n enable sample done idle vdd_sw rst_sw_n iso

* CLEAR
* clear = done | !enable | !rst_n, with clear_b for the master latch
XMP1 done_b done vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, long L, low leakage
XMN1 done_b done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, low leakage
XMP2 clear done_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up, minimum width
XMP3 clear enable vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up, minimum width
XMP4 clear rst_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up, minimum width
XMN2 clear done_b clear_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three, doubled width
XMN3 clear_s1 enable clear_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three, doubled width
XMN4 clear_s2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three, doubled width
XMP5 clear_b clear vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, long L, low leakage
XMN5 clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, low leakage

* SAMPLE CLOCK
XMP6 sample_b sample vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, long L, low leakage
XMN6 sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, low leakage
XMP7 sample_t sample_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, long L, low leakage
XMN7 sample_t sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, low leakage

* WAKE LATCH, MASTER
* Edge-triggered on sample with D = enable. Clear resets master and slave
* together, so a sample held high through the clear cannot set it again.
XMP8 enable sample_t master_d vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate, conducts while sample is low
XMN8 enable sample_b master_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate, conducts while sample is low
XMP9 master_q master_d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2 with clear_b, low leakage
XMP10 master_q clear_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2 with clear_b, low leakage
XMN9 master_q master_d master_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, doubled width
XMN10 master_s clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, doubled width
XMP11 master_f master_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, weaker than the input gate
XMN11 master_f master_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, weaker than the input gate
XMP12 master_f sample_b master_d vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, conducts while sample is high
XMN12 master_f sample_t master_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, conducts while sample is high

* WAKE LATCH, SLAVE
XMP13 master_q sample_b slave_d vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ transfer gate, conducts while sample is high
XMN13 master_q sample_t slave_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ transfer gate, conducts while sample is high
XMP14 wake_s slave_d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 with clear, series pull-up doubled
XMP15 wake clear wake_s vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 with clear, series pull-up doubled
XMN14 wake slave_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, low leakage
XMN15 wake clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, low leakage
XMP16 slave_f wake vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, weaker than the transfer gate
XMN16 slave_f wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, weaker than the transfer gate
XMP17 slave_f sample_t slave_d vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, conducts while sample is low
XMN17 slave_f sample_b slave_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, conducts while sample is low

* IDLE
XMP18 idle wake vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the host pin
XMN18 idle wake vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the host pin

* HEADER
XMP19 header_g wake vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switches the header gate in about 1 ns
XMN19 header_g wake vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off while asleep, long L
XMPH vdd_sw header_g vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.5 kohm at ss_cold (2 mV at 5 uA), under 0.1 nA off at ff_hot

* SWITCHED SUPPLY UP
* The NAND is gated by wake, so a vdd_sw left floating mid-rail while
* asleep draws no current. The weak pull-down puts its threshold high.
XMP20 up_b wake vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, long L, low leakage
XMP21 up_b vdd_sw vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong against the pull-down, threshold near 1.2 V
XMN20 up_b vdd_sw up_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, threshold near 1.2 V
XMN21 up_s wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while asleep

* ISOLATION AND LOGIC RESET
XMP22 iso up_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 19 iso_and gates
XMN22 iso up_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 19 iso_and gates
XMP23 iso_b iso vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, long L, low leakage
XMN23 iso_b iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, low leakage
XMP24 rst_sw_n iso_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic reset net
XMN24 rst_sw_n iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, low leakage

.ends aon_ctrl
