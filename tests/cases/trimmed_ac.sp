stand-in ac deck for the trimmed wrapper: the cutoff and the tone parameter, at the wrapper's code
.include $ROOT/benches/trim_drive.inc
.include $ROOT/benches/fixture.inc

vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
iref vdd ibias dc 10n
vsig sig 0 dc 0 ac 1

.param tone=1k
.csparam tone={tone} code={code}
.ac dec 200 100 100k

.control
set num_threads=1
save out
run
let relative = vdb(out) - vdb(out)[0]
meas ac fc_hz when relative=-3.0103 cross=1
let tone_hz = tone
let deck_code = code
print tone_hz deck_code
.endc
.end
