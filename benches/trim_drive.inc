* trim code from kit inverters at vddd
.include trim_bits.inc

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
