ledgelowpass noise bench: input-referred noise from 10 Hz to 4 kHz and the share of each block
.include $ROOT/spice/lpf_core.spice
.include $ROOT/spice/ledgelowpass.spice
.include $ROOT/benches/trim_drive.inc
.include $ROOT/benches/fixture.inc

vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
iref vdd ibias dc 10n
vsig sig 0 dc 0 ac 1

* the summary count of 1 makes ngspice keep every device's integrated noise in noise2
.noise v(out) vsig dec 200 10 4k 1

.control
set num_threads=1
run
setplot noise2
let in_uvrms = 1e6*inoise_total
let out_uvrms = 1e6*onoise_total

* shares, summed in power by instance path
* ngspice 45 names the total of an OSDI device with a trailing space, and it writes
* the device's output-referred total into its first generator's input-referred one.
* both of those are wrong, so only the quoted input-referred totals are used.
set pmos = .nsg13_lv_pmos
set nmos = .nsg13_lv_nmos
set rppd = .nr1
set body = .nr1_body

* buffer; the extraction renumbers the drawn conveyors' devices, so the two
* filter conveyors are the remainder below
let buffer = 0
foreach device xm1 xm2 xm3 xm4 xm5
  let buffer = buffer + "inoise_total_n.xdut.xbuffer.$device$pmos "^2
end
foreach device xm6a xm6b xm7a xm7b
  let buffer = buffer + "inoise_total_n.xdut.xbuffer.$device$nmos "^2
end
foreach stack xm8 xm9
  foreach letter a b c d e f g h
    let buffer = buffer + "inoise_total_n.xdut.xbuffer.$stack$letter$nmos "^2
  end
end
foreach letter a b c d
  let buffer = buffer + "inoise_total_n.xdut.xbuffer.xm10$letter$nmos "^2
end

* bias cell
let bias = 0
foreach letter a b c d e f g h
  let bias = bias + "inoise_total_n.xdut.xbias.xm1$letter$nmos "^2
end
foreach device xm2 xm3
  let bias = bias + "inoise_total_n.xdut.xbias.$device$pmos "^2
end

* rppd chains
let resistors = 0
let flicker = 0
foreach unit xr1_1 xr1_2 xr1_3 xr1_4 xr1_5 xr1_6 xr1_7 xr1_8 xr1_9 xr1_10 xr1_11 xr1_12 xr1_13 xr1_14 xr1_15
  let resistors = resistors + "inoise_total_n.xdut.xcore.$unit$rppd "^2
  let flicker = flicker + "inoise_total_n.xdut.xcore.$unit$body 1/f noise"^2
end
foreach unit xr2_1 xr2_2 xr2_3 xr2_4 xr2_5 xr2_6 xr2_7 xr2_8 xr2_9 xr2_10 xr2_11 xr2_12 xr2_13 xr2_14
  let resistors = resistors + "inoise_total_n.xdut.xcore.$unit$rppd "^2
  let flicker = flicker + "inoise_total_n.xdut.xcore.$unit$body 1/f noise"^2
end

* the rest: both filter conveyors, and bank switches, source resistor, reference and
* trim inverters, which gave under 1.2 uVrms together when the conveyors were read alone
let filter = inoise_total^2 - buffer - bias - resistors
let filter = filter*(filter gt 0)

let share_filter_uvrms = 1e6*sqrt(filter)
let share_buffer_uvrms = 1e6*sqrt(buffer)
let share_resistors_uvrms = 1e6*sqrt(resistors)
let share_bias_uvrms = 1e6*sqrt(bias)
let resistors_flicker_uvrms = 1e6*sqrt(flicker)
print in_uvrms out_uvrms
print share_filter_uvrms share_buffer_uvrms share_resistors_uvrms share_bias_uvrms resistors_flicker_uvrms

setplot noise1
wrdata noise_density.dat inoise_spectrum onoise_spectrum
.endc
.end
