ledgelowpass swing bench: class-A current of each conveyor under a 150 mVpp tone from 1 to 10 kHz
.include $ROOT/spice/lpf_core.spice
.include $ROOT/benches/trim_drive.inc

* the whole circuit in its bench, built here so that a 0 V source senses each
* filter conveyor's class-A drain, since the drawn cells' devices have no fixed names
vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
iref vdd ibias dc 10n
rref ibias 0 1g
cref ibias 0 1p
.nodeset v(vcm)={vdd/2} v(in)={vdd/2} v(out)={vdd/2} v(a)={vdd/2} v(b)={vdd/2} v(x1)={vdd/2} v(x2)={vdd/2}
bin src 0 v=v(vcm)+v(sig)
rsrc src in 10k

xbias vdd 0 ibias vcm bias
xcore in a b b x1 xd1 x2 xd2 vcm ibias trim4 trim3 trim2 trim1 trim0 vdd 0 lpf_core
vxd1 x1 xd1 dc 0
vxd2 x2 xd2 dc 0
xbuffer b out out out ibias vdd 0 ccii_buffer
cwelly3 b 0 60f
cwellx3 out 0 85f
cload out 0 2p

* sink reference: a copy of the filter conveyor whose y sits 200 mV under its held x,
* so its class-A device is nearly off and x draws the sink current less that device's
* rest and the x-well leakage; at fast this reads the headroom about 3 points low
* (25.0 % against 28.0 % from the schematic's device currents, Z copies 14 um by 7 um)
bysink ysink 0 v=v(vcm)-0.2
bxsink xsource 0 v=v(vcm)
bzsink zsink 0 v=v(vcm)
vsink xsink xsource dc 0
xsink ysink xsink xsink zsink ibias vdd 0 ccii

* quiet until the tone starts, 0.5 ms to settle, then 2 ms watched
.param amp=75m freq=1k tone=1m
.param quiet={tone/2} settled={tone+0.5m} stop={settled+2m}
.csparam tone={tone} quiet={quiet} settled={settled} stop={stop}
vsig sig 0 sin(0 {amp} {freq} {tone})

.control
set num_threads=1

* worst cases, kept in the constant plot across runs
let worst_ccii1 = 1e9
let worst_ccii2 = 1e9
let worst_buffer = 1e9
let failures = 0

foreach freq 1k 2k 3k 4k 5k 6k 7k 8k 10k
  * reset drops the save list, so it is given again for every run
  alterparam freq=$freq
  reset
  save vxd1#branch vxd2#branch vsink#branch @n.xbuffer.xm3.nsg13_lv_pmos[ids]
  tran 1u $&stop 0 1u

  let last = length(time) - 1
  if time[last] lt stop*(1 - 1e-9)
    let failures = failures + 1
  end

  * uniform samples, so that plain means are time averages
  linearize vxd1#branch vxd2#branch vsink#branch @n.xbuffer.xm3.nsg13_lv_pmos[ids]
  let before = (time ge quiet)*(time lt tone)
  let after = time ge settled

  * the sink's current, less the current that leaves the drain node through the sense source
  let sink = -mean(vsink#branch*before)/mean(before)
  let ccii1 = sink - vxd1#branch
  let ccii2 = sink - vxd2#branch
  let buffer = @n.xbuffer.xm3.nsg13_lv_pmos[ids]

  * samples before the watched window are raised by 1 A, so vecmin passes over them
  foreach block ccii1 ccii2 buffer
    let idle = mean($block*before)/mean(before)
    let low = vecmin($block + (1 - after))
    let percent = 100*low/idle
    echo swing: $freq Hz, $block M3 from $&idle A down to $&low A, $&percent %
    if percent lt worst_$block
      let worst_$block = percent
    end
  end
end

if failures eq 0
  let m3_min_ccii1_pct = worst_ccii1
  let m3_min_ccii2_pct = worst_ccii2
  let m3_min_buffer_pct = worst_buffer
  let m3_min_pct = worst_ccii1
  if worst_ccii2 lt m3_min_pct
    let m3_min_pct = worst_ccii2
  end
  if worst_buffer lt m3_min_pct
    let m3_min_pct = worst_buffer
  end
  print m3_min_pct m3_min_ccii1_pct m3_min_ccii2_pct m3_min_buffer_pct
else
  echo swing: $&failures runs stopped short
end
.endc
.end
