v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim bank, three equal sub-banks of cap_cmim units on one trim code} -100 -560 0 0 0.4 0.4 {}
T {unit 8.87 um square (0.11 % mismatch each), fixed part 30 units,
so codes 0 to 31 give 30 to 61 units a sub-bank,
a range that covers the measured spread of the cutoff before trim} -100 -480 0 0 0.2 0.2 {}
T {thick-oxide switches, because the lv device leaks
below 0.4 Gohm when off at ff and 70 C} -100 -380 0 0 0.2 0.2 {}
T {drawn by layout/trim_array.tcl, whose extraction gives the wire loads.
The dummy ring has both plates on VSS and is left out here.} -100 -300 0 0 0.2 0.2 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=A}
C {iopin.sym} -100 300 0 1 {name=p2 lab=B}
C {ipin.sym} 3700 970 0 0 {name=p3 lab=TRIM4}
C {ipin.sym} 2800 970 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} 1900 970 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} 1000 970 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} 100 970 0 0 {name=p7 lab=TRIM0}
C {iopin.sym} -100 1100 0 1 {name=p8 lab=VSS}
T {sub-bank 1 on A} 200 -50 0 0 0.3 0.3 {}
N -100 0 5300 0 {}
N 200 0 200 50 {}
N 1100 0 1100 50 {}
N 2000 0 2000 50 {}
N 2900 0 2900 50 {}
N 3800 0 3800 50 {}
N 5300 0 5300 50 {}
C {sg13g2_pr/cap_cmim.sym} 200 80 0 0 {name=C1_0 model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 0} 215 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 80 0 0 {name=C1_1[1:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 1} 1115 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 80 0 0 {name=C1_2[3:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 2} 2015 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 80 0 0 {name=C1_3[7:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 3} 2915 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 80 0 0 {name=C1_4[15:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 4} 3815 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5300 80 0 0 {name=C1_F[29:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {fixed part, 30 to 61 units over the codes} 5315 120 0 0 0.2 0.2 {}
N 200 110 200 820 {}
N 1100 110 1100 820 {}
N 2000 110 2000 820 {}
N 2900 110 2900 820 {}
N 3800 110 3800 820 {}
N 5300 110 5300 1100 {}
T {sub-bank 2 on B} 500 250 0 0 0.3 0.3 {}
N -100 300 5000 300 {}
N 0 300 0 600 {}
N 500 300 500 350 {}
N 1400 300 1400 350 {}
N 2300 300 2300 350 {}
N 3200 300 3200 350 {}
N 4100 300 4100 350 {}
N 5000 300 5000 350 {}
C {sg13g2_pr/cap_cmim.sym} 500 380 0 0 {name=C2_0 model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 0} 515 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 380 0 0 {name=C2_1[1:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 1} 1415 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 380 0 0 {name=C2_2[3:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 2} 2315 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 380 0 0 {name=C2_3[7:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 3} 3215 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4100 380 0 0 {name=C2_4[15:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 4} 4115 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 380 0 0 {name=C2_F[29:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {fixed part, 30 to 61 units over the codes} 5015 420 0 0 0.2 0.2 {}
N 500 410 500 820 {}
N 1400 410 1400 820 {}
N 2300 410 2300 820 {}
N 3200 410 3200 820 {}
N 4100 410 4100 820 {}
N 5000 410 5000 1100 {}
T {sub-bank 3 on B} 800 550 0 0 0.3 0.3 {}
N 0 600 4700 600 {}
N 800 600 800 650 {}
N 1700 600 1700 650 {}
N 2600 600 2600 650 {}
N 3500 600 3500 650 {}
N 4400 600 4400 650 {}
N 4700 600 4700 650 {}
C {sg13g2_pr/cap_cmim.sym} 800 680 0 0 {name=C3_0 model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 0} 815 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 680 0 0 {name=C3_1[1:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 1} 1715 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 680 0 0 {name=C3_2[3:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 2} 2615 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 680 0 0 {name=C3_3[7:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 3} 3515 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 680 0 0 {name=C3_4[15:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {binary weight of bit 4} 4415 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4700 680 0 0 {name=C3_F[29:0] model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
T {fixed part, 30 to 61 units over the codes} 4715 720 0 0 0.2 0.2 {}
N 800 710 800 820 {}
N 1700 710 1700 820 {}
N 2600 710 2600 820 {}
N 3500 710 3500 820 {}
N 4400 710 4400 820 {}
N 4700 710 4700 1100 {}
C {lab_wire.sym} 200 820 1 0 {name=l1 lab=BP1_0}
C {lab_wire.sym} 500 820 1 0 {name=l2 lab=BP2_0}
C {lab_wire.sym} 800 820 1 0 {name=l3 lab=BP3_0}
C {lab_wire.sym} 1100 820 1 0 {name=l4 lab=BP1_1}
C {lab_wire.sym} 1400 820 1 0 {name=l5 lab=BP2_1}
C {lab_wire.sym} 1700 820 1 0 {name=l6 lab=BP3_1}
C {lab_wire.sym} 2000 820 1 0 {name=l7 lab=BP1_2}
C {lab_wire.sym} 2300 820 1 0 {name=l8 lab=BP2_2}
C {lab_wire.sym} 2600 820 1 0 {name=l9 lab=BP3_2}
C {lab_wire.sym} 2900 820 1 0 {name=l10 lab=BP1_3}
C {lab_wire.sym} 3200 820 1 0 {name=l11 lab=BP2_3}
C {lab_wire.sym} 3500 820 1 0 {name=l12 lab=BP3_3}
C {lab_wire.sym} 3800 820 1 0 {name=l13 lab=BP1_4}
C {lab_wire.sym} 4100 820 1 0 {name=l14 lab=BP2_4}
C {lab_wire.sym} 4400 820 1 0 {name=l15 lab=BP3_4}
N 200 820 200 870 {}
N 500 820 500 870 {}
N 800 820 800 870 {}
N 1100 820 1100 870 {}
N 1400 820 1400 870 {}
N 1700 820 1700 870 {}
N 2000 820 2000 870 {}
N 2300 820 2300 870 {}
N 2600 820 2600 870 {}
N 2900 820 2900 870 {}
N 3200 820 3200 870 {}
N 3500 820 3500 870 {}
N 3800 820 3800 870 {}
N 4100 820 4100 870 {}
N 4400 820 4400 870 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 900 0 0 {name=M1_0 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 215 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 900 0 0 {name=M2_0 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 515 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 900 0 0 {name=M3_0 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 815 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 900 0 0 {name=M1_1 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 1115 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 900 0 0 {name=M2_1 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 1415 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 900 0 0 {name=M3_1 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 1715 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 900 0 0 {name=M1_2 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 2015 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 900 0 0 {name=M2_2 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 2315 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 900 0 0 {name=M3_2 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 2615 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 900 0 0 {name=M1_3 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 2915 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 900 0 0 {name=M2_3 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 3215 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 900 0 0 {name=M3_3 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 3515 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 900 0 0 {name=M1_4 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 3815 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 900 0 0 {name=M2_4 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 4115 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4380 900 0 0 {name=M3_4 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
T {minimum hv length, narrow for low leak} 4415 940 0 0 0.2 0.2 {}
N 160 900 160 970 {}
N 460 900 460 970 {}
N 760 900 760 970 {}
N 100 970 760 970 {}
N 1060 900 1060 970 {}
N 1360 900 1360 970 {}
N 1660 900 1660 970 {}
N 1000 970 1660 970 {}
N 1960 900 1960 970 {}
N 2260 900 2260 970 {}
N 2560 900 2560 970 {}
N 1900 970 2560 970 {}
N 2860 900 2860 970 {}
N 3160 900 3160 970 {}
N 3460 900 3460 970 {}
N 2800 970 3460 970 {}
N 3760 900 3760 970 {}
N 4060 900 4060 970 {}
N 4360 900 4360 970 {}
N 3700 970 4360 970 {}
N 200 900 200 930 {}
N 500 900 500 930 {}
N 800 900 800 930 {}
N 1100 900 1100 930 {}
N 1400 900 1400 930 {}
N 1700 900 1700 930 {}
N 2000 900 2000 930 {}
N 2300 900 2300 930 {}
N 2600 900 2600 930 {}
N 2900 900 2900 930 {}
N 3200 900 3200 930 {}
N 3500 900 3500 930 {}
N 3800 900 3800 930 {}
N 4100 900 4100 930 {}
N 4400 900 4400 930 {}
N 200 930 200 1100 {}
N 500 930 500 1100 {}
N 800 930 800 1100 {}
N 1100 930 1100 1100 {}
N 1400 930 1400 1100 {}
N 1700 930 1700 1100 {}
N 2000 930 2000 1100 {}
N 2300 930 2300 1100 {}
N 2600 930 2600 1100 {}
N 2900 930 2900 1100 {}
N 3200 930 3200 1100 {}
N 3500 930 3500 1100 {}
N 3800 930 3800 1100 {}
N 4100 930 4100 1100 {}
N 4400 930 4400 1100 {}
N -100 1100 5300 1100 {}
