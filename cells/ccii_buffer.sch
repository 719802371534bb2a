v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bulk-driven ccii+, output buffer into 2 pF} -940 -620 0 0 0.4 0.4 {}
C {ipin.sym} -900 -520 0 0 {name=p1 lab=Y}
C {iopin.sym} -900 -480 0 0 {name=p2 lab=X}
C {iopin.sym} -900 -440 0 0 {name=p3 lab=XD}
C {iopin.sym} -900 -400 0 0 {name=p4 lab=Z}
C {ipin.sym} -900 -360 0 0 {name=p5 lab=VBN}
C {iopin.sym} -900 -320 0 0 {name=p6 lab=VDD}
C {iopin.sym} -900 -280 0 0 {name=p7 lab=VSS}
T {input pair} -40 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=8u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M2 l=8u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {29 nA a side for noise, narrower than the filter pair
because its Y well leaks into B} 60 -300 0 0 0.2 0.2 {}
N 20 -120 60 -120 {}
C {lab_pin.sym} 60 -120 0 1 {name=l1 lab=Y}
N 320 -120 360 -120 {}
C {lab_pin.sym} 360 -120 0 1 {name=l2 lab=X}
T {mirror} -160 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M7A l=20u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M7B l=20u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 90 20 110 {}
N -20 60 -20 140 {}
N 20 60 40 60 {}
N 20 140 40 140 {}
N 40 60 40 140 {}
C {lab_pin.sym} 40 140 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M6A l=20u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=M6B l=20u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 90 320 110 {}
N 280 60 280 140 {}
N 320 60 340 60 {}
N 320 140 340 140 {}
N 340 60 340 140 {}
C {lab_pin.sym} 340 140 0 1 {name=l4 lab=VSS}
T {70 um2 a side against flicker noise. a short stack and
a W/L above the filter mirror's keep N2 low, so M2 holds
its headroom at ss, 0 C and the top of the input range} 60 220 0 0 0.2 0.2 {}
N 20 -90 20 -40 {}
N 20 -40 20 30 {}
C {lab_wire.sym} 20 -40 0 0 {name=l5 lab=N1}
N 320 -90 320 0 {}
N 320 0 320 30 {}
C {lab_wire.sym} 320 0 0 0 {name=l6 lab=N2}
N 320 0 280 0 {}
N 280 0 280 60 {}
N 280 0 -20 0 {}
N -20 0 -20 60 {}
T {class-a stage and z copy} 560 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M3 l=5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=M4 l=5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Z joins XD above, so M3 and M4
together drive the 2 pF load.
3/5 um keeps the W/L of 6/10 with a quarter
of the gate on N1, for phase margin} 660 -300 0 0 0.2 0.2 {}
N 620 -120 660 -120 {}
C {lab_pin.sym} 660 -120 0 1 {name=l7 lab=X}
N 920 -120 960 -120 {}
C {lab_pin.sym} 960 -120 0 1 {name=l8 lab=X}
N 20 -40 450 -40 {}
N 450 -40 560 -40 {}
N 560 -40 560 -120 {}
N 560 -120 580 -120 {}
N 560 -40 860 -40 {}
N 860 -40 860 -120 {}
N 860 -120 880 -120 {}
C {sg13g2_pr/cap_cmim.sym} 450 20 0 0 {name=C1 model=cap_cmim w=33u l=33u m=1 spiceprefix=X}
N 450 -40 450 -10 {}
C {lab_pin.sym} 450 50 0 1 {name=l9 lab=X}
T {1.6 pF for 58 deg into 2 pF at ss, 0 C
and 0.45 V with bcs caps} 470 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M8A l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=M8B l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M8C l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M8D l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=M8E l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=M8F l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=M8G l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=M8H l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 90 620 110 {}
N 580 60 580 140 {}
N 620 170 620 190 {}
N 580 140 580 220 {}
N 620 250 620 270 {}
N 580 220 580 300 {}
N 620 330 620 350 {}
N 580 300 580 380 {}
N 620 410 620 430 {}
N 580 380 580 460 {}
N 620 490 620 510 {}
N 580 460 580 540 {}
N 620 570 620 590 {}
N 580 540 580 620 {}
N 620 60 640 60 {}
N 620 140 640 140 {}
N 620 220 640 220 {}
N 620 300 640 300 {}
N 620 380 640 380 {}
N 620 460 640 460 {}
N 620 540 640 540 {}
N 620 620 640 620 {}
N 640 60 640 140 {}
N 640 140 640 220 {}
N 640 220 640 300 {}
N 640 300 640 380 {}
N 640 380 640 460 {}
N 640 460 640 540 {}
N 640 540 640 620 {}
C {lab_pin.sym} 640 620 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 580 60 0 0 {name=l11 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M9A l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 140 0 0 {name=M9B l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=M9C l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M9D l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 0 {name=M9E l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=M9F l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=M9G l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=M9H l=10u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 90 920 110 {}
N 880 60 880 140 {}
N 920 170 920 190 {}
N 880 140 880 220 {}
N 920 250 920 270 {}
N 880 220 880 300 {}
N 920 330 920 350 {}
N 880 300 880 380 {}
N 920 410 920 430 {}
N 880 380 880 460 {}
N 920 490 920 510 {}
N 880 460 880 540 {}
N 920 570 920 590 {}
N 880 540 880 620 {}
N 920 60 940 60 {}
N 920 140 940 140 {}
N 920 220 940 220 {}
N 920 300 940 300 {}
N 920 380 940 380 {}
N 920 460 940 460 {}
N 920 540 940 540 {}
N 920 620 940 620 {}
N 940 60 940 140 {}
N 940 140 940 220 {}
N 940 220 940 300 {}
N 940 300 940 380 {}
N 940 380 940 460 {}
N 940 460 940 540 {}
N 940 540 940 620 {}
C {lab_pin.sym} 940 620 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 880 60 0 0 {name=l13 lab=VBN}
T {14 nA each} 700 700 0 0 0.2 0.2 {}
N 620 -90 620 -60 {}
N 620 -60 620 30 {}
N 620 -60 700 -60 {}
C {lab_pin.sym} 700 -60 0 1 {name=l14 lab=XD}
N 920 -90 920 -60 {}
N 920 -60 920 30 {}
N 920 -60 1000 -60 {}
C {lab_pin.sym} 1000 -60 0 1 {name=l15 lab=Z}
T {pair bias} -460 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -120 0 0 {name=M5 l=2.1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -380 -120 -340 -120 {}
C {lab_pin.sym} -340 -120 0 1 {name=l16 lab=Y}
T {10 nA, well on Y
twice the filter cell's current moves the VBP pole
above 4 kHz, and the short channel holds the pair
at 29 nA without widening a well on B} -700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=M10A l=41u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 140 0 0 {name=M10B l=41u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 220 0 0 {name=M10C l=41u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M10D l=41u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 90 -380 110 {}
N -420 60 -420 140 {}
N -380 170 -380 190 {}
N -420 140 -420 220 {}
N -380 250 -380 270 {}
N -420 220 -420 300 {}
N -380 60 -360 60 {}
N -380 140 -360 140 {}
N -380 220 -360 220 {}
N -380 300 -360 300 {}
N -360 60 -360 140 {}
N -360 140 -360 220 {}
N -360 220 -360 300 {}
C {lab_pin.sym} -360 300 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -420 60 0 0 {name=l18 lab=VBN}
T {twice the filter conveyor's width for 10 nA} -700 380 0 0 0.2 0.2 {}
N -380 -90 -380 -40 {}
N -380 -40 -380 30 {}
C {lab_wire.sym} -380 -40 0 0 {name=l19 lab=VBP}
N -420 -120 -420 -40 {}
N -420 -40 -380 -40 {}
C {sg13g2_pr/cap_cmim.sym} -250 -160 2 0 {name=C8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF holds VBP} -230 -200 0 0 0.2 0.2 {}
N -380 -40 -250 -40 {}
N -250 -40 -250 -130 {}
N -250 -40 -60 -40 {}
N -60 -40 -60 -120 {}
N -60 -120 -20 -120 {}
N -60 -120 -60 -200 {}
N -60 -200 260 -200 {}
N 260 -200 260 -120 {}
N 260 -120 280 -120 {}
N -380 -150 -380 -240 {}
N -250 -190 -250 -240 {}
N 20 -150 20 -240 {}
N 320 -150 320 -240 {}
N 620 -150 620 -240 {}
N 920 -150 920 -240 {}
N -460 -240 -380 -240 {}
N -380 -240 -250 -240 {}
N -250 -240 20 -240 {}
N 20 -240 320 -240 {}
N 320 -240 620 -240 {}
N 620 -240 920 -240 {}
C {lab_pin.sym} -460 -240 0 0 {name=l20 lab=VDD}
N -380 330 -380 690 {}
N 20 170 20 690 {}
N 320 170 320 690 {}
N 620 650 620 690 {}
N 920 650 920 690 {}
N -460 690 -380 690 {}
N -380 690 20 690 {}
N 20 690 320 690 {}
N 320 690 620 690 {}
N 620 690 920 690 {}
C {lab_pin.sym} -460 690 0 0 {name=l21 lab=VSS}
T {estimated wire load} 1100 -330 0 0 0.3 0.3 {}
C {capa.sym} 1140 -200 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1140 -230 0 1 {name=l22 lab=N1}
C {lab_pin.sym} 1140 -170 0 1 {name=l23 lab=VSS}
C {capa.sym} 1260 -200 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1260 -230 0 1 {name=l24 lab=N2}
C {lab_pin.sym} 1260 -170 0 1 {name=l25 lab=VSS}
C {capa.sym} 1380 -200 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1380 -230 0 1 {name=l26 lab=XD}
C {lab_pin.sym} 1380 -170 0 1 {name=l27 lab=VSS}
C {capa.sym} 1500 -200 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1500 -230 0 1 {name=l28 lab=Z}
C {lab_pin.sym} 1500 -170 0 1 {name=l29 lab=VSS}
C {capa.sym} 1620 -200 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1620 -230 0 1 {name=l30 lab=VBP}
C {lab_pin.sym} 1620 -170 0 1 {name=l31 lab=VSS}
