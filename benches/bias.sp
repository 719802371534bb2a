ledgelowpass bias bench: vcm, conveyor and bias cell currents, supply current
.include $ROOT/spice/lpf_core.spice
.include $ROOT/spice/ledgelowpass.spice
.include $ROOT/benches/trim_drive.inc
.include $ROOT/benches/fixture.inc

vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
iref vdd ibias dc 10n
vsig sig 0 dc 0

* the circuit's temperature, for the design value of vcm
btemp celsius 0 v=temper

.param tstop=2m
.csparam tstop={tstop}
.tran 10u {tstop} 0 10u

.control
set num_threads=1
save vdd vcm ibias vdd#branch celsius
save xdut.xbuffer.vbp xdut.xcore.xccii1.vbp xdut.xcore.xccii2.vbp xdut.xcore.xccii1.n1 xdut.xcore.xccii2.n1
save @n.xdut.xbuffer.xm1.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xm2.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xm3.nsg13_lv_pmos[ids]
save @n.xdut.xbuffer.xm5.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xm8a.nsg13_lv_nmos[ids]
save @n.xdut.xbias.xm1a.nsg13_lv_nmos[ids] @n.xdut.xbias.xm2.nsg13_lv_pmos[ids]
* source and drain junctions of every device in the buffer's wells
save @n.xdut.xbuffer.xm1.nsg13_lv_pmos[ijs] @n.xdut.xbuffer.xm1.nsg13_lv_pmos[ijd] @n.xdut.xbuffer.xm5.nsg13_lv_pmos[ijs] @n.xdut.xbuffer.xm5.nsg13_lv_pmos[ijd]
save @n.xdut.xbuffer.xm2.nsg13_lv_pmos[ijs] @n.xdut.xbuffer.xm2.nsg13_lv_pmos[ijd] @n.xdut.xbuffer.xm3.nsg13_lv_pmos[ijs] @n.xdut.xbuffer.xm3.nsg13_lv_pmos[ijd]
save @n.xdut.xbuffer.xm4.nsg13_lv_pmos[ijs] @n.xdut.xbuffer.xm4.nsg13_lv_pmos[ijd]
run

* values at the end of the run, printed only if the run got there
let last = length(time) - 1
if time[last] lt tstop*(1 - 1e-9)
  echo bias: the transient stopped at $&time[last] s
  quit
end

* design value: the divider's upper diode has 16 times the W/L of the lower one,
* so VCM sits n kT/2q ln 16 above VDD/2, with n = 1.2 for the kit's lv PMOS there
let kelvin = celsius[last] + 273.15
let vcm_design = vdd[last]/2 + 1.2*8.617e-5*kelvin/2*ln(16)
let vcm_error_mv = 1000*(vcm[last] - vcm_design)
let vcm_offset_mv = 1000*(vcm[last] - vdd[last]/2)
let vbn_v = ibias[last]
let vbp_ccii1_v = xdut.xcore.xccii1.vbp[last]
let vbp_ccii2_v = xdut.xcore.xccii2.vbp[last]
let vbp_buffer_v = xdut.xbuffer.vbp[last]
let n1_ccii1_v = xdut.xcore.xccii1.n1[last]
let n1_ccii2_v = xdut.xcore.xccii2.n1[last]
print vcm_error_mv vcm_offset_mv vbn_v vbp_ccii1_v vbp_ccii2_v vbp_buffer_v n1_ccii1_v n1_ccii2_v

* buffer: input pair, class-A device, sink and pair replica
* the extraction renumbers the drawn conveyors' devices, so only their nets are read here
let buffer_m1_na = 1e9*@n.xdut.xbuffer.xm1.nsg13_lv_pmos[ids][last]
let buffer_m2_na = 1e9*@n.xdut.xbuffer.xm2.nsg13_lv_pmos[ids][last]
let buffer_m3_na = 1e9*@n.xdut.xbuffer.xm3.nsg13_lv_pmos[ids][last]
let buffer_m8_na = 1e9*@n.xdut.xbuffer.xm8a.nsg13_lv_nmos[ids][last]
let buffer_replica_na = 1e9*@n.xdut.xbuffer.xm5.nsg13_lv_pmos[ids][last]
print buffer_m1_na buffer_m2_na buffer_m3_na buffer_m8_na buffer_replica_na

* junction current into the buffer's wells, from their sources and drains
let well_buffer_y_pa = 1e12*(@n.xdut.xbuffer.xm1.nsg13_lv_pmos[ijs][last] + @n.xdut.xbuffer.xm1.nsg13_lv_pmos[ijd][last] + @n.xdut.xbuffer.xm5.nsg13_lv_pmos[ijs][last] + @n.xdut.xbuffer.xm5.nsg13_lv_pmos[ijd][last])
let well_buffer_x_pa = 1e12*(@n.xdut.xbuffer.xm2.nsg13_lv_pmos[ijs][last] + @n.xdut.xbuffer.xm2.nsg13_lv_pmos[ijd][last] + @n.xdut.xbuffer.xm3.nsg13_lv_pmos[ijs][last] + @n.xdut.xbuffer.xm3.nsg13_lv_pmos[ijd][last] + @n.xdut.xbuffer.xm4.nsg13_lv_pmos[ijs][last] + @n.xdut.xbuffer.xm4.nsg13_lv_pmos[ijd][last])
print well_buffer_y_pa well_buffer_x_pa

* bias cell branches
let bias_reference_na = 1e9*@n.xdut.xbias.xm1a.nsg13_lv_nmos[ids][last]
let bias_divider_na = 1e9*@n.xdut.xbias.xm2.nsg13_lv_pmos[ids][last]

* the 10 nA reference is drawn from vdd, so it is part of idd_na
let idd_na = -1e9*vdd#branch[last]

print bias_reference_na bias_divider_na idd_na
.endc
.end
