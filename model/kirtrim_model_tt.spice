* kirtrim model fit at the tt corner, written by benches/model.py, copied here by make model-corners
.param model_w0=1.993873637e-03
.param model_w1=3.989316225e-03
.param model_w2=7.982664792e-03
.param model_w3=1.597245488e-02
.param model_w4=3.195396043e-02
.param model_w5=6.391663308e-02
.param model_w6=1.278879680e-01
.param model_w7=2.558613993e-01
.param model_offset=4.958125356e-04
.param model_tau=2.018375642e-07
.param model_idd=4.343283881e-05
.param model_nwhite=8.495023791e-15
.param model_nflicker=1.156861691e-11
