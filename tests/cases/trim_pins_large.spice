* Trim pins of large counts of both signs, so ci-cells fire in every conversion: counts of bits 5 to 9
.param count5 = 8
.param count6 = -8
.param count7 = 8
.param count8 = -8
.param count9 = 8
