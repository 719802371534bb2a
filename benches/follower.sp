ccii follower bench: gain from Y to X with X driving R1
.include $ROOT/build/bias.spice

vdd vdd 0 dc {vdd}
iref vdd ibias dc 10n
rref ibias 0 1g
cref ibias 0 1p

* vcm and vbn from the bias cell, as in the filter
xbias vdd 0 ibias vcm bias

* y from a source at vcm through 10 kohm
bin src 0 v=v(vcm)
vsig src sig dc 0 ac 1
rsrc sig y 10k
bcm cm 0 v=v(vcm)

* xd joined to x, as in the filter
xdut y x x z ibias vdd 0 ccii

* well estimates, which the extraction leaves out
cwelly y 0 70f
cwellx x 0 80f

* r1 from x to the common mode, 15 units of 341 kohm
xr1_1 x r1_1 0 rppd w=0.5u l=663u b=0 m=1
xr1_2 r1_1 r1_2 0 rppd w=0.5u l=663u b=0 m=1
xr1_3 r1_2 r1_3 0 rppd w=0.5u l=663u b=0 m=1
xr1_4 r1_3 r1_4 0 rppd w=0.5u l=663u b=0 m=1
xr1_5 r1_4 r1_5 0 rppd w=0.5u l=663u b=0 m=1
xr1_6 r1_5 r1_6 0 rppd w=0.5u l=663u b=0 m=1
xr1_7 r1_6 r1_7 0 rppd w=0.5u l=663u b=0 m=1
xr1_8 r1_7 r1_8 0 rppd w=0.5u l=663u b=0 m=1
xr1_9 r1_8 r1_9 0 rppd w=0.5u l=663u b=0 m=1
xr1_10 r1_9 r1_10 0 rppd w=0.5u l=663u b=0 m=1
xr1_11 r1_10 r1_11 0 rppd w=0.5u l=663u b=0 m=1
xr1_12 r1_11 r1_12 0 rppd w=0.5u l=663u b=0 m=1
xr1_13 r1_12 r1_13 0 rppd w=0.5u l=663u b=0 m=1
xr1_14 r1_13 r1_14 0 rppd w=0.5u l=663u b=0 m=1
xr1_15 r1_14 cm 0 rppd w=0.5u l=663u b=0 m=1

* z into r2, 14 units to the common mode
xr2_1 z r2_1 0 rppd w=0.5u l=663u b=0 m=1
xr2_2 r2_1 r2_2 0 rppd w=0.5u l=663u b=0 m=1
xr2_3 r2_2 r2_3 0 rppd w=0.5u l=663u b=0 m=1
xr2_4 r2_3 r2_4 0 rppd w=0.5u l=663u b=0 m=1
xr2_5 r2_4 r2_5 0 rppd w=0.5u l=663u b=0 m=1
xr2_6 r2_5 r2_6 0 rppd w=0.5u l=663u b=0 m=1
xr2_7 r2_6 r2_7 0 rppd w=0.5u l=663u b=0 m=1
xr2_8 r2_7 r2_8 0 rppd w=0.5u l=663u b=0 m=1
xr2_9 r2_8 r2_9 0 rppd w=0.5u l=663u b=0 m=1
xr2_10 r2_9 r2_10 0 rppd w=0.5u l=663u b=0 m=1
xr2_11 r2_10 r2_11 0 rppd w=0.5u l=663u b=0 m=1
xr2_12 r2_11 r2_12 0 rppd w=0.5u l=663u b=0 m=1
xr2_13 r2_12 r2_13 0 rppd w=0.5u l=663u b=0 m=1
xr2_14 r2_13 cm 0 rppd w=0.5u l=663u b=0 m=1

.nodeset v(vcm)={vdd/2} v(y)={vdd/2} v(x)={vdd/2} v(z)={vdd/2}
.ac lin 1 10 10

.control
set num_threads=1
save y x z vcm
op
let offset_mv = 1000*(v(x) - v(y))
let vcm_mv = 1000*v(vcm)
print offset_mv vcm_mv
run
let gain = vm(x)/vm(y)
* z current against x current, through 14 and 15 units
let z_gain = 15/14*vm(z)/vm(x)
print gain z_gain
.endc
.end
