* ledgelowpass in its bench: supplies, reference, trim drive, source and load
* v(sig) is the bench's own signal about vcm

.param code=13
.param bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* 10 nA reference with its source impedance
* each bench sets vdd, vddd and iref, steady or ramped
rref ibias 0 1g
cref ibias 0 1p

* trim drive from kit inverters at vddd
bt4 t4 0 v=v(vddd)*(1-bit4)
bt3 t3 0 v=v(vddd)*(1-bit3)
bt2 t2 0 v=v(vddd)*(1-bit2)
bt1 t1 0 v=v(vddd)*(1-bit1)
bt0 t0 0 v=v(vddd)*(1-bit0)
xinv4 trim4 t4 vddd 0 sg13g2_inv_1
xinv3 trim3 t3 vddd 0 sg13g2_inv_1
xinv2 trim2 t2 vddd 0 sg13g2_inv_1
xinv1 trim1 t1 vddd 0 sg13g2_inv_1
xinv0 trim0 t0 vddd 0 sg13g2_inv_1

* input source centred on vcm, 10 kohm
bin src 0 v=v(vcm)+v(sig)
rsrc src in 10k

xdut vdd 0 in out vcm ibias trim4 trim3 trim2 trim1 trim0 ledgelowpass
cload out 0 2p
