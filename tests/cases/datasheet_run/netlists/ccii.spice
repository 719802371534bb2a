* ccii, extracted by Magic
.subckt ccii Y X XD Z VBN VDD VSS
.ends
