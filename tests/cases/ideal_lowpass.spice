* ideal stand-in for ledgelowpass: unity-gain sallen-key low-pass with
* Q = 0.707 and natural frequency {f0}, plus an ideal inverter for the trim drive
* 100 Mohm keeps the 10 kohm source out of the cutoff
* A, B, X1 and X2 exist as in the macro, so that the bench's nodesets apply

.subckt ledgelowpass VDD VSS IN OUT VCM IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
evcm VCM VSS VDD VSS 0.5
r1 IN A 100meg
r2 A B 100meg
c1 A OUT {sqrt(2)/(2*3.14159265*f0*100meg)}
c2 B VCM {1/(sqrt(2)*2*3.14159265*f0*100meg)}
efollow OUT VSS B VSS 1
rx1 X1 OUT 1
rx2 X2 VCM 1
.ends ledgelowpass

.subckt sg13g2_inv_1 Y A VDD VSS
bout Y VSS v={v(A, VSS) > v(VDD, VSS)/2 ? 0 : v(VDD, VSS)}
.ends sg13g2_inv_1
