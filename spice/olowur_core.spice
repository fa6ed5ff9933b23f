.subckt olowur_core TANK_A TANK_B CLK RXEN TEST CODE_A0 CODE_A1 CODE_A2 CODE_A3 CODE_A4
+ CODE_B0 CODE_B1 CODE_B2 CODE_B3 CODE_B4 FORCE_A FORCE_B SEQ0 SEQ1 SEQ2 SEQ3 SEQ4
+ WAKE_A WAKE_B CKSEQ DEC DPHASE VDD VSS

* input clamps, one on each tank node
xclampa TANK_A VSS input_clamp
xclampb TANK_B VSS input_clamp

* rectifiers, identical copies
xrecta TANK_A RECT_A RXEN WELL_A VDD VSS rectifier
xrectb TANK_B RECT_B RXEN WELL_B VDD VSS rectifier

* well bias, on whenever the supply is up
xbias WELL_A WELL_B VDD VSS rectifier_bias

* source select and sampling switch
xmux RECT_A RECT_B FORCE_A FORCE_B TEST CK INA INB VDD VSS input_mux

* clock, phase and enable
xdivider CLK RXEN TEST CK PHASE DPHASE ENABLE RXS CKSEQ VDD VSS phase_divider

* dac codes
xcodes PHASE TEST SEQ0 SEQ1 SEQ2 SEQ3 SEQ4 CODE_A0 CODE_A1 CODE_A2 CODE_A3 CODE_A4
+ CODE_B0 CODE_B1 CODE_B2 CODE_B3 CODE_B4 DA0 DA1 DA2 DA3 DA4 DB0 DB1 DB2 DB3 DB4 VDD VSS code_select

* comparator with offset dacs and decision latch
xcomparator INA INB CK RXS DA0 DA1 DA2 DA3 DA4 DB0 DB1 DB2 DB3 DB4 OUTA OUTB DEC VDD VSS comparator

* wake latches
xwake CK PHASE ENABLE RXEN OUTA OUTB WAKE_A WAKE_B VDD VSS wake_latch

* wire load estimates between blocks
crect_a RECT_A VSS 2f
crect_b RECT_B VSS 2f
cwell_a WELL_A VSS 2f
cwell_b WELL_B VSS 2f
cina INA VSS 1f
cinb INB VSS 1f
cck CK VSS 3f
crxs RXS VSS 2f
cphase PHASE VSS 3f
cenable ENABLE VSS 1f
couta OUTA VSS 1f
coutb OUTB VSS 1f
cda0 DA0 VSS 1f
cda1 DA1 VSS 1f
cda2 DA2 VSS 1f
cda3 DA3 VSS 1f
cda4 DA4 VSS 1f
cdb0 DB0 VSS 1f
cdb1 DB1 VSS 1f
cdb2 DB2 VSS 1f
cdb3 DB3 VSS 1f
cdb4 DB4 VSS 1f
.ends olowur_core
