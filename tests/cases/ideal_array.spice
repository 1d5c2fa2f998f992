* a 4+4-bit split array with a one-unit bridge and no parasitics, r = 1/16
.subckt cap_array vx vl vn bm3 bm2 bm1 bm0 bi bl3 bl2 bl1 bl0 tb2 tb1 tb0 vssa
X0 vx bm3 cap_cmim l=6u w=6u
X1 vx bm3 cap_cmim l=6u w=6u
X2 vx bm3 cap_cmim l=6u w=6u
X3 vx bm3 cap_cmim l=6u w=6u
X4 vx bm3 cap_cmim l=6u w=6u
X5 vx bm3 cap_cmim l=6u w=6u
X6 vx bm3 cap_cmim l=6u w=6u
X7 vx bm3 cap_cmim l=6u w=6u
X8 vx bm2 cap_cmim l=6u w=6u
X9 vx bm2 cap_cmim l=6u w=6u
X10 vx bm2 cap_cmim l=6u w=6u
X11 vx bm2 cap_cmim l=6u w=6u
X12 vx bm1 cap_cmim l=6u w=6u
X13 vx bm1 cap_cmim l=6u w=6u
X14 vx bm0 cap_cmim l=6u w=6u
X15 vx bi cap_cmim l=6u w=6u
X16 vl vx cap_cmim l=6u w=6u
X17 vl bl3 cap_cmim l=6u w=6u
X18 vl bl3 cap_cmim l=6u w=6u
X19 vl bl3 cap_cmim l=6u w=6u
X20 vl bl3 cap_cmim l=6u w=6u
X21 vl bl3 cap_cmim l=6u w=6u
X22 vl bl3 cap_cmim l=6u w=6u
X23 vl bl3 cap_cmim l=6u w=6u
X24 vl bl3 cap_cmim l=6u w=6u
X25 vl bl2 cap_cmim l=6u w=6u
X26 vl bl2 cap_cmim l=6u w=6u
X27 vl bl2 cap_cmim l=6u w=6u
X28 vl bl2 cap_cmim l=6u w=6u
X29 vl bl1 cap_cmim l=6u w=6u
X30 vl bl1 cap_cmim l=6u w=6u
X31 vl bl0 cap_cmim l=6u w=6u
X32 vn vssa cap_cmim l=6u w=6u
X33 vn vssa cap_cmim l=6u w=6u
X34 vn vssa cap_cmim l=6u w=6u
X35 vn vssa cap_cmim l=6u w=6u
X36 vn vssa cap_cmim l=6u w=6u
X37 vn vssa cap_cmim l=6u w=6u
X38 vn vssa cap_cmim l=6u w=6u
X39 vn vssa cap_cmim l=6u w=6u
X40 vn vssa cap_cmim l=6u w=6u
X41 vn vssa cap_cmim l=6u w=6u
X42 vn vssa cap_cmim l=6u w=6u
X43 vn vssa cap_cmim l=6u w=6u
X44 vn vssa cap_cmim l=6u w=6u
X45 vn vssa cap_cmim l=6u w=6u
X46 vn vssa cap_cmim l=6u w=6u
X47 vn vssa cap_cmim l=6u w=6u
X48 vn vssa cap_cmim l=6u w=6u
.ends cap_array
