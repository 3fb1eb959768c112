* LOGIC PINS HELD
* TRIM_CLK is held high and CMP_EN low, so the comparator stays in reset.
rclock trim_clk vdd 1k
rcompare cmp_en 0 1k
rcode5 code5 code5_source 100
rcode4 code4 code4_source 100
rcode3 code3 code3_source 100
rcode2 code2 code2_source 100
rcode1 code1 code1_source 100
rcode0 code0 code0_source 100
vcode5 code5_source 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vcode4 code4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode3 code3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 code2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0_source 0 {vdd * (code - 2 * floor(code / 2))}
