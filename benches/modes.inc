* GIBAT mode pins as the locked rows take them: enabled, band code 4 (nominal)
.param p_en=1 p_b2=1 p_b1=0 p_b0=0
Ven pen 0 {vdd*p_en}
Vb2 pb2 0 {vdd*p_b2}
Vb1 pb1 0 {vdd*p_b1}
Vb0 pb0 0 {vdd*p_b0}
