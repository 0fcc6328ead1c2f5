* static bank code and trim, levels set by each deck
vcode0 code0_src 0 {code_level0}
vcode1 code1_src 0 {code_level1}
vcode2 code2_src 0 {code_level2}
vcode3 code3_src 0 {code_level3}
vctrim0 ctrim0_src 0 {trim_level0}
vctrim1 ctrim1_src 0 {trim_level1}
