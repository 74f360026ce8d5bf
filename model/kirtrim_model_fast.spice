* kirtrim model fit at the fast corner, written by benches/model.py, copied here by make model-corners
.param model_w0=1.344880845e-03
.param model_w1=2.694494978e-03
.param model_w2=5.400444001e-03
.param model_w3=1.082189501e-02
.param model_w4=2.167550387e-02
.param model_w5=4.339591590e-02
.param model_w6=8.687403100e-02
.param model_w7=1.738935054e-01
.param model_offset=4.190243129e-04
.param model_tau=1.861862975e-07
.param model_idd=4.580557790e-05
.param model_nwhite=7.960525071e-15
.param model_nflicker=1.166871446e-11
