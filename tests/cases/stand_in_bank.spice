* bank of the trimmed stand-in: 34 fixed units on A, as one copied instance and
* four vector bits, and switched parts that the count must leave out
.subckt trim_array A B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
XCF A VSS cap_cmim w=8.87u l=8.87u m=30
XCG[3] A VSS cap_cmim w=8.87u l=8.87u m=1
XCG[2] A VSS cap_cmim w=8.87u l=8.87u m=1
XCG[1] VSS A cap_cmim w=8.87u l=8.87u m=1
XCG[0] A VSS cap_cmim w=8.87u l=8.87u
XC1_0 A BP1_0 cap_cmim w=8.87u l=8.87u m=1
XM1_0 BP1_0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XC2_F B VSS cap_cmim w=8.87u l=8.87u m=68
XD VSS VSS cap_cmim w=8.87u l=8.87u m=12
.ends
