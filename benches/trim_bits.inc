* bits of the trim code, the reset code unless a bench sets code
.include ../build/trim_reset.inc
.param code={reset_code}
.param bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
