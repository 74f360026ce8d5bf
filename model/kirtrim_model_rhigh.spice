* kirtrim model fit at the rhigh corner, written by benches/model.py, copied here by make model-corners
.param model_w0=2.487802830e-03
.param model_w1=4.977524657e-03
.param model_w2=9.959873472e-03
.param model_w3=1.992812372e-02
.param model_w4=3.986699451e-02
.param model_w5=7.974560691e-02
.param model_w6=1.595583569e-01
.param model_w7=3.192284072e-01
.param model_offset=4.924152756e-04
.param model_tau=1.992255554e-07
.param model_idd=4.274349874e-05
.param model_nwhite=1.028782364e-14
.param model_nflicker=1.304872663e-11
