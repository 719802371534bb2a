* stand-in for trim_array with ideal capacitors: 5 pF on A, 10 pF on B
.subckt trim_array A B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
ca A VSS 5p
cb B VSS 10p
.ends
