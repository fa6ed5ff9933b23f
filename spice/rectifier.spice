.subckt rectifier IN OUT RXEN WELL VDD VSS

* shunt enable, long devices for leakage
xinvp rxenb RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn rxenb RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
crxenb rxenb VSS 1f

* four stages, every diode in the shared p-well on WELL
xst1 IN VSS VSS h1 rxenb WELL VDD VSS rectifier_stage
xst2 IN VSS h1 h2 rxenb WELL VDD VSS rectifier_stage
xst3 IN VSS h2 h3 rxenb WELL VDD VSS rectifier_stage
xst4 IN VSS h3 OUT rxenb WELL VDD VSS rectifier_stage

* output storage. the top diode couples its driven node onto the output, and the mux's
* low-pass keeps the hold capacitors off it at rf, so about 100 fF of its own holds the ripple
* down; 50 and 200 fF gave less rectified output
xcs OUT store sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* bottom plate on VSS while RXEN is high, w=1 for a few hundred ohms against the storage's
* 3.7 kohm at 433 MHz. with RXEN low it reaches VSS through about 9 kohm, which damps the
* stack's first cycles under a transmitter; a storage held stiff there took the top stage's
* shunt past 1.95 V at ss, 0 C
xstore_switch store RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstore_damp store VSS VSS sky130_fd_pr__res_high_po_0p35 l=8

* output clamp, three standard-vt diodes, off below about 1 V
xcl1 OUT OUT cl1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl2 cl1 cl1 cl2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl3 cl2 cl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* p-well to deep n-well junction, deep n-well on VDD
* the kit's pw2dn diode stalls the transient (a near-zero series resistance), so the
* junction is its capacitance at 1.8 V reverse bias, scaled from the kit diode to the
* shared well of eight W = 30 um diodes; its leakage, about 10 fA, is left out
cwell WELL VDD 200f

* storage bottom-plate estimate
cstore store VSS 2f

* wire load estimates
ch1 h1 VSS 1f
ch2 h2 VSS 1f
ch3 h3 VSS 1f
cout OUT VSS 2f
ccl1 cl1 VSS 0.5f
ccl2 cl2 VSS 0.5f
.ends rectifier

* one full-bridge stage between rails low and high, ac inputs IN (p side) and INN (n side)
.subckt rectifier_stage IN INN low high rxenb WELL VDD VSS

* coupling, bottom plate on the driven side
* 600 fF passes most of the swing to the diodes and gave more rectified current than 430 fF
xcp p IN sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4
* bottom-plate estimate
cbp IN VSS 12f
* the n input is VSS, so the smallest unit serves
xcn n INN sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side diodes, body on the forward-biased well
* w=30 makes the hold capacitors, mux and wiring a small part of the stack's load.
* with the well biased, l=0.35 gave the most rectified current of 0.25 to 0.7 um
xd1 low low p WELL sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xd2 p p high WELL sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* n side carries no signal with VSS on its input, so it is kept minimum
xd3 low low n WELL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4 n n high WELL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* shunts to the lower rail while RXEN is low, minimum size to keep the nodes light
xshp p rxenb low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshn n rxenb low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshh high rxenb low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates
cp p VSS 1f
cn n VSS 0.5f
.ends rectifier_stage
