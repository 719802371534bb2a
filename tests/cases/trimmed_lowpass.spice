* ideal stand-in for ledgelowpass with a trimmed bank: unity-gain sallen-key
* low-pass, Q = 0.707, whose two capacitors are each 34 fixed units plus the
* binary units that TRIM4 to TRIM0 switch in, as in trim_array
* each switched unit is a capacitor copy whose current is fed back between the
* plates, because an ngspice switch stays open in .ac
* {f46} is the natural frequency with 46 units, so the cutoff is f46*46/(34+code)
* 100 Mohm keeps the 10 kohm source out of the cutoff

.subckt ledgelowpass VDD VSS IN OUT VCM IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
evcm VCM VSS VDD VSS 0.5
r1 IN A 100meg
r2 A B 100meg
xc1 A OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS bank unit={sqrt(2)/(2*3.14159265*f46*100meg)/46}
xc2 B VCM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS bank unit={1/(sqrt(2)*2*3.14159265*f46*100meg)/46}
efollow OUT VSS B VSS 1
rx1 X1 OUT 1
rx2 X2 VCM 1
.ends ledgelowpass

.subckt bank TOP BOTTOM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS unit=1p
cfixed TOP BOTTOM {34*unit}
b0 M0 VSS v={v(TRIM0, VSS) > 0.6 ? v(TOP, BOTTOM) : 0}
c0 M0 S0 {1*unit}
v0 S0 VSS 0
f0 TOP BOTTOM v0 1
b1 M1 VSS v={v(TRIM1, VSS) > 0.6 ? v(TOP, BOTTOM) : 0}
c1 M1 S1 {2*unit}
v1 S1 VSS 0
f1 TOP BOTTOM v1 1
b2 M2 VSS v={v(TRIM2, VSS) > 0.6 ? v(TOP, BOTTOM) : 0}
c2 M2 S2 {4*unit}
v2 S2 VSS 0
f2 TOP BOTTOM v2 1
b3 M3 VSS v={v(TRIM3, VSS) > 0.6 ? v(TOP, BOTTOM) : 0}
c3 M3 S3 {8*unit}
v3 S3 VSS 0
f3 TOP BOTTOM v3 1
b4 M4 VSS v={v(TRIM4, VSS) > 0.6 ? v(TOP, BOTTOM) : 0}
c4 M4 S4 {16*unit}
v4 S4 VSS 0
f4 TOP BOTTOM v4 1
.ends bank

.subckt sg13g2_inv_1 Y A VDD VSS
bout Y VSS v={v(A, VSS) > v(VDD, VSS)/2 ? 0 : v(VDD, VSS)}
.ends sg13g2_inv_1
