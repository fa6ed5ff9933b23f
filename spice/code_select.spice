.subckt code_select PHASE TEST S0 S1 S2 S3 S4 CA0 CA1 CA2 CA3 CA4 CB0 CB1 CB2 CB3 CB4 DA0 DA1 DA2 DA3 DA4 DB0 DB1 DB2 DB3 DB4 VDD VSS

* minimum-size logic with hvt pullups for leakage, 10 fF dac load at most
* select pfets are 0.6 um long for 40% less edge leakage, test being static, and clear of the 0.25 to 0.5 um bin that leaks at ss

* control inverters
xtest_in_p test_n TEST VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtest_in_n test_n TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_in_p phase_n PHASE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_in_n phase_n PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit a0
xtrial_a0_n S0 TEST select_a0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_a0_p S0 test_n select_a0 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_a0_n CA0 test_n select_a0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_a0_p CA0 TEST select_a0 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a0_pa gate_a0_n PHASE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a0_pb gate_a0_n select_a0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a0_na gate_a0_n PHASE gate_a0_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a0_nb gate_a0_stack select_a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_a0_p DA0 gate_a0_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_a0_n DA0 gate_a0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit a1
xtrial_a1_n S1 TEST select_a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_a1_p S1 test_n select_a1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_a1_n CA1 test_n select_a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_a1_p CA1 TEST select_a1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a1_pa gate_a1_n PHASE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a1_pb gate_a1_n select_a1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a1_na gate_a1_n PHASE gate_a1_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a1_nb gate_a1_stack select_a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_a1_p DA1 gate_a1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_a1_n DA1 gate_a1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit a2
xtrial_a2_n S2 TEST select_a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_a2_p S2 test_n select_a2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_a2_n CA2 test_n select_a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_a2_p CA2 TEST select_a2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a2_pa gate_a2_n PHASE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a2_pb gate_a2_n select_a2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a2_na gate_a2_n PHASE gate_a2_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a2_nb gate_a2_stack select_a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_a2_p DA2 gate_a2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_a2_n DA2 gate_a2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit a3
xtrial_a3_n S3 TEST select_a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_a3_p S3 test_n select_a3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_a3_n CA3 test_n select_a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_a3_p CA3 TEST select_a3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a3_pa gate_a3_n PHASE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a3_pb gate_a3_n select_a3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a3_na gate_a3_n PHASE gate_a3_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a3_nb gate_a3_stack select_a3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half the msb pullup for half its units
xdrive_a3_p DA3 gate_a3_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_a3_n DA3 gate_a3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit a4
xtrial_a4_n S4 TEST select_a4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_a4_p S4 test_n select_a4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_a4_n CA4 test_n select_a4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_a4_p CA4 TEST select_a4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a4_pa gate_a4_n PHASE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a4_pb gate_a4_n select_a4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a4_na gate_a4_n PHASE gate_a4_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_a4_nb gate_a4_stack select_a4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.5 um pullup, 2.8 kohm at tt, holds the msb dac units at vdd while the regeneration nodes ramp
xdrive_a4_p DA4 gate_a4_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive_a4_n DA4 gate_a4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit b0
xtrial_b0_n S0 TEST select_b0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_b0_p S0 test_n select_b0 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_b0_n CB0 test_n select_b0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_b0_p CB0 TEST select_b0 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b0_pa gate_b0_n phase_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b0_pb gate_b0_n select_b0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b0_na gate_b0_n phase_n gate_b0_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b0_nb gate_b0_stack select_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_b0_p DB0 gate_b0_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_b0_n DB0 gate_b0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit b1
xtrial_b1_n S1 TEST select_b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_b1_p S1 test_n select_b1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_b1_n CB1 test_n select_b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_b1_p CB1 TEST select_b1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b1_pa gate_b1_n phase_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b1_pb gate_b1_n select_b1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b1_na gate_b1_n phase_n gate_b1_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b1_nb gate_b1_stack select_b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_b1_p DB1 gate_b1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_b1_n DB1 gate_b1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit b2
xtrial_b2_n S2 TEST select_b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_b2_p S2 test_n select_b2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_b2_n CB2 test_n select_b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_b2_p CB2 TEST select_b2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b2_pa gate_b2_n phase_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b2_pb gate_b2_n select_b2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b2_na gate_b2_n phase_n gate_b2_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b2_nb gate_b2_stack select_b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_b2_p DB2 gate_b2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_b2_n DB2 gate_b2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit b3
xtrial_b3_n S3 TEST select_b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_b3_p S3 test_n select_b3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_b3_n CB3 test_n select_b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_b3_p CB3 TEST select_b3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b3_pa gate_b3_n phase_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b3_pb gate_b3_n select_b3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b3_na gate_b3_n phase_n gate_b3_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b3_nb gate_b3_stack select_b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half the msb pullup for half its units
xdrive_b3_p DB3 gate_b3_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_b3_n DB3 gate_b3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit b4
xtrial_b4_n S4 TEST select_b4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrial_b4_p S4 test_n select_b4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_b4_n CB4 test_n select_b4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode_b4_p CB4 TEST select_b4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b4_pa gate_b4_n phase_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b4_pb gate_b4_n select_b4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b4_na gate_b4_n phase_n gate_b4_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_b4_nb gate_b4_stack select_b4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.5 um pullup, 2.8 kohm at tt, holds the msb dac units at vdd while the regeneration nodes ramp
xdrive_b4_p DB4 gate_b4_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive_b4_n DB4 gate_b4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
cgate_a0_n gate_a0_n VSS 0.5f
cgate_a1_n gate_a1_n VSS 0.5f
cgate_a2_n gate_a2_n VSS 0.5f
cgate_a3_n gate_a3_n VSS 0.5f
cgate_a4_n gate_a4_n VSS 0.5f
cgate_b0_n gate_b0_n VSS 0.5f
cgate_b1_n gate_b1_n VSS 0.5f
cgate_b2_n gate_b2_n VSS 0.5f
cgate_b3_n gate_b3_n VSS 0.5f
cgate_b4_n gate_b4_n VSS 0.5f
cphase_n phase_n VSS 2f
cselect_a0 select_a0 VSS 0.5f
cselect_a1 select_a1 VSS 0.5f
cselect_a2 select_a2 VSS 0.5f
cselect_a3 select_a3 VSS 0.5f
cselect_a4 select_a4 VSS 0.5f
cselect_b0 select_b0 VSS 0.5f
cselect_b1 select_b1 VSS 0.5f
cselect_b2 select_b2 VSS 0.5f
cselect_b3 select_b3 VSS 0.5f
cselect_b4 select_b4 VSS 0.5f
ctest_n test_n VSS 2f
.ends code_select
