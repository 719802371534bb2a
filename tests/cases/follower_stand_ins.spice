* ideal stand-ins for the follower bench: a bias cell with VCM at VDD/2,
* a conveyor whose X follows Y with the gain {follow} and whose Z repeats
* the X current, and a plain 341 kohm unit in place of rppd

.subckt bias VDD VSS IBIAS VCM
evcm VCM VSS VDD VSS 0.5
rbias IBIAS VSS 100meg
.ends bias

.subckt ccii Y X XD Z VBN VDD VSS
efollow drive VSS Y VSS {follow}
vsense drive X 0
fcopy VSS Z vsense 1
.ends ccii

.subckt rppd 1 2 3 w=0.5u l=663u b=0 m=1
runit 1 2 341k
.ends rppd
