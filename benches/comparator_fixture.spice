* comparator fixture: the drawn comparator behind the input mux on a rectifier-like source, with
* strong code drivers and its next stages; the resolve bench and the model's block run share it
.param vcm=0.1
.param vdiff=0
.param code_a=0
.param code_b=0
.param period=1u
.param rsource=2k

vsupply vdd 0 {vdd}
vcode code_vdd 0 {vdd}
vload load_vdd 0 {vdd}

xdut ina inb ck rxs da0 da1 da2 da3 da4 db0 db1 db2 db3 db4 outa outb dec vdd 0 comparator

* clock and footer enable
vclock clock_source 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclock clock_source ck 1k
vrxs rxs_source 0 {vdd}
rrxs rxs_source rxs 1k

* inputs, the pair kept within 0 to 0.45 V; the source resistors are kept out of .noise
.param center={min(max(vcm, abs(vdiff)/2), 0.45-abs(vdiff)/2)}
vina source_a 0 dc {center+vdiff/2} ac 1
vinb source_b 0 {center-vdiff/2}
rina source_a switch_a {rsource} noisy=0
rinb source_b switch_b {rsource} noisy=0

* rectifier storage, about 1 pf per side
xstore_a switch_a 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xstore_b switch_b 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input mux on its rectifier path, opening while ck is high; the zero-volt
* sources read the current that the rectifier delivers through it. the
* comparator's own configuration takes the mux as part of this fixture, the
* receiver's configuration as one of its blocks
.include ../spice/input_mux.spice
vsense_a switch_a mux_a dc 0
vsense_b switch_b mux_b dc 0
xmux mux_a mux_b 0 0 0 ck ina inb load_vdd 0 input_mux
cwire_a ina 0 2f
cwire_b inb 0 2f

* next-stage inverter
.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_inverter

* strong code drivers, because a 0.42/0.35 pull-up costs the msb 0.3 lsb
.subckt code_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends code_driver

* code bits
.param a0={code_a-2*floor(code_a/2)}
.param a1={floor(code_a/2)-2*floor(code_a/4)}
.param a2={floor(code_a/4)-2*floor(code_a/8)}
.param a3={floor(code_a/8)-2*floor(code_a/16)}
.param a4={floor(code_a/16)-2*floor(code_a/32)}
.param b0={code_b-2*floor(code_b/2)}
.param b1={floor(code_b/2)-2*floor(code_b/4)}
.param b2={floor(code_b/4)-2*floor(code_b/8)}
.param b3={floor(code_b/8)-2*floor(code_b/16)}
.param b4={floor(code_b/16)-2*floor(code_b/32)}
vca0 na0 0 {vdd*(1-a0)}
vca1 na1 0 {vdd*(1-a1)}
vca2 na2 0 {vdd*(1-a2)}
vca3 na3 0 {vdd*(1-a3)}
vca4 na4 0 {vdd*(1-a4)}
vcb0 nb0 0 {vdd*(1-b0)}
vcb1 nb1 0 {vdd*(1-b1)}
vcb2 nb2 0 {vdd*(1-b2)}
vcb3 nb3 0 {vdd*(1-b3)}
vcb4 nb4 0 {vdd*(1-b4)}
xca0 na0 da0 code_vdd 0 code_driver
xca1 na1 da1 code_vdd 0 code_driver
xca2 na2 da2 code_vdd 0 code_driver
xca3 na3 da3 code_vdd 0 code_driver
xca4 na4 da4 code_vdd 0 code_driver
xcb0 nb0 db0 code_vdd 0 code_driver
xcb1 nb1 db1 code_vdd 0 code_driver
xcb2 nb2 db2 code_vdd 0 code_driver
xcb3 nb3 db3 code_vdd 0 code_driver
xcb4 nb4 db4 code_vdd 0 code_driver
cwire_da4 da4 0 2f
cwire_db4 db4 0 2f

* next stages
xload_a outa load_a load_vdd 0 bench_inverter
xload_b outb load_b load_vdd 0 bench_inverter
xload_dec dec load_dec load_vdd 0 bench_inverter
cload_a outa 0 2f
cload_b outb 0 2f
cload_dec dec 0 2f

* gear and a tight reltol, because trapezoidal ringing on the held inputs reaches 0.2 mV;
* klu, because the drawn comparator's coupling capacitors fill the matrix (5% less CPU,
* the same figures in a run of sign-off 477bcd1's ss_cold, 0.45 V folder)
.options method=gear reltol=1e-4 klu
.ic v(dec)=0
.nodeset v(dec)=0
