v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias reference and vcm divider} -600 -460 0 0 0.4 0.4 {}
C {iopin.sym} -560 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -280 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -560 -200 0 0 {name=p5 lab=VBP1}
C {opin.sym} -560 -240 0 0 {name=p4 lab=VBP2}
C {opin.sym} -560 -160 0 0 {name=p6 lab=VCM}

T {reference diode, 10 nA, gate and drain on IBIAS
eight in series as in the conveyor sinks} 40 840 0 0 0.2 0.2 {}

T {16 nA for the VBP1 replica
narrow devices carry less current per um,
so 1.5 um and not 1.6 um} 540 840 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l11 lab=VBP1}
C {lab_pin.sym} 620 -130 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l13 lab=VBP1}
C {lab_pin.sym} 620 -100 0 1 {name=l14 lab=VCM}
T {replica of the conveyor input pair
same size and well at vcm, so each
pair copies its current
VBP1 feeds CCII1 alone
the forward-biased source-to-well
junction lifts vcm by up to 2 mV when hot} 540 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M4 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l15 lab=VCM}
C {lab_pin.sym} 1120 -130 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1120 -70 0 1 {name=l17 lab=VCM}
C {lab_pin.sym} 1120 -100 0 1 {name=l18 lab=VDD}
T {divider top, 2.6 nA at typical
w=2u would sit at the 30 uVrms
vcm noise limit} 1040 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M5 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1120 170 0 1 {name=l20 lab=VCM}
C {lab_pin.sym} 1120 230 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1120 200 0 1 {name=l22 lab=VCM}
T {divider bottom, matched to M4
well on its own source, no body effect} 1040 280 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l23 lab=VCM}
C {lab_pin.sym} 1600 230 0 1 {name=l24 lab=VSS}
T {1.95 pF vcm filter, sets the
in-band noise with the divider current} 1540 280 0 0 0.2 0.2 {}

T {well capacitance, not in the MOS models
estimated at 0.1 fF/um2 of area plus 0.5 fF/um of perimeter
with a 1.5 um margin around each device} 560 1020 0 0 0.2 0.2 {}

C {capa.sym} 600 1160 0 0 {name=C2 m=1 value=45f}
C {lab_pin.sym} 600 1130 0 1 {name=l25 lab=VCM}
C {lab_pin.sym} 600 1190 0 1 {name=l26 lab=VSS}
T {M3 well, 13.7 x 13 um} 540 1220 0 0 0.2 0.2 {}

C {capa.sym} 1000 1160 0 0 {name=C3 m=1 value=30f}
C {lab_pin.sym} 1000 1130 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1000 1190 0 1 {name=l28 lab=VSS}
T {M4 well, 13.7 x 7 um} 940 1220 0 0 0.2 0.2 {}

C {capa.sym} 1300 1160 0 0 {name=C4 m=1 value=30f}
C {lab_pin.sym} 1300 1130 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 1300 1190 0 1 {name=l30 lab=VSS}
T {M5 well, 13.7 x 7 um} 1240 1220 0 0 0.2 0.2 {}

T {estimated wire load} 560 1320 0 0 0.2 0.2 {}

C {capa.sym} 600 1420 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 600 1390 0 1 {name=l31 lab=IBIAS}
C {lab_pin.sym} 600 1450 0 1 {name=l32 lab=VSS}

C {capa.sym} 900 1420 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 900 1390 0 1 {name=l33 lab=VBP1}
C {lab_pin.sym} 900 1450 0 1 {name=l34 lab=VSS}

C {capa.sym} 1200 1420 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 1200 1390 0 1 {name=l35 lab=VCM}
C {lab_pin.sym} 1200 1450 0 1 {name=l36 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1A l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=lk1g lab=IBIAS}
C {lab_pin.sym} 120 170 0 1 {name=lk1d lab=IBIAS}
C {lab_pin.sym} 120 230 0 1 {name=lk1s lab=M1_1}
C {lab_pin.sym} 120 200 0 1 {name=lk1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 280 0 0 {name=M1B l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 280 0 0 {name=lk2g lab=IBIAS}
C {lab_pin.sym} 120 250 0 1 {name=lk2d lab=M1_1}
C {lab_pin.sym} 120 310 0 1 {name=lk2s lab=M1_2}
C {lab_pin.sym} 120 280 0 1 {name=lk2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=M1C l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 360 0 0 {name=lk3g lab=IBIAS}
C {lab_pin.sym} 120 330 0 1 {name=lk3d lab=M1_2}
C {lab_pin.sym} 120 390 0 1 {name=lk3s lab=M1_3}
C {lab_pin.sym} 120 360 0 1 {name=lk3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=M1D l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 440 0 0 {name=lk4g lab=IBIAS}
C {lab_pin.sym} 120 410 0 1 {name=lk4d lab=M1_3}
C {lab_pin.sym} 120 470 0 1 {name=lk4s lab=M1_4}
C {lab_pin.sym} 120 440 0 1 {name=lk4b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=M1E l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 520 0 0 {name=lk5g lab=IBIAS}
C {lab_pin.sym} 120 490 0 1 {name=lk5d lab=M1_4}
C {lab_pin.sym} 120 550 0 1 {name=lk5s lab=M1_5}
C {lab_pin.sym} 120 520 0 1 {name=lk5b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M1F l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=lk6g lab=IBIAS}
C {lab_pin.sym} 120 570 0 1 {name=lk6d lab=M1_5}
C {lab_pin.sym} 120 630 0 1 {name=lk6s lab=M1_6}
C {lab_pin.sym} 120 600 0 1 {name=lk6b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=M1G l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 680 0 0 {name=lk7g lab=IBIAS}
C {lab_pin.sym} 120 650 0 1 {name=lk7d lab=M1_6}
C {lab_pin.sym} 120 710 0 1 {name=lk7s lab=M1_7}
C {lab_pin.sym} 120 680 0 1 {name=lk7b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=M1H l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 760 0 0 {name=lk8g lab=IBIAS}
C {lab_pin.sym} 120 730 0 1 {name=lk8d lab=M1_7}
C {lab_pin.sym} 120 790 0 1 {name=lk8s lab=VSS}
C {lab_pin.sym} 120 760 0 1 {name=lk8b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2A l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=lk9g lab=IBIAS}
C {lab_pin.sym} 620 170 0 1 {name=lk9d lab=VBP1}
C {lab_pin.sym} 620 230 0 1 {name=lk9s lab=M2_1}
C {lab_pin.sym} 620 200 0 1 {name=lk9b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=M2B l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 280 0 0 {name=lk10g lab=IBIAS}
C {lab_pin.sym} 620 250 0 1 {name=lk10d lab=M2_1}
C {lab_pin.sym} 620 310 0 1 {name=lk10s lab=M2_2}
C {lab_pin.sym} 620 280 0 1 {name=lk10b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=M2C l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 360 0 0 {name=lk11g lab=IBIAS}
C {lab_pin.sym} 620 330 0 1 {name=lk11d lab=M2_2}
C {lab_pin.sym} 620 390 0 1 {name=lk11s lab=M2_3}
C {lab_pin.sym} 620 360 0 1 {name=lk11b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M2D l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 440 0 0 {name=lk12g lab=IBIAS}
C {lab_pin.sym} 620 410 0 1 {name=lk12d lab=M2_3}
C {lab_pin.sym} 620 470 0 1 {name=lk12s lab=M2_4}
C {lab_pin.sym} 620 440 0 1 {name=lk12b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M2E l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 520 0 0 {name=lk13g lab=IBIAS}
C {lab_pin.sym} 620 490 0 1 {name=lk13d lab=M2_4}
C {lab_pin.sym} 620 550 0 1 {name=lk13s lab=M2_5}
C {lab_pin.sym} 620 520 0 1 {name=lk13b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M2F l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=lk14g lab=IBIAS}
C {lab_pin.sym} 620 570 0 1 {name=lk14d lab=M2_5}
C {lab_pin.sym} 620 630 0 1 {name=lk14s lab=M2_6}
C {lab_pin.sym} 620 600 0 1 {name=lk14b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=M2G l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 680 0 0 {name=lk15g lab=IBIAS}
C {lab_pin.sym} 620 650 0 1 {name=lk15d lab=M2_6}
C {lab_pin.sym} 620 710 0 1 {name=lk15s lab=M2_7}
C {lab_pin.sym} 620 680 0 1 {name=lk15b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=M2H l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 760 0 0 {name=lk16g lab=IBIAS}
C {lab_pin.sym} 620 730 0 1 {name=lk16d lab=M2_7}
C {lab_pin.sym} 620 790 0 1 {name=lk16s lab=VSS}
C {lab_pin.sym} 620 760 0 1 {name=lk16b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M7 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l11r lab=VBP2}
C {lab_pin.sym} 2020 -130 0 1 {name=l12r lab=VDD}
C {lab_pin.sym} 2020 -70 0 1 {name=l13r lab=VBP2}
C {lab_pin.sym} 2020 -100 0 1 {name=l14r lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M6A l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=lk9gr lab=IBIAS}
C {lab_pin.sym} 2020 170 0 1 {name=lk9dr lab=VBP2}
C {lab_pin.sym} 2020 230 0 1 {name=lk9sr lab=M6_1}
C {lab_pin.sym} 2020 200 0 1 {name=lk9br lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 280 0 0 {name=M6B l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 280 0 0 {name=lk10gr lab=IBIAS}
C {lab_pin.sym} 2020 250 0 1 {name=lk10dr lab=M6_1}
C {lab_pin.sym} 2020 310 0 1 {name=lk10sr lab=M6_2}
C {lab_pin.sym} 2020 280 0 1 {name=lk10br lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 360 0 0 {name=M6C l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 360 0 0 {name=lk11gr lab=IBIAS}
C {lab_pin.sym} 2020 330 0 1 {name=lk11dr lab=M6_2}
C {lab_pin.sym} 2020 390 0 1 {name=lk11sr lab=M6_3}
C {lab_pin.sym} 2020 360 0 1 {name=lk11br lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 440 0 0 {name=M6D l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 440 0 0 {name=lk12gr lab=IBIAS}
C {lab_pin.sym} 2020 410 0 1 {name=lk12dr lab=M6_3}
C {lab_pin.sym} 2020 470 0 1 {name=lk12sr lab=M6_4}
C {lab_pin.sym} 2020 440 0 1 {name=lk12br lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=M6E l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 520 0 0 {name=lk13gr lab=IBIAS}
C {lab_pin.sym} 2020 490 0 1 {name=lk13dr lab=M6_4}
C {lab_pin.sym} 2020 550 0 1 {name=lk13sr lab=M6_5}
C {lab_pin.sym} 2020 520 0 1 {name=lk13br lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M6F l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=lk14gr lab=IBIAS}
C {lab_pin.sym} 2020 570 0 1 {name=lk14dr lab=M6_5}
C {lab_pin.sym} 2020 630 0 1 {name=lk14sr lab=M6_6}
C {lab_pin.sym} 2020 600 0 1 {name=lk14br lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 680 0 0 {name=M6G l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 680 0 0 {name=lk15gr lab=IBIAS}
C {lab_pin.sym} 2020 650 0 1 {name=lk15dr lab=M6_6}
C {lab_pin.sym} 2020 710 0 1 {name=lk15sr lab=M6_7}
C {lab_pin.sym} 2020 680 0 1 {name=lk15br lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 760 0 0 {name=M6H l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 760 0 0 {name=lk16gr lab=IBIAS}
C {lab_pin.sym} 2020 730 0 1 {name=lk16dr lab=M6_7}
C {lab_pin.sym} 2020 790 0 1 {name=lk16sr lab=VSS}
C {lab_pin.sym} 2020 760 0 1 {name=lk16br lab=VSS}
T {second replica for CCII2 and the buffer
X1 swings with IN above the cutoff and its well
drives the gate-to-well capacitance of M2 in CCII1,
so a shared VBP carried that swing into the buffer} 1940 -20 0 0 0.2 0.2 {}
C {capa.sym} 2000 1160 0 0 {name=C8 m=1 value=45f}
C {lab_pin.sym} 2000 1130 0 1 {name=l50 lab=VCM}
C {lab_pin.sym} 2000 1190 0 1 {name=l51 lab=VSS}
T {M7 well, 13.7 x 13 um} 1940 1220 0 0 0.2 0.2 {}
C {capa.sym} 1500 1420 0 0 {name=C9 m=1 value=5f}
C {lab_pin.sym} 1500 1390 0 1 {name=l52 lab=VBP2}
C {lab_pin.sym} 1500 1450 0 1 {name=l53 lab=VSS}
