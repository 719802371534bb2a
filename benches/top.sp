ledgelowpass top bench: power-up, idle current, 500 Hz and 16 kHz tones
.include $ROOT/spice/lpf_core.spice
.include $ROOT/spice/ledgelowpass.spice
.include $ROOT/benches/trim_drive.inc
.include $ROOT/benches/fixture.inc

* vdd, then vddd, then the reference
.param tramp=100u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {2*tramp} 0 {3*tramp} {vddd})
iref vdd ibias pwl(0 0 {tramp} 10n)

* both tones at once from 4 ms, 37.5 mV each so the sum stays in the 150 mVpp range
* vcm takes about 3 ms to settle at ss and 0 C on its 5 pF, so the tones wait for it
.param amp=37.5m tone=4m t1=5m t2=9m
bsig sig2 0 v={time > tone ? amp*(sin(2*pi*500*(time-tone)) + sin(2*pi*16k*(time-tone))) : 0}
esig sig 0 sig2 0 1

* output quadratures over two periods of 500 Hz and 64 of 16 kHz
bq1 q1 0 v=v(out)*sin(2*pi*500*(time-tone))
bq2 q2 0 v=v(out)*cos(2*pi*500*(time-tone))
bq3 q3 0 v=v(out)*sin(2*pi*16k*(time-tone))
bq4 q4 0 v=v(out)*cos(2*pi*16k*(time-tone))

.tran 0.5u {t2} 0 0.5u

.control
set num_threads=1
save vdd#branch out q1 q2 q3 q4 vcm
run
meas tran idd_avg avg vdd#branch from=3.5m to=4m
meas tran s1 integ q1 from=5m to=9m
meas tran c1 integ q2 from=5m to=9m
meas tran s2 integ q3 from=5m to=9m
meas tran c2 integ q4 from=5m to=9m
meas tran vcm_v find v(vcm) at=4m
meas tran vcm_early find v(vcm) at=3m
let idd_na = -1e9*idd_avg
let a500 = 2*sqrt(s1^2 + c1^2)/4m
let a16k = 2*sqrt(s2^2 + c2^2)/4m
let gain_500_db = db(a500/37.5m)
let gain_16k_db = db(a16k/37.5m)
let rejection_db = gain_500_db - gain_16k_db

* vcm must have settled before the tones start
let vcm_settling_mv = 1000*abs(vcm_v - vcm_early)
print idd_na gain_500_db gain_16k_db rejection_db vcm_v vcm_settling_mv
.endc
.end
