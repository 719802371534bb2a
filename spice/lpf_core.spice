* lpf_core: the two filter conveyors, their rppd chains and the trim bank
* Y1, X1, XD1, X2 and XD2 are pins so that the loop bench can open each follower

.subckt lpf_core IN A B Y1 X1 XD1 X2 XD2 VCM VBN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* conveyors
xccii1 Y1 X1 XD1 A VBN VDD VSS ccii
xccii2 VCM X2 XD2 B VBN VDD VSS ccii

* n-well to substrate of each conveyor's y and x wells, which the kit's extraction leaves out,
* scaled by drawn area from the first estimates (50 fF for 250 um2 of Y well, 75 fF for 483 um2 of X well)
* to the wells of 355 and 526 um2
cwelly1 Y1 VSS 70f
cwellx1 X1 VSS 80f
cwelly2 VCM VSS 70f
cwellx2 X2 VSS 80f

* r1, 15 units of 341 kohm
xr1_1 IN r1_1 VSS rppd w=0.5u l=663u b=0 m=1
xr1_2 r1_1 r1_2 VSS rppd w=0.5u l=663u b=0 m=1
xr1_3 r1_2 r1_3 VSS rppd w=0.5u l=663u b=0 m=1
xr1_4 r1_3 r1_4 VSS rppd w=0.5u l=663u b=0 m=1
xr1_5 r1_4 r1_5 VSS rppd w=0.5u l=663u b=0 m=1
xr1_6 r1_5 r1_6 VSS rppd w=0.5u l=663u b=0 m=1
xr1_7 r1_6 r1_7 VSS rppd w=0.5u l=663u b=0 m=1
xr1_8 r1_7 r1_8 VSS rppd w=0.5u l=663u b=0 m=1
xr1_9 r1_8 r1_9 VSS rppd w=0.5u l=663u b=0 m=1
xr1_10 r1_9 r1_10 VSS rppd w=0.5u l=663u b=0 m=1
xr1_11 r1_10 r1_11 VSS rppd w=0.5u l=663u b=0 m=1
xr1_12 r1_11 r1_12 VSS rppd w=0.5u l=663u b=0 m=1
xr1_13 r1_12 r1_13 VSS rppd w=0.5u l=663u b=0 m=1
xr1_14 r1_13 r1_14 VSS rppd w=0.5u l=663u b=0 m=1
xr1_15 r1_14 X1 VSS rppd w=0.5u l=663u b=0 m=1

* r2, 14 units
xr2_1 A r2_1 VSS rppd w=0.5u l=663u b=0 m=1
xr2_2 r2_1 r2_2 VSS rppd w=0.5u l=663u b=0 m=1
xr2_3 r2_2 r2_3 VSS rppd w=0.5u l=663u b=0 m=1
xr2_4 r2_3 r2_4 VSS rppd w=0.5u l=663u b=0 m=1
xr2_5 r2_4 r2_5 VSS rppd w=0.5u l=663u b=0 m=1
xr2_6 r2_5 r2_6 VSS rppd w=0.5u l=663u b=0 m=1
xr2_7 r2_6 r2_7 VSS rppd w=0.5u l=663u b=0 m=1
xr2_8 r2_7 r2_8 VSS rppd w=0.5u l=663u b=0 m=1
xr2_9 r2_8 r2_9 VSS rppd w=0.5u l=663u b=0 m=1
xr2_10 r2_9 r2_10 VSS rppd w=0.5u l=663u b=0 m=1
xr2_11 r2_10 r2_11 VSS rppd w=0.5u l=663u b=0 m=1
xr2_12 r2_11 r2_12 VSS rppd w=0.5u l=663u b=0 m=1
xr2_13 r2_12 r2_13 VSS rppd w=0.5u l=663u b=0 m=1
xr2_14 r2_13 X2 VSS rppd w=0.5u l=663u b=0 m=1

* c1 on A, c2 = 2 c1 on B
xbank A B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS trim_array

.ends lpf_core
