.subckt comparator INA INB CK RXS DA0 DA1 DA2 DA3 DA4 DB0 DB1 DB2 DB3 DB4 OUTA OUTB DEC VDD VSS

* tail clock
* the tail turns on two slow inverter delays after ck rises, so the mux has
* opened the sampling switch and the source takes no part in the edge. it
* turns off at once when ck falls, before the switch closes again.
xlate_1_p ck_n CK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_1_n ck_n CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_2_p ck_late ck_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_2_n ck_late ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtail_gate_pa tail_n CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_gate_pb tail_n ck_late VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=3 slows the tail's turn-on to about 6 ns at ff, 70 C, so the input pair
* draws less of its channel charge from the drains
xtail_gate_na tail_n CK tail_gate_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtail_gate_nb tail_gate_stack ck_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drain reset release
* the drain resets let go about 1 ns after the tail is on, so the input pair forms
* its channel against them and not against floating drains, which were kicked to
* -0.74 V. l=1 for the delay, because with rectifier outputs near 1.2 V the channel
* forms late in the turn-on (l=0.7 left -0.11 V there)
xrelease_1_p tail_p tail_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_1_n tail_p tail_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_2_p drain_reset tail_p VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_2_n drain_reset tail_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail switch, hvt against reset leakage
xtail common tail_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitors, two units per input in the common centroid
* the gates float while the common source jumps by about 1 V, so a linear
* load to vss keeps them from being pulled up with it and holds the
* difference against the regeneration kick. mim, because a mos gate at
* 0 to 0.45 V is depleted and nonlinear. about 50 fF per input keeps the
* kick within a few uV, and every femtofarad more is charge the rectifier
* must deliver before the first decision.
xhold_a1 INA VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xhold_b1 INB VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xhold_b2 INB VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xhold_a2 INA VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* input pair, 16 um2 per input for 4 mV sigma, 2x2 common centroid
xinput_a1 drain_a INA common VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_b1 drain_b INB common VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_b2 drain_b INB common VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_a2 drain_a INA common VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pfets
* regen_a is fed by the INB device, so it rises when INA is above INB.
* lvt at 1 um or more, because at 0.35 um the off device leaks 3 nA per um in the high half.
* 24 um2 each: their mismatch sets most of the offset, 8.5 mV sigma at 8 um2 and 3.2 mV
* at 24 um2 (ss, 0 C, 30 samples)
xcross_a regen_a regen_b drain_b VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcross_b regen_b regen_a drain_a VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nfet latch on the rxs footer, 1 um2 each against mismatch
xlatch_a regen_a regen_b latch_source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_b regen_b regen_a latch_source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfooter latch_source RXS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset low while the tail is off, long so the release matches
* w=1.5 on the drains, because they carry the channel charge while the tail turns on
xreset_drain_a drain_a drain_reset VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreset_drain_b drain_b drain_reset VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreset_regen_a regen_a tail_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_regen_b regen_b tail_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed load, 10 um2 per node with the cross pair sets the code-8 step
xfixed_a VDD regen_a VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfixed_b VDD regen_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* a set bit holds its units' diffusion at vdd, so they stay inverted and load
* the node while it integrates, and a clear bit leaves them depleted.
* a bank on regen_a, minimum-gate units
xdac_a0_0 DA0 regen_a DA0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a1_0 DA1 regen_a DA1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a1_1 DA1 regen_a DA1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a2_0 DA2 regen_a DA2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a2_1 DA2 regen_a DA2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a2_2 DA2 regen_a DA2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a2_3 DA2 regen_a DA2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a3_0 DA3 regen_a DA3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a3_1 DA3 regen_a DA3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a3_2 DA3 regen_a DA3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a3_3 DA3 regen_a DA3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a3_4 DA3 regen_a DA3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a3_5 DA3 regen_a DA3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a3_6 DA3 regen_a DA3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a3_7 DA3 regen_a DA3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_0 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_1 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_2 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_3 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_4 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_5 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_6 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_7 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_8 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_9 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_10 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_11 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_12 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_13 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_14 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_a4_15 DA4 regen_a DA4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b bank on regen_b, minimum-gate units
xdac_b0_0 DB0 regen_b DB0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b1_0 DB1 regen_b DB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b1_1 DB1 regen_b DB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b2_0 DB2 regen_b DB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b2_1 DB2 regen_b DB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b2_2 DB2 regen_b DB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b2_3 DB2 regen_b DB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b3_0 DB3 regen_b DB3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b3_1 DB3 regen_b DB3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b3_2 DB3 regen_b DB3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b3_3 DB3 regen_b DB3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b3_4 DB3 regen_b DB3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b3_5 DB3 regen_b DB3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b3_6 DB3 regen_b DB3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b3_7 DB3 regen_b DB3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_0 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_1 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_2 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_3 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_4 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_5 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_6 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_7 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_8 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_9 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_10 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_11 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_12 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_13 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_14 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_b4_15 DB4 regen_b DB4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* winner detect, trips near 2/3 of vdd, long lvt pfet against leakage
xhigh_a_p high_a_n regen_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_a_n high_a_n regen_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_b_p high_b_n regen_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_b_n high_b_n regen_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flags, the loser must also be below about 1/3 of vdd
xflag_a_p1 flag_a_mid regen_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflag_a_p2 OUTA high_a_n flag_a_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflag_a_n1 OUTA regen_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_a_n2 OUTA high_a_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflag_b_p1 flag_b_mid regen_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflag_b_p2 OUTB high_b_n flag_b_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflag_b_n1 OUTB regen_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_b_n2 OUTB high_b_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decision latch
xdec_p1 dec_mid OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec_p2 DEC dec_n dec_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec_n1 DEC OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec_n2 DEC dec_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec_n_p1 dec_n_mid OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec_n_p2 dec_n DEC dec_n_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec_n_n1 dec_n OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec_n_n2 dec_n DEC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
