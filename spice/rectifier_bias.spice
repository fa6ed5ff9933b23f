.subckt rectifier_bias WELL_A WELL_B VDD VSS

* source, an off lvt pfet
* its subthreshold current sets the wells where their own n+ junctions take it, so the
* bias is junction-referenced and needs no start-up. the leakage spreads with process,
* so with RXEN low the wells sit near 0.23 V at ss, 0 C and 0.36 V at ff, 70 C.
* l=0.5 holds the current within 30% from 1.5 to 1.95 V. w=200 gives about 8 nA at tt,
* which holds the wells at 0.30 V with RXEN low and 0.39 V after a long idle
xsource bias VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* feeds, one a well, so neither rectifier's rf reaches the other
xfeed_a bias WELL_A VSS sky130_fd_pr__res_high_po_0p35 l=50
xfeed_b bias WELL_B VSS sky130_fd_pr__res_high_po_0p35 l=50

* decoupling, bottom plate on VSS
* 1.25 pF holds each well within a few mV while RXEN rises and the stack's nodes swing
xdecap_a WELL_A VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecap_b WELL_B VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* wire load estimates
cbias bias VSS 2f
.ends rectifier_bias
