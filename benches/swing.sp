ledgelowpass swing bench: class-A current of each conveyor under a 150 mVpp tone from 1 to 10 kHz
.include $ROOT/spice/lpf_core.spice
.include $ROOT/spice/ledgelowpass.spice
.include $ROOT/benches/trim_drive.inc
.include $ROOT/benches/fixture.inc

vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
iref vdd ibias dc 10n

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
  save @n.xdut.xcore.xccii1.xm3.nsg13_lv_pmos[ids] @n.xdut.xcore.xccii2.xm3.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xm3.nsg13_lv_pmos[ids]
  tran 1u $&stop 0 1u

  let last = length(time) - 1
  if time[last] lt stop*(1 - 1e-9)
    let failures = failures + 1
  end

  * uniform samples, so that plain means are time averages
  linearize @n.xdut.xcore.xccii1.xm3.nsg13_lv_pmos[ids] @n.xdut.xcore.xccii2.xm3.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xm3.nsg13_lv_pmos[ids]
  let before = (time ge quiet)*(time lt tone)
  let after = time ge settled
  let ccii1 = @n.xdut.xcore.xccii1.xm3.nsg13_lv_pmos[ids]
  let ccii2 = @n.xdut.xcore.xccii2.xm3.nsg13_lv_pmos[ids]
  let buffer = @n.xdut.xbuffer.xm3.nsg13_lv_pmos[ids]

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
