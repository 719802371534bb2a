* reset code of the trim register, the typical centre
* benches/trim.py reads this line too, so keep it a plain integer
.param reset_code=12
