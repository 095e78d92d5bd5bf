* Trim pins for benches that hold them fixed: counts of bits 5 to 9
.param count5 = 0
.param count6 = 0
.param count7 = 0
.param count8 = 0
.param count9 = 0
