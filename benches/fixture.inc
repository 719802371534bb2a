* ledgelowpass in its bench: reference, source and load
* v(sig) is the bench's own signal about vcm

* 10 nA reference with its source impedance
* each bench sets vdd, vddd and iref, steady or ramped
rref ibias 0 1g
cref ibias 0 1p

* input source centred on vcm, 10 kohm
bin src 0 v=v(vcm)+v(sig)
rsrc src in 10k

xdut vdd 0 in out vcm ibias trim4 trim3 trim2 trim1 trim0 ledgelowpass
cload out 0 2p
