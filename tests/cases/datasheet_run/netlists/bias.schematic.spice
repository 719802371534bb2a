.subckt bias VDD VSS IBIAS VCM
.ends
