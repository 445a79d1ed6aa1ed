* typical coefficients
.param
+ camimc = 1.0e-15 ; farad/um^2
+ cpmimc = 0.25f   $ farad/um
+ m3_dw = -0.5u
+ m4_dw = 0
+ tol_m3 = 0 tol_m4 = 0.0
.include "../../../libs.ref/spice/mim.spice"
