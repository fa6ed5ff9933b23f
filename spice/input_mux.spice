.subckt input_mux RECT_A RECT_B FORCE_A FORCE_B TEST CK INA INB VDD VSS

* minimum switches to keep the rectifier node light
* inputs stay below 0.45 V, so the sampling pfet mainly cancels the nfet clock feedthrough

* control inverters
xtest_in_p test_n TEST VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtest_in_n test_n TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_in_p ck_n CK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_in_n ck_n CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* side a, same switches as the other side
xrect_a_n RECT_A test_n select_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrect_a_p RECT_A TEST select_a VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xforce_a_n FORCE_A TEST select_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xforce_a_p FORCE_A test_n select_a VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low-pass ahead of the sampling switch, so the held value carries no rf ripple. 300 kohm
* against the 90 fF of hold capacitors and comparator gates is a 30 ns pole, 80 times down at
* 433 MHz and 180 at 915 MHz, and settles within the 5 us low half
xfilter_a select_a lowpass_a VSS sky130_fd_pr__res_high_po_0p35 l=300
xsample_a_n lowpass_a ck_n INA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_a_p lowpass_a CK INA VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* side b, same switches as the other side
xrect_b_n RECT_B test_n select_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrect_b_p RECT_B TEST select_b VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xforce_b_n FORCE_B TEST select_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xforce_b_p FORCE_B test_n select_b VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low-pass, as on side a
xfilter_b select_b lowpass_b VSS sky130_fd_pr__res_high_po_0p35 l=300
xsample_b_n lowpass_b ck_n INB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_b_p lowpass_b CK INB VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
ctest_n test_n VSS 1f
cck_n ck_n VSS 1f
cselect_a select_a VSS 0.5f
cselect_b select_b VSS 0.5f
clowpass_a lowpass_a VSS 0.5f
clowpass_b lowpass_b VSS 0.5f
.ends input_mux
