ledgelowpass ac bench: passband gain and cutoff
.include $ROOT/spice/lpf_core.spice
.include $ROOT/spice/ledgelowpass.spice
.include $ROOT/benches/trim_drive.inc
.include $ROOT/benches/fixture.inc

vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
iref vdd ibias dc 10n
vsig sig 0 dc 0 ac 1

.ac dec 100 10 100k

.control
set num_threads=1
save out vcm
run
meas ac gain_db find vdb(out) at=100
meas ac peak_db max vdb(out)
meas ac fc_hz when vdb(out)=-3.0103 cross=1
meas ac g16k_db find vdb(out) at=16k
meas ac f0_hz when vp(out)=-1.5708 cross=1
meas ac g0_db find vdb(out) at=f0_hz
let fc_khz = fc_hz/1000
let f0_khz = f0_hz/1000
let q = 10^((g0_db - gain_db)/20)
print gain_db peak_db fc_khz f0_khz q g16k_db
.endc
.end
