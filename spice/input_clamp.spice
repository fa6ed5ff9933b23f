.subckt input_clamp TANK VSS

* one standard-vt diode each way, eight 50 um fingers
* wide enough to hold a 2 V source to about 1 V peak, and off at the 100 mV wake level
xup TANK TANK VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=8 ad=116 as=116 pd=408 ps=466
xdown VSS VSS TANK VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=8 ad=116 as=116 pd=466 ps=408

* wire load estimate
ctank TANK VSS 10f
.ends input_clamp
