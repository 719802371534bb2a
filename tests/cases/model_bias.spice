* stand-in bias cell for the model round trip: VCM at half the supply, VBN on a resistor
.subckt bias VDD VSS IBIAS VCM
rtop VDD VCM 1meg
rbottom VCM VSS 1meg
rbias IBIAS VSS 10meg
.ends bias
