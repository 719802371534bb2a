* bias cell: vcm, mirror currents and supply current after power-up

.param tramp=100u tstop=5m

* supplies and reference ramp from 0
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vprobe vddp 0 pwl(0 0 {tramp} {vdd})
emid mid 0 vdd 0 0.5
iref vdd ibias pwl(0 0 {tramp} 10n)
rref ibias 0 1g
cref ibias 0 1p

xdut vdd 0 ibias vbn vbp vcm bias

* loads: two conveyor input pairs and one 26 nA sink
xpa da vbp vddp vcm sg13_lv_pmos w=10u l=10u ng=1 m=1
xpb db vbp vddp vcm sg13_lv_pmos w=10u l=10u ng=1 m=1
xns dn vbn 0 0 sg13_lv_nmos w=2.6u l=20u ng=1 m=1
vsa da mid 0
vsb db mid 0
vsn mid dn 0

.tran 1u {tstop}

* the reference is drawn from vdd, so bias_idd_na includes its 10 nA
.meas tran vcm_error_mv find par('1000*(v(vcm)-v(vdd)/2)') at={tstop}
.meas tran stage1_na find par('1e9*i(vsa)') at={tstop}
.meas tran sink_na find par('1e9*i(vsn)') at={tstop}
.meas tran bias_idd_na find par('-1e9*i(vdd)') at={tstop}
.meas tran vbp find v(vbp) at={tstop}
.meas tran vbn find v(vbn) at={tstop}

.control
set num_threads=1
.endc

.end
