* kirtrim model fit at the slow corner, written by benches/model.py, copied here by make model-corners
.param model_w0=2.118579405e-03
.param model_w1=4.236474745e-03
.param model_w2=8.470534004e-03
.param model_w3=1.693311256e-02
.param model_w4=3.384487431e-02
.param model_w5=6.764311556e-02
.param model_w6=1.353701629e-01
.param model_w7=2.708106727e-01
.param model_offset=4.827014989e-04
.param model_tau=1.241271519e-07
.param model_idd=4.094515643e-05
.param model_nwhite=8.277808906e-15
.param model_nflicker=1.213477540e-11
