* dual series tank, junction on vss; antenna across the outer nodes

.param tank_la=12n tank_lb=6n
.param tank_qa=9.5 tank_qb=10.6
.param tank_fa=433e6 tank_fb=915e6
* input capacitance of one rectifier (0.12 pF) and its clamp (0.86 pF at tt), taken out of each tank
.param tank_cload=0.98p
.param tank_ca={1/((2*3.14159265*tank_fa)^2*tank_la) - tank_cload}
.param tank_cb={1/((2*3.14159265*tank_fb)^2*tank_lb) - tank_cload}

.subckt dual_tank TANK_A TANK_B VSS
* 433 mhz tank, parallel loss for q 9.5
la TANK_A VSS {tank_la}
ca TANK_A VSS {tank_ca}
ra TANK_A VSS {tank_qa*2*3.14159265*tank_fa*tank_la}

* 915 mhz tank, parallel loss for q 10.6
lb TANK_B VSS {tank_lb}
cb TANK_B VSS {tank_cb}
rb TANK_B VSS {tank_qb*2*3.14159265*tank_fb*tank_lb}
.ends dual_tank
