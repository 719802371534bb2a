* ledgelowpass in its bench: reference, source and load
* v(sig) is the bench's own signal about vcm

* 10 nA reference with its source impedance
* each bench sets vdd, vddd and iref, steady or ramped
rref ibias 0 1g
cref ibias 0 1p

* input source centred on vcm, 10 kohm
* the vcm divider carries under 0.1 nA at ss and 0 C, where the operating point
* search can fail and fall back to a state with VCM far from vdd/2, so the
* solver starts the filter nodes at vdd/2
.nodeset v(vcm)={vdd/2} v(in)={vdd/2} v(out)={vdd/2}
.nodeset v(xdut.a)={vdd/2} v(xdut.b)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2}
* cm_offset moves the driver's common mode off vcm, within the stated input range
.param cm_offset=0
bin src 0 v=v(vcm)+cm_offset+v(sig)
rsrc src in 10k

xdut vdd 0 in out vcm ibias trim4 trim3 trim2 trim1 trim0 ledgelowpass
cload out 0 2p
