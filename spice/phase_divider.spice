.subckt phase_divider CLK RXEN TEST CK PHASE DPHASE ENABLE RXS CKSEQ VDD VSS

* minimum-size logic with hvt pullups for leakage unless noted
* pullups on rxen, test and the clears are 0.6 um long for 40% less edge leakage, at no switching cost since their gates are static
* keep 0.42 um hvt pfets out of 0.25 to 0.5 um length, a model bin that leaks microamperes at ss

* clock input schmitt trigger
* clk may come with edges of tens of ns, so the hysteresis squares it before any gate or flop sees it
xclock_in_pa clock_in_up CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_in_pb clock_bar CLK clock_in_up VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_in_nb clock_bar CLK clock_in_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_in_na clock_in_down CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 um feedback keeps the hysteresis and cuts the crowbar current at each edge to a third
xclock_in_pfeed clock_in_up clock_bar VSS VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_in_nfeed clock_in_down clock_bar VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_early_p clock_early clock_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_early_n clock_early clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* non-overlapping clock pairs for the flops and the gate latch
* each phase opens only once the other pair has fully closed, so no flop can race through at a slow clock edge
* the slave pairs open as ck falls, and phase, enable and rxs follow three stages later, once ck is low
xclock_high_pa clock_high_up clock_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_high_pb clock_high clock_low clock_high_up VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_high_na clock_high clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_high_nb clock_high clock_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_high_inv_p clock_high_n clock_high VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_high_inv_n clock_high_n clock_high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_low_gate_pa clock_low_n clock_bar VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_low_gate_pb clock_low_n clock_high_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_low_gate_na clock_low_n clock_bar clock_low_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_low_gate_nb clock_low_gate_stack clock_high_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_low_inv_p clock_low clock_low_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_low_inv_n clock_low clock_low_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rxs flop, falling edge, cleared by rxen low
xrxs_master_pass_n RXEN clock_high rxs_master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_master_pass_p RXEN clock_high_n rxs_master VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_master_clear_pa rxs_master_n rxs_master VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_master_clear_pb rxs_master_n RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_master_clear_na rxs_master_n rxs_master rxs_master_clear_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_master_clear_nb rxs_master_clear_stack RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_master_keep_p rxs_master_fb rxs_master_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_master_keep_n rxs_master_fb rxs_master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_master_hold_n rxs_master_fb clock_high_n rxs_master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_master_hold_p rxs_master_fb clock_high rxs_master VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_slave_pass_n rxs_master_n clock_low rxs_slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_slave_pass_p rxs_master_n clock_low_n rxs_slave VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_slave_out_p rxs_q rxs_slave VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_slave_out_n rxs_q rxs_slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_slave_clear_pa rxs_q_n rxs_q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_slave_clear_pb rxs_q_n RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_slave_clear_na rxs_q_n rxs_q rxs_slave_clear_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_slave_clear_nb rxs_slave_clear_stack RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_slave_hold_n rxs_q_n clock_low_n rxs_slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_slave_hold_p rxs_q_n clock_low rxs_slave VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_buffer_p RXS rxs_q_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxs_buffer_n RXS rxs_q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator clock
xck_gate_pa ck_n clock_early VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_gate_pb ck_n RXS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_gate_na ck_n clock_early ck_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_gate_nb ck_gate_stack RXS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/1.26 um buffer for about 45 fF of comparator clock and mux gates
xck_drive_p CK ck_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xck_drive_n CK ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase toggle, falling edge, held at 0 while rxen is low
xphase_master_pass_n phase_q_n clock_high phase_master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_master_pass_p phase_q_n clock_high_n phase_master VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_master_clear_pa phase_master_n phase_master VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_master_clear_pb phase_master_n RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_master_clear_na phase_master_n phase_master phase_master_clear_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_master_clear_nb phase_master_clear_stack RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_master_keep_p phase_master_fb phase_master_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_master_keep_n phase_master_fb phase_master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_master_hold_n phase_master_fb clock_high_n phase_master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_master_hold_p phase_master_fb clock_high phase_master VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_slave_pass_n phase_master_n clock_low phase_slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_slave_pass_p phase_master_n clock_low_n phase_slave VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_slave_out_p phase_q phase_slave VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_slave_out_n phase_q phase_slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_slave_clear_pa phase_q_n phase_q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_slave_clear_pb phase_q_n RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_slave_clear_na phase_q_n phase_q phase_slave_clear_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_slave_clear_nb phase_slave_clear_stack RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_slave_hold_n phase_q_n clock_low_n phase_slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_slave_hold_p phase_q_n clock_low phase_slave VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_buffer_p PHASE phase_q_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_buffer_n PHASE phase_q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decision phase, rising edge
xdphase_master_pass_n PHASE clock_low dphase_master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_master_pass_p PHASE clock_low_n dphase_master VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_master_clear_pa dphase_master_n dphase_master VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_master_clear_pb dphase_master_n RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_master_clear_na dphase_master_n dphase_master dphase_master_clear_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_master_clear_nb dphase_master_clear_stack RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_master_keep_p dphase_master_fb dphase_master_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_master_keep_n dphase_master_fb dphase_master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_master_hold_n dphase_master_fb clock_low_n dphase_master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_master_hold_p dphase_master_fb clock_low dphase_master VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_slave_pass_n dphase_master_n clock_high dphase_slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_slave_pass_p dphase_master_n clock_high_n dphase_slave VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_slave_out_p dphase_q dphase_slave VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_slave_out_n dphase_q dphase_slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_slave_clear_pa dphase_q_n dphase_q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_slave_clear_pb dphase_q_n RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_slave_clear_na dphase_q_n dphase_q dphase_slave_clear_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_slave_clear_nb dphase_slave_clear_stack RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_slave_hold_n dphase_q_n clock_high_n dphase_slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_slave_hold_p dphase_q_n clock_high dphase_slave VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_buffer_p DPHASE dphase_q_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdphase_buffer_n DPHASE dphase_q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable flop, falling edge, cleared while rxen is low or test is high
xtest_in_p test_n TEST VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtest_in_n test_n TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_gate_pa enable_d_n RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_gate_pb enable_d_n test_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_gate_na enable_d_n RXEN enable_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_gate_nb enable_gate_stack test_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_d_p enable_d enable_d_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_d_n enable_d enable_d_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_master_pass_n enable_d clock_high enable_master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_master_pass_p enable_d clock_high_n enable_master VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_master_clear_pa enable_master_n enable_master VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_master_clear_pb enable_master_n enable_d VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_master_clear_na enable_master_n enable_master enable_master_clear_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_master_clear_nb enable_master_clear_stack enable_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_master_keep_p enable_master_fb enable_master_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_master_keep_n enable_master_fb enable_master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_master_hold_n enable_master_fb clock_high_n enable_master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_master_hold_p enable_master_fb clock_high enable_master VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slave_pass_n enable_master_n clock_low enable_slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slave_pass_p enable_master_n clock_low_n enable_slave VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slave_out_p enable_q enable_slave VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slave_out_n enable_q enable_slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slave_clear_pa enable_q_n enable_q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slave_clear_pb enable_q_n enable_d VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slave_clear_na enable_q_n enable_q enable_slave_clear_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slave_clear_nb enable_slave_clear_stack enable_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slave_hold_n enable_q_n clock_low_n enable_slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slave_hold_p enable_q_n clock_low enable_slave VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_buffer_p ENABLE enable_q_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_buffer_n ENABLE enable_q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sequencer clock gate, latch open while clk is low
* the latch closes two stages after the and gate sees clk rise, so test must hold still for 1 ns after a rising edge
xgate_pass_n TEST clock_low gate_latch VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_pass_p TEST clock_low_n gate_latch VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_latch_p gate_latch_n gate_latch VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_latch_n gate_latch_n gate_latch VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_enable_p gate_enable gate_latch_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_enable_n gate_enable gate_latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_hold_n gate_enable clock_low_n gate_latch VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_hold_p gate_enable clock_low gate_latch VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckseq_gate_pa ckseq_n clock_early VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckseq_gate_pb ckseq_n gate_enable VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckseq_gate_na ckseq_n clock_early ckseq_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckseq_gate_nb ckseq_gate_stack gate_enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.68/0.84 um buffer for about 35 fF of sequencer clock pins with sub-ns edges at ss
xckseq_drive_p CKSEQ ckseq_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xckseq_drive_n CKSEQ ckseq_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load estimates
cck_gate_stack ck_gate_stack VSS 0.5f
cck_n ck_n VSS 0.5f
cckseq_gate_stack ckseq_gate_stack VSS 0.5f
cckseq_n ckseq_n VSS 0.5f
cclock_bar clock_bar VSS 1f
cclock_early clock_early VSS 1f
cclock_high clock_high VSS 2f
cclock_high_n clock_high_n VSS 2f
cclock_high_up clock_high_up VSS 0.5f
cclock_in_down clock_in_down VSS 0.5f
cclock_in_up clock_in_up VSS 0.5f
cclock_low clock_low VSS 2f
cclock_low_gate_stack clock_low_gate_stack VSS 0.5f
cclock_low_n clock_low_n VSS 2f
cdphase_master dphase_master VSS 0.5f
cdphase_master_clear_stack dphase_master_clear_stack VSS 0.5f
cdphase_master_fb dphase_master_fb VSS 0.5f
cdphase_master_n dphase_master_n VSS 0.5f
cdphase_q dphase_q VSS 0.5f
cdphase_q_n dphase_q_n VSS 0.5f
cdphase_slave dphase_slave VSS 0.5f
cdphase_slave_clear_stack dphase_slave_clear_stack VSS 0.5f
cenable_d enable_d VSS 0.5f
cenable_d_n enable_d_n VSS 0.5f
cenable_gate_stack enable_gate_stack VSS 0.5f
cenable_master enable_master VSS 0.5f
cenable_master_clear_stack enable_master_clear_stack VSS 0.5f
cenable_master_fb enable_master_fb VSS 0.5f
cenable_master_n enable_master_n VSS 0.5f
cenable_q enable_q VSS 0.5f
cenable_q_n enable_q_n VSS 0.5f
cenable_slave enable_slave VSS 0.5f
cenable_slave_clear_stack enable_slave_clear_stack VSS 0.5f
cgate_enable gate_enable VSS 0.5f
cgate_latch gate_latch VSS 0.5f
cgate_latch_n gate_latch_n VSS 0.5f
cphase_master phase_master VSS 0.5f
cphase_master_clear_stack phase_master_clear_stack VSS 0.5f
cphase_master_fb phase_master_fb VSS 0.5f
cphase_master_n phase_master_n VSS 0.5f
cphase_q phase_q VSS 0.5f
cphase_q_n phase_q_n VSS 0.5f
cphase_slave phase_slave VSS 0.5f
cphase_slave_clear_stack phase_slave_clear_stack VSS 0.5f
crxs_master rxs_master VSS 0.5f
crxs_master_clear_stack rxs_master_clear_stack VSS 0.5f
crxs_master_fb rxs_master_fb VSS 0.5f
crxs_master_n rxs_master_n VSS 0.5f
crxs_q rxs_q VSS 0.5f
crxs_q_n rxs_q_n VSS 0.5f
crxs_slave rxs_slave VSS 0.5f
crxs_slave_clear_stack rxs_slave_clear_stack VSS 0.5f
ctest_n test_n VSS 0.5f
.ends phase_divider
