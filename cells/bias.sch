v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias reference and vcm divider} -940 -620 0 0 0.4 0.4 {}
C {iopin.sym} -900 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -440 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -900 -400 0 0 {name=p4 lab=VCM}
T {reference diode} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1A l=16u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M1B l=16u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M1C l=16u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1D l=16u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M1E l=16u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=M1F l=16u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M1G l=16u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=M1H l=16u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 90 20 110 {}
N -20 60 -20 140 {}
N 20 170 20 190 {}
N -20 140 -20 220 {}
N 20 250 20 270 {}
N -20 220 -20 300 {}
N 20 330 20 350 {}
N -20 300 -20 380 {}
N 20 410 20 430 {}
N -20 380 -20 460 {}
N 20 490 20 510 {}
N -20 460 -20 540 {}
N 20 570 20 590 {}
N -20 540 -20 620 {}
N 20 60 40 60 {}
N 20 140 40 140 {}
N 20 220 40 220 {}
N 20 300 40 300 {}
N 20 380 40 380 {}
N 20 460 40 460 {}
N 20 540 40 540 {}
N 20 620 40 620 {}
N 40 60 40 140 {}
N 40 140 40 220 {}
N 40 220 40 300 {}
N 40 300 40 380 {}
N 40 380 40 460 {}
N 40 460 40 540 {}
N 40 540 40 620 {}
C {lab_pin.sym} 40 620 0 1 {name=l1 lab=VSS}
T {eight of 1.6 um by 16 um, so the sinks of 3 um
and the replica sinks copy it alike from 0 to 70 C} 60 700 0 0 0.2 0.2 {}
N 20 -20 20 30 {}
N -20 60 -20 -20 {}
N -20 -20 20 -20 {}
C {lab_pin.sym} 20 -20 0 1 {name=l2 lab=IBIAS}
T {vcm divider} 360 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M2 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 16 times M3, so VCM sits near 45 mV above VDD/2,
which takes the well forward bias down by as much} 460 -300 0 0 0.2 0.2 {}
N 420 -120 440 -120 {}
N 440 -120 440 -180 {}
N 440 -180 420 -180 {}
N 420 -90 420 -40 {}
N 420 -40 420 20 {}
N 420 20 420 70 {}
N 380 -120 380 -40 {}
N 380 -40 420 -40 {}
N 380 100 380 160 {}
N 380 160 420 160 {}
N 420 100 440 100 {}
N 440 100 440 20 {}
N 440 20 420 20 {}
N 420 20 560 20 {}
C {lab_pin.sym} 560 20 0 1 {name=l3 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 560 100 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
N 560 20 560 70 {}
T {5 pF keeps the divider's noise
below 30 uVrms in band} 600 140 0 0 0.2 0.2 {}
T {estimated wire load} 760 -60 0 0 0.3 0.3 {}
C {capa.sym} 800 60 0 0 {name=C2 m=1 value=30f}
C {lab_pin.sym} 800 30 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 800 90 0 1 {name=l5 lab=VSS}
C {capa.sym} 920 60 0 0 {name=C3 m=1 value=30f}
C {lab_pin.sym} 920 30 0 1 {name=l6 lab=VCM}
C {lab_pin.sym} 920 90 0 1 {name=l7 lab=VSS}
C {capa.sym} 1040 60 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1040 30 0 1 {name=l8 lab=IBIAS}
C {lab_pin.sym} 1040 90 0 1 {name=l9 lab=VSS}
N 420 -150 420 -180 {}
N 420 -180 420 -240 {}
N -60 -240 420 -240 {}
C {lab_pin.sym} -60 -240 0 0 {name=l10 lab=VDD}
N 20 650 20 690 {}
N 420 130 420 160 {}
N 420 160 420 690 {}
N 560 130 560 690 {}
N -60 690 20 690 {}
N 20 690 420 690 {}
N 420 690 560 690 {}
C {lab_pin.sym} -60 690 0 0 {name=l11 lab=VSS}
