v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bulk-driven ccii+, filter cell} -560 -460 0 0 0.4 0.4 {}
C {ipin.sym} -520 -360 0 0 {name=p1 lab=Y}
C {iopin.sym} -520 -320 0 0 {name=p2 lab=X}
C {iopin.sym} -520 -280 0 0 {name=p3 lab=XD}
C {iopin.sym} -520 -240 0 0 {name=p4 lab=Z}
C {ipin.sym} -520 -200 0 0 {name=p5 lab=VBP}
C {ipin.sym} -520 -160 0 0 {name=p6 lab=VBN}
C {iopin.sym} -520 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -520 -80 0 0 {name=p8 lab=VSS}
T {input pair} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=N1}
T {100 um2 against flicker noise,
W/L of 1 keeps 16 nA in weak inversion} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 420 -130 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l7 lab=X}
C {lab_pin.sym} 420 -70 0 1 {name=l8 lab=N2}
T {matched to M1} 460 -60 0 0 0.2 0.2 {}
T {mirror load} 0 180 0 0 0.3 0.3 {}
T {eight in series, so the M6 diode keeps 150 mV
and stays saturated at ff and 70 C; 160 um2 against flicker} 60 940 0 0 0.2 0.2 {}
T {diode on the x side keeps the loop negative} 460 940 0 0 0.2 0.2 {}
T {class-a stage and z copy} 800 -200 0 0 0.3 0.3 {}
T {narrow, so the source junction that X forward-biases
leaks little at 70 C, W/L of 1 keeps N1 above 100 mV at ss and 0 C} 860 10 0 0 0.2 0.2 {}
T {copy of M3, same gate and well} 1260 10 0 0 0.2 0.2 {}
T {26 nA from the bias diode, covers the 21 nA peak into X
eight in series, so Z and X see about 400 Mohm} 860 860 0 0 0.2 0.2 {}
T {copy of M8} 1260 860 0 0 0.2 0.2 {}
T {compensation} 1600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 1600 -70 0 1 {name=l34 lab=X}
T {0.3 pF, follower near 50 kHz with no peaking;
bottom plate on the driven node} 1640 -60 0 0 0.2 0.2 {}
T {n-well to substrate, not in the MOS model} 0 1340 0 0 0.3 0.3 {}
C {capa.sym} 0 1440 0 0 {name=C2 m=1 value=45f}
C {lab_pin.sym} 0 1410 0 1 {name=l35 lab=Y}
C {lab_pin.sym} 0 1470 0 1 {name=l36 lab=VSS}
T {M1 well, 13 x 13 um} 40 1480 0 0 0.2 0.2 {}
C {capa.sym} 400 1440 0 0 {name=C3 m=1 value=75f}
C {lab_pin.sym} 400 1410 0 1 {name=l37 lab=X}
C {lab_pin.sym} 400 1470 0 1 {name=l38 lab=VSS}
T {shared well of M2, M3 and M4} 440 1480 0 0 0.2 0.2 {}
T {estimated wire load} 800 1340 0 0 0.3 0.3 {}
C {capa.sym} 800 1440 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 800 1410 0 1 {name=l39 lab=N1}
C {lab_pin.sym} 800 1470 0 1 {name=l40 lab=VSS}
C {capa.sym} 1000 1440 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1000 1410 0 1 {name=l41 lab=N2}
C {lab_pin.sym} 1000 1470 0 1 {name=l42 lab=VSS}
C {capa.sym} 1200 1440 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1200 1410 0 1 {name=l43 lab=XD}
C {lab_pin.sym} 1200 1470 0 1 {name=l44 lab=VSS}
C {capa.sym} 1400 1440 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 1400 1410 0 1 {name=l45 lab=Z}
C {lab_pin.sym} 1400 1470 0 1 {name=l46 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=M8A l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 280 0 0 {name=lk1g lab=VBN}
C {lab_pin.sym} 820 250 0 1 {name=lk1d lab=XD}
C {lab_pin.sym} 820 310 0 1 {name=lk1s lab=M8_1}
C {lab_pin.sym} 820 280 0 1 {name=lk1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=M8B l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 360 0 0 {name=lk2g lab=VBN}
C {lab_pin.sym} 820 330 0 1 {name=lk2d lab=M8_1}
C {lab_pin.sym} 820 390 0 1 {name=lk2s lab=M8_2}
C {lab_pin.sym} 820 360 0 1 {name=lk2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=M8C l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 440 0 0 {name=lk3g lab=VBN}
C {lab_pin.sym} 820 410 0 1 {name=lk3d lab=M8_2}
C {lab_pin.sym} 820 470 0 1 {name=lk3s lab=M8_3}
C {lab_pin.sym} 820 440 0 1 {name=lk3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M8D l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 520 0 0 {name=lk4g lab=VBN}
C {lab_pin.sym} 820 490 0 1 {name=lk4d lab=M8_3}
C {lab_pin.sym} 820 550 0 1 {name=lk4s lab=M8_4}
C {lab_pin.sym} 820 520 0 1 {name=lk4b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M8E l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=lk5g lab=VBN}
C {lab_pin.sym} 820 570 0 1 {name=lk5d lab=M8_4}
C {lab_pin.sym} 820 630 0 1 {name=lk5s lab=M8_5}
C {lab_pin.sym} 820 600 0 1 {name=lk5b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=M8F l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 680 0 0 {name=lk6g lab=VBN}
C {lab_pin.sym} 820 650 0 1 {name=lk6d lab=M8_5}
C {lab_pin.sym} 820 710 0 1 {name=lk6s lab=M8_6}
C {lab_pin.sym} 820 680 0 1 {name=lk6b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 760 0 0 {name=M8G l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 760 0 0 {name=lk7g lab=VBN}
C {lab_pin.sym} 820 730 0 1 {name=lk7d lab=M8_6}
C {lab_pin.sym} 820 790 0 1 {name=lk7s lab=M8_7}
C {lab_pin.sym} 820 760 0 1 {name=lk7b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 840 0 0 {name=M8H l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 840 0 0 {name=lk8g lab=VBN}
C {lab_pin.sym} 820 810 0 1 {name=lk8d lab=M8_7}
C {lab_pin.sym} 820 870 0 1 {name=lk8s lab=VSS}
C {lab_pin.sym} 820 840 0 1 {name=lk8b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 280 0 0 {name=M9A l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 280 0 0 {name=lk9g lab=VBN}
C {lab_pin.sym} 1220 250 0 1 {name=lk9d lab=Z}
C {lab_pin.sym} 1220 310 0 1 {name=lk9s lab=M9_1}
C {lab_pin.sym} 1220 280 0 1 {name=lk9b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=M9B l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 360 0 0 {name=lk10g lab=VBN}
C {lab_pin.sym} 1220 330 0 1 {name=lk10d lab=M9_1}
C {lab_pin.sym} 1220 390 0 1 {name=lk10s lab=M9_2}
C {lab_pin.sym} 1220 360 0 1 {name=lk10b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M9C l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 440 0 0 {name=lk11g lab=VBN}
C {lab_pin.sym} 1220 410 0 1 {name=lk11d lab=M9_2}
C {lab_pin.sym} 1220 470 0 1 {name=lk11s lab=M9_3}
C {lab_pin.sym} 1220 440 0 1 {name=lk11b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M9D l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=lk12g lab=VBN}
C {lab_pin.sym} 1220 490 0 1 {name=lk12d lab=M9_3}
C {lab_pin.sym} 1220 550 0 1 {name=lk12s lab=M9_4}
C {lab_pin.sym} 1220 520 0 1 {name=lk12b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M9E l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=lk13g lab=VBN}
C {lab_pin.sym} 1220 570 0 1 {name=lk13d lab=M9_4}
C {lab_pin.sym} 1220 630 0 1 {name=lk13s lab=M9_5}
C {lab_pin.sym} 1220 600 0 1 {name=lk13b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 680 0 0 {name=M9F l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 680 0 0 {name=lk14g lab=VBN}
C {lab_pin.sym} 1220 650 0 1 {name=lk14d lab=M9_5}
C {lab_pin.sym} 1220 710 0 1 {name=lk14s lab=M9_6}
C {lab_pin.sym} 1220 680 0 1 {name=lk14b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=M9G l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 760 0 0 {name=lk15g lab=VBN}
C {lab_pin.sym} 1220 730 0 1 {name=lk15d lab=M9_6}
C {lab_pin.sym} 1220 790 0 1 {name=lk15s lab=M9_7}
C {lab_pin.sym} 1220 760 0 1 {name=lk15b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=M9H l=10u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 840 0 0 {name=lk16g lab=VBN}
C {lab_pin.sym} 1220 810 0 1 {name=lk16d lab=M9_7}
C {lab_pin.sym} 1220 870 0 1 {name=lk16s lab=VSS}
C {lab_pin.sym} 1220 840 0 1 {name=lk16b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=lk17g lab=N1}
C {lab_pin.sym} 820 -130 0 1 {name=lk17d lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=lk17s lab=XD}
C {lab_pin.sym} 820 -100 0 1 {name=lk17b lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M4 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=lk19g lab=N1}
C {lab_pin.sym} 1220 -130 0 1 {name=lk19d lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=lk19s lab=Z}
C {lab_pin.sym} 1220 -100 0 1 {name=lk19b lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M7A l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=lmM70g lab=N2}
C {lab_pin.sym} 20 250 0 1 {name=lmM70d lab=N1}
C {lab_pin.sym} 20 310 0 1 {name=lmM70s lab=M7_1}
C {lab_pin.sym} 20 280 0 1 {name=lmM70b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M7B l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=lmM71g lab=N2}
C {lab_pin.sym} 20 330 0 1 {name=lmM71d lab=M7_1}
C {lab_pin.sym} 20 390 0 1 {name=lmM71s lab=M7_2}
C {lab_pin.sym} 20 360 0 1 {name=lmM71b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M7C l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=lmM72g lab=N2}
C {lab_pin.sym} 20 410 0 1 {name=lmM72d lab=M7_2}
C {lab_pin.sym} 20 470 0 1 {name=lmM72s lab=M7_3}
C {lab_pin.sym} 20 440 0 1 {name=lmM72b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M7D l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=lmM73g lab=N2}
C {lab_pin.sym} 20 490 0 1 {name=lmM73d lab=M7_3}
C {lab_pin.sym} 20 550 0 1 {name=lmM73s lab=M7_4}
C {lab_pin.sym} 20 520 0 1 {name=lmM73b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7E l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=lmM74g lab=N2}
C {lab_pin.sym} 20 570 0 1 {name=lmM74d lab=M7_4}
C {lab_pin.sym} 20 630 0 1 {name=lmM74s lab=M7_5}
C {lab_pin.sym} 20 600 0 1 {name=lmM74b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M7F l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 680 0 0 {name=lmM75g lab=N2}
C {lab_pin.sym} 20 650 0 1 {name=lmM75d lab=M7_5}
C {lab_pin.sym} 20 710 0 1 {name=lmM75s lab=M7_6}
C {lab_pin.sym} 20 680 0 1 {name=lmM75b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=M7G l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=lmM76g lab=N2}
C {lab_pin.sym} 20 730 0 1 {name=lmM76d lab=M7_6}
C {lab_pin.sym} 20 790 0 1 {name=lmM76s lab=M7_7}
C {lab_pin.sym} 20 760 0 1 {name=lmM76b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M7H l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=lmM77g lab=N2}
C {lab_pin.sym} 20 810 0 1 {name=lmM77d lab=M7_7}
C {lab_pin.sym} 20 870 0 1 {name=lmM77s lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=lmM77b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=M6A l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=lmM60g lab=N2}
C {lab_pin.sym} 420 250 0 1 {name=lmM60d lab=N2}
C {lab_pin.sym} 420 310 0 1 {name=lmM60s lab=M6_1}
C {lab_pin.sym} 420 280 0 1 {name=lmM60b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=M6B l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 360 0 0 {name=lmM61g lab=N2}
C {lab_pin.sym} 420 330 0 1 {name=lmM61d lab=M6_1}
C {lab_pin.sym} 420 390 0 1 {name=lmM61s lab=M6_2}
C {lab_pin.sym} 420 360 0 1 {name=lmM61b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=M6C l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 440 0 0 {name=lmM62g lab=N2}
C {lab_pin.sym} 420 410 0 1 {name=lmM62d lab=M6_2}
C {lab_pin.sym} 420 470 0 1 {name=lmM62s lab=M6_3}
C {lab_pin.sym} 420 440 0 1 {name=lmM62b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=M6D l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=lmM63g lab=N2}
C {lab_pin.sym} 420 490 0 1 {name=lmM63d lab=M6_3}
C {lab_pin.sym} 420 550 0 1 {name=lmM63s lab=M6_4}
C {lab_pin.sym} 420 520 0 1 {name=lmM63b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M6E l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=lmM64g lab=N2}
C {lab_pin.sym} 420 570 0 1 {name=lmM64d lab=M6_4}
C {lab_pin.sym} 420 630 0 1 {name=lmM64s lab=M6_5}
C {lab_pin.sym} 420 600 0 1 {name=lmM64b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=M6F l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 680 0 0 {name=lmM65g lab=N2}
C {lab_pin.sym} 420 650 0 1 {name=lmM65d lab=M6_5}
C {lab_pin.sym} 420 710 0 1 {name=lmM65s lab=M6_6}
C {lab_pin.sym} 420 680 0 1 {name=lmM65b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=M6G l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 760 0 0 {name=lmM66g lab=N2}
C {lab_pin.sym} 420 730 0 1 {name=lmM66d lab=M6_6}
C {lab_pin.sym} 420 790 0 1 {name=lmM66s lab=M6_7}
C {lab_pin.sym} 420 760 0 1 {name=lmM66b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 0 0 {name=M6H l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 840 0 0 {name=lmM67g lab=N2}
C {lab_pin.sym} 420 810 0 1 {name=lmM67d lab=M6_7}
C {lab_pin.sym} 420 870 0 1 {name=lmM67s lab=VSS}
C {lab_pin.sym} 420 840 0 1 {name=lmM67b lab=VSS}
