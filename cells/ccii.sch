v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bulk-driven ccii+, filter cell} -560 -560 0 0 0.4 0.4 {}
C {ipin.sym} -520 -460 0 0 {name=p1 lab=Y}
C {iopin.sym} -520 -420 0 0 {name=p2 lab=X}
C {iopin.sym} -520 -380 0 0 {name=p3 lab=XD}
C {iopin.sym} -520 -340 0 0 {name=p4 lab=Z}
C {ipin.sym} -520 -300 0 0 {name=p5 lab=VBN}
C {iopin.sym} -520 -260 0 0 {name=p6 lab=VDD}
C {iopin.sym} -520 -220 0 0 {name=p7 lab=VSS}

T {input pair} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=N1}
T {100 um2 against flicker noise
W/L of 1 keeps 16 nA in weak inversion} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 420 -130 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l7 lab=X}
C {lab_pin.sym} 420 -70 0 1 {name=l8 lab=N2}
T {matched to M1} 460 -60 0 0 0.2 0.2 {}

T {mirror load} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M7A l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l9 lab=N2}
C {lab_pin.sym} 20 250 0 1 {name=l10 lab=N1}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 310 0 1 {name=l12 lab=M7_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M7B l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=N2}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=M7_1}
C {lab_pin.sym} 20 360 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 390 0 1 {name=l16 lab=M7_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M7C l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l17 lab=N2}
C {lab_pin.sym} 20 410 0 1 {name=l18 lab=M7_2}
C {lab_pin.sym} 20 440 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 470 0 1 {name=l20 lab=M7_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M7D l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l21 lab=N2}
C {lab_pin.sym} 20 490 0 1 {name=l22 lab=M7_3}
C {lab_pin.sym} 20 520 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=VSS}
T {four in series, so the M6 diode keeps 150 mV and stays
saturated at ff and 70 C; a longer stack would put its
pole near the follower crossover} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=M6A l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l25 lab=N2}
C {lab_pin.sym} 420 250 0 1 {name=l26 lab=N2}
C {lab_pin.sym} 420 280 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 310 0 1 {name=l28 lab=M6_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=M6B l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 360 0 0 {name=l29 lab=N2}
C {lab_pin.sym} 420 330 0 1 {name=l30 lab=M6_1}
C {lab_pin.sym} 420 360 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 390 0 1 {name=l32 lab=M6_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=M6C l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 440 0 0 {name=l33 lab=N2}
C {lab_pin.sym} 420 410 0 1 {name=l34 lab=M6_2}
C {lab_pin.sym} 420 440 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 470 0 1 {name=l36 lab=M6_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=M6D l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=l37 lab=N2}
C {lab_pin.sym} 420 490 0 1 {name=l38 lab=M6_3}
C {lab_pin.sym} 420 520 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 550 0 1 {name=l40 lab=VSS}
T {diode on the x side keeps the loop negative} 460 640 0 0 0.2 0.2 {}

T {class-a stage and z copy} 800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l41 lab=N1}
C {lab_pin.sym} 820 -130 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l43 lab=X}
C {lab_pin.sym} 820 -70 0 1 {name=l44 lab=XD}
T {narrow, so the source junction that X forward-biases
leaks little at 70 C; W/L of 1 keeps N1 above 100 mV
at ss and 0 C} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M4 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l45 lab=N1}
C {lab_pin.sym} 1220 -130 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1220 -100 0 1 {name=l47 lab=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l48 lab=Z}
T {copy of M3, same gate and well} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M8A l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 820 170 0 1 {name=l50 lab=XD}
C {lab_pin.sym} 820 200 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l52 lab=M8_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=M8B l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 280 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 820 250 0 1 {name=l54 lab=M8_1}
C {lab_pin.sym} 820 280 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 820 310 0 1 {name=l56 lab=M8_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=M8C l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 360 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 820 330 0 1 {name=l58 lab=M8_2}
C {lab_pin.sym} 820 360 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 390 0 1 {name=l60 lab=M8_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=M8D l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 440 0 0 {name=l61 lab=VBN}
C {lab_pin.sym} 820 410 0 1 {name=l62 lab=M8_3}
C {lab_pin.sym} 820 440 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 820 470 0 1 {name=l64 lab=M8_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M8E l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 520 0 0 {name=l65 lab=VBN}
C {lab_pin.sym} 820 490 0 1 {name=l66 lab=M8_4}
C {lab_pin.sym} 820 520 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 550 0 1 {name=l68 lab=M8_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M8F l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l69 lab=VBN}
C {lab_pin.sym} 820 570 0 1 {name=l70 lab=M8_5}
C {lab_pin.sym} 820 600 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 820 630 0 1 {name=l72 lab=M8_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=M8G l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 680 0 0 {name=l73 lab=VBN}
C {lab_pin.sym} 820 650 0 1 {name=l74 lab=M8_6}
C {lab_pin.sym} 820 680 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 710 0 1 {name=l76 lab=M8_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 760 0 0 {name=M8H l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 760 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 820 730 0 1 {name=l78 lab=M8_7}
C {lab_pin.sym} 820 760 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 820 790 0 1 {name=l80 lab=VSS}
T {26 nA from the bias diode, so M3 keeps 20 % of its
current at the peak X current; eight in series give
Z and XD about 400 Mohm} 860 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M9A l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 1220 170 0 1 {name=l82 lab=Z}
C {lab_pin.sym} 1220 200 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l84 lab=M9_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 280 0 0 {name=M9B l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 280 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 1220 250 0 1 {name=l86 lab=M9_1}
C {lab_pin.sym} 1220 280 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 310 0 1 {name=l88 lab=M9_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=M9C l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 360 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 1220 330 0 1 {name=l90 lab=M9_2}
C {lab_pin.sym} 1220 360 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 390 0 1 {name=l92 lab=M9_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M9D l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 440 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 1220 410 0 1 {name=l94 lab=M9_3}
C {lab_pin.sym} 1220 440 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 470 0 1 {name=l96 lab=M9_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M9E l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l97 lab=VBN}
C {lab_pin.sym} 1220 490 0 1 {name=l98 lab=M9_4}
C {lab_pin.sym} 1220 520 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 550 0 1 {name=l100 lab=M9_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M9F l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l101 lab=VBN}
C {lab_pin.sym} 1220 570 0 1 {name=l102 lab=M9_5}
C {lab_pin.sym} 1220 600 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 630 0 1 {name=l104 lab=M9_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 680 0 0 {name=M9G l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 680 0 0 {name=l105 lab=VBN}
C {lab_pin.sym} 1220 650 0 1 {name=l106 lab=M9_6}
C {lab_pin.sym} 1220 680 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 710 0 1 {name=l108 lab=M9_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=M9H l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 760 0 0 {name=l109 lab=VBN}
C {lab_pin.sym} 1220 730 0 1 {name=l110 lab=M9_7}
C {lab_pin.sym} 1220 760 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 790 0 1 {name=l112 lab=VSS}
T {copy of M8} 1260 820 0 0 0.2 0.2 {}

T {pair bias} 1600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M5 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l113 lab=VBP}
C {lab_pin.sym} 1620 -130 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1620 -100 0 1 {name=l115 lab=Y}
C {lab_pin.sym} 1620 -70 0 1 {name=l116 lab=VBP}
T {quarter-size replica of M1 at 4 nA with its well on Y,
so the pair keeps 16 nA as the input common mode moves;
a replica on VCM let the signal swing the pair current
and gave -36 dB of second harmonic} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M10A l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l117 lab=VBN}
C {lab_pin.sym} 1620 170 0 1 {name=l118 lab=VBP}
C {lab_pin.sym} 1620 200 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1620 230 0 1 {name=l120 lab=M10_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 280 0 0 {name=M10B l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 280 0 0 {name=l121 lab=VBN}
C {lab_pin.sym} 1620 250 0 1 {name=l122 lab=M10_1}
C {lab_pin.sym} 1620 280 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1620 310 0 1 {name=l124 lab=M10_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=M10C l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 360 0 0 {name=l125 lab=VBN}
C {lab_pin.sym} 1620 330 0 1 {name=l126 lab=M10_2}
C {lab_pin.sym} 1620 360 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1620 390 0 1 {name=l128 lab=M10_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=M10D l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 440 0 0 {name=l129 lab=VBN}
C {lab_pin.sym} 1620 410 0 1 {name=l130 lab=M10_3}
C {lab_pin.sym} 1620 440 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1620 470 0 1 {name=l132 lab=M10_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M10E l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 520 0 0 {name=l133 lab=VBN}
C {lab_pin.sym} 1620 490 0 1 {name=l134 lab=M10_4}
C {lab_pin.sym} 1620 520 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 550 0 1 {name=l136 lab=M10_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M10F l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l137 lab=VBN}
C {lab_pin.sym} 1620 570 0 1 {name=l138 lab=M10_5}
C {lab_pin.sym} 1620 600 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1620 630 0 1 {name=l140 lab=M10_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 680 0 0 {name=M10G l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 680 0 0 {name=l141 lab=VBN}
C {lab_pin.sym} 1620 650 0 1 {name=l142 lab=M10_6}
C {lab_pin.sym} 1620 680 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1620 710 0 1 {name=l144 lab=M10_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=M10H l=10u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 760 0 0 {name=l145 lab=VBN}
C {lab_pin.sym} 1620 730 0 1 {name=l146 lab=M10_7}
C {lab_pin.sym} 1620 760 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1620 790 0 1 {name=l148 lab=VSS}
T {4 nA sink for the replica} 1660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -100 0 0 {name=C8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -130 0 1 {name=l149 lab=VBP}
C {lab_pin.sym} 2200 -70 0 1 {name=l150 lab=VDD}
T {1 pF holds VBP to VDD, because the X swing reaches VBP
through the gate-to-well capacitance of M2 and cost 45 deg
of margin without it} 2240 -60 0 0 0.2 0.2 {}

T {compensation} 2800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -100 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 1 {name=l151 lab=N1}
C {lab_pin.sym} 2800 -70 0 1 {name=l152 lab=X}
T {0.3 pF, bottom plate on the driven node} 2840 -60 0 0 0.2 0.2 {}
