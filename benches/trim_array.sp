trim_array bench: bank capacitance on A and B at the reset code
.include $ROOT/benches/trim_bits.inc

vtrim4 trim4 0 dc {vddd*bit4}
vtrim3 trim3 0 dc {vddd*bit3}
vtrim2 trim2 0 dc {vddd*bit2}
vtrim1 trim1 0 dc {vddd*bit1}
vtrim0 trim0 0 dc {vddd*bit0}

* one copy driven on A, one on B, the other plate held at the common mode
vdrive_a drive_a 0 dc {vdd-0.2} ac 1
vhold_b hold_b 0 dc {vdd-0.2}
xa drive_a hold_b trim4 trim3 trim2 trim1 trim0 0 trim_array
vhold_a hold_a 0 dc {vdd-0.2}
vdrive_b drive_b 0 dc {vdd-0.2} ac 1
xb hold_a drive_b trim4 trim3 trim2 trim1 trim0 0 trim_array

.ac lin 1 1k 1k

.control
set num_threads=1
run
let cap_a_pf = abs(imag(vdrive_a#branch)) / (2 * pi * 1k) * 1e12
let cap_b_pf = abs(imag(vdrive_b#branch)) / (2 * pi * 1k) * 1e12
let ratio = cap_b_pf / cap_a_pf
print cap_a_pf cap_b_pf ratio
.endc
.end
