thd1k_g15p6: 1 kHz tone at 15.6 dB gain
.param gsel=1
.include thd1k.inc
.end
