ledgelowpass top bench: power-up, idle current, 500 Hz and 16 kHz tones, then a trim load
.include $ROOT/spice/lpf_core.spice
.include $ROOT/spice/ledgelowpass.spice
.include $ROOT/build/trim_reset.inc
.include $ROOT/build/trim_reg.spice
.include $ROOT/benches/fixture.inc

* vdd, then vddd, then the reference
.param tramp=100u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {2*tramp} 0 {3*tramp} {vddd})
iref vdd ibias pwl(0 0 {tramp} 10n)

* trim register at vddd, its inputs from kit inverters; rst_n stays low until both supplies are up
.param trelease=400u tload=9.01m tclk=2u tedge=4n
.param load_code={31-reset_code}
.param load4={floor(load_code/16)-2*floor(load_code/32)} load3={floor(load_code/8)-2*floor(load_code/16)}
.param load2={floor(load_code/4)-2*floor(load_code/8)} load1={floor(load_code/2)-2*floor(load_code/4)}
.param load0={load_code-2*floor(load_code/2)}
xtrim clk rst_n sdi latch sdo trim4 trim3 trim2 trim1 trim0 vddd 0 trim_reg
xinvrst rst_n rst_in vddd 0 sg13g2_inv_1
xinvclk clk clk_in vddd 0 sg13g2_inv_1
xinvsdi sdi sdi_in vddd 0 sg13g2_inv_1
xinvlatch latch latch_in vddd 0 sg13g2_inv_1

* inverter inputs: five shifts MSB first, one edge with latch high, five read-back shifts
* the clock is a pwl rather than a pulse train, because ngspice stepped over the later pulse edges,
* and every edge is 4 ns, because ngspice stopped on sharper ones at ss and at ff with 0.45 V, and 6 ns raced the read-back at ff
vrst rst_in 0 pwl(0 {vddd} {trelease} {vddd} {trelease+tedge} 0)
vclk clk_in 0 pwl(0 {vddd}
+ {tload} {vddd} {tload+tedge} 0 {tload+tclk/2} 0 {tload+tclk/2+tedge} {vddd}
+ {tload+1*tclk} {vddd} {tload+1*tclk+tedge} 0 {tload+1*tclk+tclk/2} 0 {tload+1*tclk+tclk/2+tedge} {vddd}
+ {tload+2*tclk} {vddd} {tload+2*tclk+tedge} 0 {tload+2*tclk+tclk/2} 0 {tload+2*tclk+tclk/2+tedge} {vddd}
+ {tload+3*tclk} {vddd} {tload+3*tclk+tedge} 0 {tload+3*tclk+tclk/2} 0 {tload+3*tclk+tclk/2+tedge} {vddd}
+ {tload+4*tclk} {vddd} {tload+4*tclk+tedge} 0 {tload+4*tclk+tclk/2} 0 {tload+4*tclk+tclk/2+tedge} {vddd}
+ {tload+5*tclk} {vddd} {tload+5*tclk+tedge} 0 {tload+5*tclk+tclk/2} 0 {tload+5*tclk+tclk/2+tedge} {vddd}
+ {tload+6*tclk} {vddd} {tload+6*tclk+tedge} 0 {tload+6*tclk+tclk/2} 0 {tload+6*tclk+tclk/2+tedge} {vddd}
+ {tload+7*tclk} {vddd} {tload+7*tclk+tedge} 0 {tload+7*tclk+tclk/2} 0 {tload+7*tclk+tclk/2+tedge} {vddd}
+ {tload+8*tclk} {vddd} {tload+8*tclk+tedge} 0 {tload+8*tclk+tclk/2} 0 {tload+8*tclk+tclk/2+tedge} {vddd}
+ {tload+9*tclk} {vddd} {tload+9*tclk+tedge} 0 {tload+9*tclk+tclk/2} 0 {tload+9*tclk+tclk/2+tedge} {vddd}
+ {tload+10*tclk} {vddd} {tload+10*tclk+tedge} 0 {tload+10*tclk+tclk/2} 0 {tload+10*tclk+tclk/2+tedge} {vddd})
vsdi sdi_in 0 pwl(0 {vddd}
+ {tload-tclk/2} {vddd} {tload-tclk/2+tedge} {vddd*(1-load4)}
+ {tload+tclk/2} {vddd*(1-load4)} {tload+tclk/2+tedge} {vddd*(1-load3)}
+ {tload+1.5*tclk} {vddd*(1-load3)} {tload+1.5*tclk+tedge} {vddd*(1-load2)}
+ {tload+2.5*tclk} {vddd*(1-load2)} {tload+2.5*tclk+tedge} {vddd*(1-load1)}
+ {tload+3.5*tclk} {vddd*(1-load1)} {tload+3.5*tclk+tedge} {vddd*(1-load0)}
+ {tload+4.5*tclk} {vddd*(1-load0)} {tload+4.5*tclk+tedge} {vddd})
vlatch latch_in 0 pwl(0 {vddd} {tload+4.5*tclk} {vddd} {tload+4.5*tclk+tedge} 0
+ {tload+5.5*tclk} 0 {tload+5.5*tclk+tedge} {vddd})

* breakpoints every 0.1 us from 100 us before the load to the end of the read-back, on a node
* of their own; ngspice otherwise takes 0.5 us steps up to the load and can fail to converge at
* one of its edges (it did at ss with the pacing started only 0.5 us before the load)
vpace pace 0 pwl(0 0 {tload-100u} 0 {tload-100u+50n} 1 {tload-100u+100n} 0) r={tload-100u}
rpace pace 0 1k

* codes as voltages, for the measures
vreset_code reset_code_v 0 {reset_code}
vload_code load_code_v 0 {load_code}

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

* a tenth of the sign-off's relative tolerance: with the sign-off's own, ngspice stopped at an edge of
* the load at typical and at ss (first with the Z copies at 14 um by 7 um), whatever the edge time and
* pacing, and a tighter tolerance makes it take the steps that the edges need
.option reltol=1e-5
.tran 0.5u {tload+11*tclk} 0 0.5u

.control
set num_threads=1
save vdd#branch out q1 q2 q3 q4 vcm vddd sdo trim4 trim3 trim2 trim1 trim0 reset_code_v load_code_v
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

* trim code at the pins from reset before the tones, after the load at 9.021 ms, after the read-back at 9.031 ms
meas tran vddd_v find v(vddd) at=3.5m
meas tran reset_code find v(reset_code_v) at=3.5m
meas tran load_code find v(load_code_v) at=3.5m
meas tran r4 find v(trim4) at=3.5m
meas tran r3 find v(trim3) at=3.5m
meas tran r2 find v(trim2) at=3.5m
meas tran r1 find v(trim1) at=3.5m
meas tran r0 find v(trim0) at=3.5m
meas tran reset_sdo find v(sdo) at=3.5m
meas tran l4 find v(trim4) at=9.021m
meas tran l3 find v(trim3) at=9.021m
meas tran l2 find v(trim2) at=9.021m
meas tran l1 find v(trim1) at=9.021m
meas tran l0 find v(trim0) at=9.021m
meas tran h4 find v(trim4) at=9.031m
meas tran h3 find v(trim3) at=9.031m
meas tran h2 find v(trim2) at=9.031m
meas tran h1 find v(trim1) at=9.031m
meas tran h0 find v(trim0) at=9.031m

* sdo before each read-back edge, MSB first
meas tran sdo4 find v(sdo) at=9.021m
meas tran sdo3 find v(sdo) at=9.023m
meas tran sdo2 find v(sdo) at=9.025m
meas tran sdo1 find v(sdo) at=9.027m
meas tran sdo0 find v(sdo) at=9.029m

let half = vddd_v/2
let reset_trim_code = 16*(r4 gt half) + 8*(r3 gt half) + 4*(r2 gt half) + 2*(r1 gt half) + (r0 gt half)
let loaded_trim_code = 16*(l4 gt half) + 8*(l3 gt half) + 4*(l2 gt half) + 2*(l1 gt half) + (l0 gt half)
let held_trim_code = 16*(h4 gt half) + 8*(h3 gt half) + 4*(h2 gt half) + 2*(h1 gt half) + (h0 gt half)
let readback_code = 16*(sdo4 gt half) + 8*(sdo3 gt half) + 4*(sdo2 gt half) + 2*(sdo1 gt half) + (sdo0 gt half)
let reset_code_error = abs(reset_trim_code - reset_code) + (reset_sdo gt half)
let load_code_error = abs(loaded_trim_code - load_code) + abs(held_trim_code - load_code) + abs(readback_code - load_code)
print reset_trim_code reset_code_error loaded_trim_code held_trim_code readback_code load_code_error
.endc
.end
