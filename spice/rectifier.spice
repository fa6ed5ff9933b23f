.subckt rectifier IN OUT RXEN VDD VSS

* shunt enable, long devices for leakage
xinvp rxenb RXEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn rxenb RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
crxenb rxenb VSS 1f

* stage 1 (VSS to h1)
xst1 IN VSS VSS h1 rxenb VDD VSS rectifier_stage
* stage 2
xst2 IN VSS h1 h2 rxenb VDD VSS rectifier_stage
* stage 3
xst3 IN VSS h2 h3 rxenb VDD VSS rectifier_stage
* stage 4
xst4 IN VSS h3 OUT rxenb VDD VSS rectifier_stage

* output storage, the smallest unit: the sampling switch keeps kickback off it
xcs OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* output clamp, three standard-vt diodes, off below about 1 V
xcl1 OUT OUT cl1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl2 cl1 cl1 cl2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl3 cl2 cl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates
ch1 h1 VSS 1f
ch2 h2 VSS 1f
ch3 h3 VSS 1f
cout OUT VSS 2f
ccl1 cl1 VSS 0.5f
ccl2 cl2 VSS 0.5f
.ends rectifier

* one full-bridge stage between rails low and high, ac inputs IN (p side) and INN (n side)
.subckt rectifier_stage IN INN low high rxenb VDD VSS

* coupling, bottom plate on the driven side
* 150 fF, several times the p node, so most of the swing reaches the diodes
xcp p IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* bottom-plate estimate
cbp IN VSS 3f
* the n input is VSS, so the smallest unit serves
xcn n INN sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* p side diodes, body tied to gate in isolated p-wells
* l=0.5 gives twice the zero-bias current of l=0.15 for 1.5 times the capacitance
xd1 low low p low sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 p p high p sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* n side carries no signal with VSS on its input, so it is kept minimum
xd3 low low n low sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4 n n high n sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* p-well to deep n-well junctions, deep n-well on VDD
* the kit's pw2dn diode stalls the transient (a near-zero series resistance), so each
* junction is its capacitance at 1.8 V reverse bias; its leakage is about 1 fA
cwl low VDD 11.8f
cwp p VDD 11f
cwn n VDD 3.1f

* shunts to the lower rail while RXEN is low, minimum size to keep the nodes light
xshp p rxenb low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshn n rxenb low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshh high rxenb low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates
cp p VSS 1f
cn n VSS 0.5f
.ends rectifier_stage
