* reset code of the stand-in bank, for the trim tests
.param reset_code=12
