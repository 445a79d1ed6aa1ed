* coefficients twice the typical
.param
+ camimc = 2.0e-15
+ cpmimc = 0.5f
+ m3_dw = -0.5u
+ m4_dw = 0
+ tol_m3 = 0 tol_m4 = 0.0
.include "../../../libs.ref/spice/mim.spice"
