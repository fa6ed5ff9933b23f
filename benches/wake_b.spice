OLOWUR wake B bench: a 915 MHz burst to WAKE_B
.param band=1
.include wake_body.spice
.end
