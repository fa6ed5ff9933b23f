* receiver fixture: the core with its supply, clock, enables and code pins
.include ../spice/olowur_core.spice

.param tclk=10u tclk0=0 trxen=1u code_a=8 code_b=8
.param rxen0=0 trxoff=0.5u

* code pins, one bit each
.param ca0={code_a-2*floor(code_a/2)} ca1={floor(code_a/2)-2*floor(code_a/4)}
.param ca2={floor(code_a/4)-2*floor(code_a/8)} ca3={floor(code_a/8)-2*floor(code_a/16)}
.param ca4={floor(code_a/16)-2*floor(code_a/32)}
.param cb0={code_b-2*floor(code_b/2)} cb1={floor(code_b/2)-2*floor(code_b/4)}
.param cb2={floor(code_b/4)-2*floor(code_b/8)} cb3={floor(code_b/8)-2*floor(code_b/16)}
.param cb4={floor(code_b/16)-2*floor(code_b/32)}

vdd vdd 0 {vdd}

* clock from the system, 2 ns edges through 1 kohm; first rising edge at tclk0
vclk clk_src 0 pulse(0 {vdd} {tclk0} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 1k

* receiver enable starts at rxen0, is low from trxoff and rises at trxen; test held low
vrxen rxen_src 0 pwl(0 {vdd*rxen0} {trxoff} {vdd*rxen0} {trxoff+2n} 0 {trxen} 0 {trxen+2n} {vdd})
rrxen rxen_src rxen 1k
vtest test_src 0 0
rtest test_src test 1k

* code pins through 1 kohm
vca0 ca0_src 0 {vdd*ca0}
vca1 ca1_src 0 {vdd*ca1}
vca2 ca2_src 0 {vdd*ca2}
vca3 ca3_src 0 {vdd*ca3}
vca4 ca4_src 0 {vdd*ca4}
vcb0 cb0_src 0 {vdd*cb0}
vcb1 cb1_src 0 {vdd*cb1}
vcb2 cb2_src 0 {vdd*cb2}
vcb3 cb3_src 0 {vdd*cb3}
vcb4 cb4_src 0 {vdd*cb4}
rca0 ca0_src code_a0 1k
rca1 ca1_src code_a1 1k
rca2 ca2_src code_a2 1k
rca3 ca3_src code_a3 1k
rca4 ca4_src code_a4 1k
rcb0 cb0_src code_b0 1k
rcb1 cb1_src code_b1 1k
rcb2 cb2_src code_b2 1k
rcb3 cb3_src code_b3 1k
rcb4 cb4_src code_b4 1k

* force pins tied to VSS in use; the sequencer is held in reset with TEST low, so its code is 0
xcore tank_a tank_b clk rxen test code_a0 code_a1 code_a2 code_a3 code_a4
+ code_b0 code_b1 code_b2 code_b3 code_b4 0 0 0 0 0 0 0
+ wake_a wake_b ckseq dec dphase vdd 0 olowur_core
cwake_a wake_a 0 5f
cwake_b wake_b 0 5f
cckseq ckseq 0 20f
