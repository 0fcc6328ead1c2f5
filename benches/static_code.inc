* static bank code, set by the control section
vcode0 code0_src 0 {code_level0}
vcode1 code1_src 0 {code_level1}
vcode2 code2_src 0 {code_level2}
vcode3 code3_src 0 {code_level3}
.param code_level0=0 code_level1=0 code_level2=0 code_level3={vdd}
