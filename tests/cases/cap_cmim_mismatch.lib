* cap_cmim in the form of the kit's mismatch library, for the parser's tests
.model cmim_core C (CJ=1.5e-15 CJSW=40e-18)

.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
.param sf=1e-6
R1 PLUS 1 r=55m
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
