ledgelowpass loop bench: follower loops of ccii1, ccii2 and the buffer, by Tian's method
.include $ROOT/spice/lpf_core.spice

* the whole circuit in its bench, with a Tian probe between each xd and x
* pm_ccii1 and pm_ccii2 are read between XD and X, a break that the Miller
* capacitor bypasses, so the figure is not the follower loop's phase margin:
* in ccii1 and ccii2, c1 (n1 to x) and m2's well at x close a second loop
* that does not pass through the probe
* a probe is a plain short until an instance gives it an ac level
.subckt copy y1 b vprobe1=0 iprobe1=0 vprobe2=0 iprobe2=0 vprobe3=0 iprobe3=0
vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
iref vdd ibias dc 10n
rref ibias 0 1g
cref ibias 0 1p

.include $ROOT/benches/trim_drive.inc

bin src 0 v=v(vcm)
rsrc src in 10k

xbias vdd 0 ibias vcm bias
xcore in a b y1 x1 xd1 x2 xd2 vcm ibias trim4 trim3 trim2 trim1 trim0 vdd 0 lpf_core
xbuffer b out xd3 xd3 ibias vdd 0 ccii_buffer
cload out 0 2p

vloop1 x1 xd1 dc 0 ac {vprobe1}
iloop1 0 x1 dc 0 ac {iprobe1}
vloop2 x2 xd2 dc 0 ac {vprobe2}
iloop2 0 x2 dc 0 ac {iprobe2}
vloop3 out xd3 dc 0 ac {vprobe3}
iloop3 0 out dc 0 ac {iprobe3}
.ends

* filter conveyors
* y1 follows b at dc only, so the filter loop through y1 stays open
* and each probe reads its own conveyor
xccii1v y1v b1v copy vprobe1=1
lhold1v y1v b1v 1e9
chold1v y1v 0 1
xccii1i y1i b1i copy iprobe1=1
lhold1i y1i b1i 1e9
chold1i y1i 0 1
xccii2v y2v b2v copy vprobe2=1
lhold2v y2v b2v 1e9
chold2v y2v 0 1
xccii2i y2i b2i copy iprobe2=1
lhold2i y2i b2i 1e9
chold2i y2i 0 1

* buffer
xbufferv b3v b3v copy vprobe3=1
xbufferi b3i b3i copy iprobe3=1

.ac dec 50 1 10meg

.control
set num_threads=1
save xccii1v.x1 xccii1i.x1 v.xccii1v.vloop1#branch v.xccii1i.vloop1#branch
save xccii2v.x2 xccii2i.x2 v.xccii2v.vloop2#branch v.xccii2i.vloop2#branch
save xbufferv.out xbufferi.out v.xbufferv.vloop3#branch v.xbufferi.vloop3#branch
run

define tian(v1, i1, v2, i2) (2*(i1*v2 - v1*i2) + v1 + i2)/(2*(v1*i2 - i1*v2) - v1 - i2 + 1)
let loop1 = tian(v(xccii1v.x1), v.xccii1v.vloop1#branch, v(xccii1i.x1), v.xccii1i.vloop1#branch)
let loop2 = tian(v(xccii2v.x2), v.xccii2v.vloop2#branch, v(xccii2i.x2), v.xccii2i.vloop2#branch)
let loop3 = tian(v(xbufferv.out), v.xbufferv.vloop3#branch, v(xbufferi.out), v.xbufferi.vloop3#branch)
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
let phase3 = 180/pi*cph(loop3)

meas ac t0_ccii1_db find vdb(loop1) at=1
meas ac t0_ccii2_db find vdb(loop2) at=1
meas ac t0_buffer_db find vdb(loop3) at=1

* a failed measure keeps its old value, so each crossing starts at 0
let ugf_ccii1 = 0
let ugf_ccii2 = 0
let ugf_buffer = 0
meas ac ugf_ccii1 when vdb(loop1)=0 fall=last
meas ac ugf_ccii2 when vdb(loop2)=0 fall=last
meas ac ugf_buffer when vdb(loop3)=0 fall=last

* the phase is read unwrapped and folded into +-180 only at the crossing,
* because a wrap between two points would otherwise fake a margin
if ugf_ccii1 > 0
  meas ac phase_ccii1 find phase1 at=ugf_ccii1
  let pm_ccii1_deg = 180 - abs(phase_ccii1 - 360*floor(phase_ccii1/360 + 0.5))
  let ugf_ccii1_khz = ugf_ccii1/1000
  print pm_ccii1_deg ugf_ccii1_khz
end
if ugf_ccii2 > 0
  meas ac phase_ccii2 find phase2 at=ugf_ccii2
  let pm_ccii2_deg = 180 - abs(phase_ccii2 - 360*floor(phase_ccii2/360 + 0.5))
  let ugf_ccii2_khz = ugf_ccii2/1000
  print pm_ccii2_deg ugf_ccii2_khz
end
if ugf_buffer > 0
  meas ac phase_buffer find phase3 at=ugf_buffer
  let pm_buffer_deg = 180 - abs(phase_buffer - 360*floor(phase_buffer/360 + 0.5))
  let ugf_buffer_khz = ugf_buffer/1000
  print pm_buffer_deg ugf_buffer_khz
end
.endc
.end
