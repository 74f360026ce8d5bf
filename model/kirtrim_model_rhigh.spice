* kirtrim model fit at the rhigh corner, written by benches/model.py, copied here by make model-corners
.param model_w0=2.487300686e-03
.param model_w1=4.976520787e-03
.param model_w2=9.957868413e-03
.param model_w3=1.992412348e-02
.param model_w4=3.985902753e-02
.param model_w5=7.972981431e-02
.param model_w6=1.595272602e-01
.param model_w7=3.191677725e-01
.param model_offset=4.404983309e-04
.param model_tau=1.711184126e-07
.param model_idd=4.270897461e-05
.param model_nwhite=1.039686704e-14
.param model_nflicker=1.373481080e-11
