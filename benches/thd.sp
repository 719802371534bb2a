ledgelowpass thd bench: 150 mVpp, 1 kHz at the input, harmonics 2 to 9 at the buffered output
.include $ROOT/spice/lpf_core.spice
.include $ROOT/spice/ledgelowpass.spice
.include $ROOT/benches/trim_drive.inc
.include $ROOT/benches/fixture.inc

vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
iref vdd ibias dc 10n

.param amp=75m freq=1k settle=4m periods=4 step=1u
.csparam amp={amp} freq={freq} settle={settle} periods={periods} step={step}
vsig sig 0 sin(0 {amp} {freq})

* only the whole periods after the settling time are kept
.tran {step} {settle+periods/freq} {settle} {step}

.control
set num_threads=1
save out
run

* the run must reach its stop time, or nothing is printed
let last = length(time) - 1
if time[last] lt (settle + periods/freq)*(1 - 1e-9)
  echo thd: the transient stopped at $&time[last] s
  quit
end

* one sample a step, the closing sample dropped so the window holds whole periods
linearize out
let keep = time lt (settle + periods/freq - step/2)
let signal = out*keep

* harmonic amplitudes by quadrature over the window
foreach order 1 2 3 4 5 6 7 8 9
  let inphase = mean(signal*cos(2*pi*$order*freq*time))
  let quadrature = mean(signal*sin(2*pi*$order*freq*time))
  let amplitude$order = sqrt(inphase^2 + quadrature^2)
end

let distortion = sqrt(amplitude2^2 + amplitude3^2 + amplitude4^2 + amplitude5^2 + amplitude6^2 + amplitude7^2 + amplitude8^2 + amplitude9^2)
let thd_db = db(distortion/amplitude1)
let h2_dbc = db(amplitude2/amplitude1)
let h3_dbc = db(amplitude3/amplitude1)
let gain_db = db(2*amplitude1/mean(keep)/amp)
print thd_db h2_dbc h3_dbc gain_db
.endc
.end
