ledgelowpass ac bench: passband gain and cutoff
.include $ROOT/spice/lpf_core.spice
.include $ROOT/spice/ledgelowpass.spice
.include $ROOT/benches/trim_drive.inc
.include $ROOT/benches/fixture.inc

vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
iref vdd ibias dc 10n
vsig sig 0 dc 0 ac 1

.ac dec 100 100 100k

.control
set num_threads=1
save out
run
let relative = vdb(out) - vdb(out)[0]
meas ac gain_db find vdb(out) at=100
meas ac peaking_db max relative
meas ac fc_hz when relative=-3.0103 cross=1
meas ac g16k_db find vdb(out) at=16k
let fc_khz = fc_hz/1000
print gain_db peaking_db fc_khz g16k_db
wrdata ac_response.dat vdb(out)
.endc
.end
