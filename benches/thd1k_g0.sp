thd1k_g0: 1 kHz tone at 0 dB gain
.param gsel=0
.include thd1k.inc
.end
