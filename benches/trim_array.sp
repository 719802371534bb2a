trim_array bench: capacitance at A and B for codes 0, 16 and 31
* One trim_array per code. Each TRIM bit comes from a kit inverter powered
* from VDDD, its input tied to VSS for a 1 and to VDDD for a 0, as the trim
* register would drive it. A and B sit at vdd/2 with a 1 V AC source each;
* C = Im(I)/(2 pi f V) at 4 kHz.

vddd vddd 0 {vddd}

* code 0: every bit 0, every inverter input at VDDD
xi0_4 t0_4 vddd vddd 0 sg13g2_inv_1
xi0_3 t0_3 vddd vddd 0 sg13g2_inv_1
xi0_2 t0_2 vddd vddd 0 sg13g2_inv_1
xi0_1 t0_1 vddd vddd 0 sg13g2_inv_1
xi0_0 t0_0 vddd vddd 0 sg13g2_inv_1
va0 a0 0 dc {vdd/2} ac 1
vb0 b0 0 dc {vdd/2} ac 1
xdut0 a0 b0 t0_4 t0_3 t0_2 t0_1 t0_0 0 trim_array

* code 16: bit 4 only, the centre code
xi16_4 t16_4 0 vddd 0 sg13g2_inv_1
xi16_3 t16_3 vddd vddd 0 sg13g2_inv_1
xi16_2 t16_2 vddd vddd 0 sg13g2_inv_1
xi16_1 t16_1 vddd vddd 0 sg13g2_inv_1
xi16_0 t16_0 vddd vddd 0 sg13g2_inv_1
va16 a16 0 dc {vdd/2} ac 1
vb16 b16 0 dc {vdd/2} ac 1
xdut16 a16 b16 t16_4 t16_3 t16_2 t16_1 t16_0 0 trim_array

* code 31: every bit 1, every inverter input at VSS
xi31_4 t31_4 0 vddd 0 sg13g2_inv_1
xi31_3 t31_3 0 vddd 0 sg13g2_inv_1
xi31_2 t31_2 0 vddd 0 sg13g2_inv_1
xi31_1 t31_1 0 vddd 0 sg13g2_inv_1
xi31_0 t31_0 0 vddd 0 sg13g2_inv_1
va31 a31 0 dc {vdd/2} ac 1
vb31 b31 0 dc {vdd/2} ac 1
xdut31 a31 b31 t31_4 t31_3 t31_2 t31_1 t31_0 0 trim_array

.control
set num_threads=1
ac lin 3 3k 5k
* current into the cell is -i(source); C in pF
let ca0 = imag(-i(va0))/(2*pi*frequency)*1e12
let cb0 = imag(-i(vb0))/(2*pi*frequency)*1e12
let ca16 = imag(-i(va16))/(2*pi*frequency)*1e12
let cb16 = imag(-i(vb16))/(2*pi*frequency)*1e12
let ca31 = imag(-i(va31))/(2*pi*frequency)*1e12
let cb31 = imag(-i(vb31))/(2*pi*frequency)*1e12
let r16 = cb16/ca16
meas ac ca_code0_pf find ca0 at=4k
meas ac cb_code0_pf find cb0 at=4k
meas ac ca_code16_pf find ca16 at=4k
meas ac cb_code16_pf find cb16 at=4k
meas ac ca_code31_pf find ca31 at=4k
meas ac cb_code31_pf find cb31 at=4k
meas ac ratio_code16 find r16 at=4k
.endc
.end
