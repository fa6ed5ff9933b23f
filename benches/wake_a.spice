OLOWUR wake A bench: a 433 MHz burst to WAKE_A
.param band=0
.include wake_body.spice
.end
