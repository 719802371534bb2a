v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim bank, three equal sub-banks of cap_cmim units on one trim code} -600 -700 0 0 0.4 0.4 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=A}
C {iopin.sym} -560 -520 0 0 {name=p2 lab=B}
C {ipin.sym} -560 -480 0 0 {name=p3 lab=TRIM4}
C {ipin.sym} -560 -440 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -560 -400 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -560 -360 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -560 -320 0 0 {name=p7 lab=TRIM0}
C {iopin.sym} -560 -280 0 0 {name=p8 lab=VSS}
T {unit 8.87 um square, fixed part 30 units,
so codes 0 to 31 give 30 to 61 units a sub-bank,
a range that covers the measured spread of the cutoff before trim} -560 -100 0 0 0.2 0.2 {}
T {thick-oxide switches, because the lv device leaks
below 0.4 Gohm when off at ff and 70 C} -560 -20 0 0 0.2 0.2 {}
T {drawn by layout/trim_array.tcl, whose extraction gives the wire loads;
the dummy ring has both plates on VSS and is left out here} -560 40 0 0 0.2 0.2 {}
T {sub-bank 1 on A} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1_F model=cap_cmim w=8.87u l=8.87u m=30 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l1 lab=A}
C {lab_pin.sym} 0 230 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1_0 model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l3 lab=A}
C {lab_pin.sym} 400 230 0 1 {name=l4 lab=BP1_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 340 0 0 {name=M1_0 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 360 340 0 0 {name=l5 lab=TRIM0}
C {lab_pin.sym} 400 310 0 1 {name=l6 lab=BP1_0}
C {lab_pin.sym} 400 370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 400 340 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C1_1 model=cap_cmim w=8.87u l=8.87u m=2 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l9 lab=A}
C {lab_pin.sym} 800 230 0 1 {name=l10 lab=BP1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 340 0 0 {name=M1_1 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 760 340 0 0 {name=l11 lab=TRIM1}
C {lab_pin.sym} 800 310 0 1 {name=l12 lab=BP1_1}
C {lab_pin.sym} 800 370 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 800 340 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C1_2 model=cap_cmim w=8.87u l=8.87u m=4 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l15 lab=A}
C {lab_pin.sym} 1200 230 0 1 {name=l16 lab=BP1_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 340 0 0 {name=M1_2 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 340 0 0 {name=l17 lab=TRIM2}
C {lab_pin.sym} 1200 310 0 1 {name=l18 lab=BP1_2}
C {lab_pin.sym} 1200 370 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1200 340 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C1_3 model=cap_cmim w=8.87u l=8.87u m=8 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l21 lab=A}
C {lab_pin.sym} 1600 230 0 1 {name=l22 lab=BP1_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 340 0 0 {name=M1_3 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 340 0 0 {name=l23 lab=TRIM3}
C {lab_pin.sym} 1600 310 0 1 {name=l24 lab=BP1_3}
C {lab_pin.sym} 1600 370 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1600 340 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=C1_4 model=cap_cmim w=8.87u l=8.87u m=16 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l27 lab=A}
C {lab_pin.sym} 2000 230 0 1 {name=l28 lab=BP1_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 340 0 0 {name=M1_4 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 340 0 0 {name=l29 lab=TRIM4}
C {lab_pin.sym} 2000 310 0 1 {name=l30 lab=BP1_4}
C {lab_pin.sym} 2000 370 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2000 340 0 1 {name=l32 lab=VSS}
T {sub-bank 2 on B} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2_F model=cap_cmim w=8.87u l=8.87u m=30 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l33 lab=B}
C {lab_pin.sym} 0 830 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C2_0 model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l35 lab=B}
C {lab_pin.sym} 400 830 0 1 {name=l36 lab=BP2_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 940 0 0 {name=M2_0 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 360 940 0 0 {name=l37 lab=TRIM0}
C {lab_pin.sym} 400 910 0 1 {name=l38 lab=BP2_0}
C {lab_pin.sym} 400 970 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 400 940 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C2_1 model=cap_cmim w=8.87u l=8.87u m=2 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l41 lab=B}
C {lab_pin.sym} 800 830 0 1 {name=l42 lab=BP2_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 940 0 0 {name=M2_1 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 760 940 0 0 {name=l43 lab=TRIM1}
C {lab_pin.sym} 800 910 0 1 {name=l44 lab=BP2_1}
C {lab_pin.sym} 800 970 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 800 940 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C2_2 model=cap_cmim w=8.87u l=8.87u m=4 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l47 lab=B}
C {lab_pin.sym} 1200 830 0 1 {name=l48 lab=BP2_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 940 0 0 {name=M2_2 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 940 0 0 {name=l49 lab=TRIM2}
C {lab_pin.sym} 1200 910 0 1 {name=l50 lab=BP2_2}
C {lab_pin.sym} 1200 970 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1200 940 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=C2_3 model=cap_cmim w=8.87u l=8.87u m=8 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l53 lab=B}
C {lab_pin.sym} 1600 830 0 1 {name=l54 lab=BP2_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 940 0 0 {name=M2_3 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 940 0 0 {name=l55 lab=TRIM3}
C {lab_pin.sym} 1600 910 0 1 {name=l56 lab=BP2_3}
C {lab_pin.sym} 1600 970 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1600 940 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=C2_4 model=cap_cmim w=8.87u l=8.87u m=16 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l59 lab=B}
C {lab_pin.sym} 2000 830 0 1 {name=l60 lab=BP2_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 940 0 0 {name=M2_4 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 940 0 0 {name=l61 lab=TRIM4}
C {lab_pin.sym} 2000 910 0 1 {name=l62 lab=BP2_4}
C {lab_pin.sym} 2000 970 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2000 940 0 1 {name=l64 lab=VSS}
T {sub-bank 3 on B} 0 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C3_F model=cap_cmim w=8.87u l=8.87u m=30 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l65 lab=B}
C {lab_pin.sym} 0 1430 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=C3_0 model=cap_cmim w=8.87u l=8.87u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 1 {name=l67 lab=B}
C {lab_pin.sym} 400 1430 0 1 {name=l68 lab=BP3_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1540 0 0 {name=M3_0 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1540 0 0 {name=l69 lab=TRIM0}
C {lab_pin.sym} 400 1510 0 1 {name=l70 lab=BP3_0}
C {lab_pin.sym} 400 1570 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 400 1540 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=C3_1 model=cap_cmim w=8.87u l=8.87u m=2 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l73 lab=B}
C {lab_pin.sym} 800 1430 0 1 {name=l74 lab=BP3_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1540 0 0 {name=M3_1 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 760 1540 0 0 {name=l75 lab=TRIM1}
C {lab_pin.sym} 800 1510 0 1 {name=l76 lab=BP3_1}
C {lab_pin.sym} 800 1570 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 800 1540 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=C3_2 model=cap_cmim w=8.87u l=8.87u m=4 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l79 lab=B}
C {lab_pin.sym} 1200 1430 0 1 {name=l80 lab=BP3_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1540 0 0 {name=M3_2 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 1540 0 0 {name=l81 lab=TRIM2}
C {lab_pin.sym} 1200 1510 0 1 {name=l82 lab=BP3_2}
C {lab_pin.sym} 1200 1570 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1200 1540 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=C3_3 model=cap_cmim w=8.87u l=8.87u m=8 spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 1 {name=l85 lab=B}
C {lab_pin.sym} 1600 1430 0 1 {name=l86 lab=BP3_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 1540 0 0 {name=M3_3 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1540 0 0 {name=l87 lab=TRIM3}
C {lab_pin.sym} 1600 1510 0 1 {name=l88 lab=BP3_3}
C {lab_pin.sym} 1600 1570 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1600 1540 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1400 0 0 {name=C3_4 model=cap_cmim w=8.87u l=8.87u m=16 spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 1 {name=l91 lab=B}
C {lab_pin.sym} 2000 1430 0 1 {name=l92 lab=BP3_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1540 0 0 {name=M3_4 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 1540 0 0 {name=l93 lab=TRIM4}
C {lab_pin.sym} 2000 1510 0 1 {name=l94 lab=BP3_4}
C {lab_pin.sym} 2000 1570 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2000 1540 0 1 {name=l96 lab=VSS}
