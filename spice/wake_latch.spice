.subckt wake_latch CK PHASE ENABLE RXEN OUTA OUTB WAKE_A WAKE_B VDD VSS

* minimum-size logic with hvt pullups for leakage, 0.6 um rxen pullups
xphase_in_p phase_n PHASE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_in_n phase_n PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set a
xset_a_pck set_a_n CK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_a_pphase set_a_n PHASE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_a_penable set_a_n ENABLE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_a_pflag set_a_n OUTA VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_a_nck set_a_n CK set_a_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_a_nphase set_a_stack1 PHASE set_a_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_a_nenable set_a_stack2 ENABLE set_a_stack3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_a_nflag set_a_stack3 OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_a_p set_a set_a_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_a_n set_a set_a_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch a, reset by rxen low, set only while wake_b is clear
xlatch_a_prxen wake_a_n RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_a_pset latch_a_up set_a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_a_pother latch_a_up wake_b_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_a_phold wake_a_n WAKE_A latch_a_up VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_a_nrxen wake_a_n RXEN latch_a_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_a_nset latch_a_down set_a latch_a_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_a_nother latch_a_stack wake_b_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_a_nhold latch_a_down WAKE_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwake_a_p WAKE_A wake_a_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwake_a_n WAKE_A wake_a_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set b
xset_b_pck set_b_n CK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_b_pphase set_b_n phase_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_b_penable set_b_n ENABLE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_b_pflag set_b_n OUTB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_b_nck set_b_n CK set_b_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_b_nphase set_b_stack1 phase_n set_b_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_b_nenable set_b_stack2 ENABLE set_b_stack3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_b_nflag set_b_stack3 OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_b_p set_b set_b_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_b_n set_b set_b_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch b, reset by rxen low, set only while wake_a is clear
xlatch_b_prxen wake_b_n RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_b_pset latch_b_up set_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_b_pother latch_b_up wake_a_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_b_phold wake_b_n WAKE_B latch_b_up VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_b_nrxen wake_b_n RXEN latch_b_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_b_nset latch_b_down set_b latch_b_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_b_nother latch_b_stack wake_a_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_b_nhold latch_b_down WAKE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwake_b_p WAKE_B wake_b_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwake_b_n WAKE_B wake_b_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
cphase_n phase_n VSS 0.5f
cset_a set_a VSS 0.5f
cset_a_n set_a_n VSS 0.5f
cset_b set_b VSS 0.5f
cset_b_n set_b_n VSS 0.5f
cwake_a_n wake_a_n VSS 0.5f
cwake_b_n wake_b_n VSS 0.5f
.ends wake_latch
