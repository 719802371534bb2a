* ledgelowpass: lpf_core with each X joined to its XD, bias and output buffer
* the buffer's Z joins XD, so M4 doubles the drive into OUT

.subckt ledgelowpass VDD VSS IN OUT VCM IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

xbias VDD VSS IBIAS VCM bias

xcore IN A B B X1 X1 X2 X2 VCM IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS lpf_core

xbuffer B OUT OUT OUT IBIAS VDD VSS ccii_buffer

* n-well to substrate of the buffer's y and x wells
cwelly3 B VSS 60f
cwellx3 OUT VSS 85f

.ends ledgelowpass
