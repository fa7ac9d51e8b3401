.param code=5
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

vcode0 code0_drive 0 {vdd*bit0}
vcode1 code1_drive 0 {vdd*bit1}
vcode2 code2_drive 0 {vdd*bit2}
vcode3 code3_drive 0 {vdd*bit3}
