* reset code of the trim register, which centres the typical corner
* benches/trim.py reads this line too, so keep it a plain integer
.param reset_code=14
