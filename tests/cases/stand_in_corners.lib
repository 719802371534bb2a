* process sections for the trimmed stand-in: the natural frequency with 46 units
* at 0.5 V, with and without a mismatch draw

.lib tt
.param f46_nominal=4400
.endl tt

.lib tt_mismatch
.param f46_nominal=4600
.endl tt_mismatch

.lib fast
.param f46_nominal=6000
.endl fast

.lib slow
.param f46_nominal=2800
.endl slow
