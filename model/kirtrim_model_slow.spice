* kirtrim model fit at the slow corner, written by benches/model.py, copied here by make model-corners
.param model_w0=2.125340617e-03
.param model_w1=4.249959906e-03
.param model_w2=8.497375343e-03
.param model_w3=1.698634351e-02
.param model_w4=3.394995823e-02
.param model_w5=6.784986109e-02
.param model_w6=1.357866152e-01
.param model_w7=2.716442108e-01
.param model_offset=4.846507743e-04
.param model_tau=1.304862746e-07
.param model_idd=4.175906165e-05
.param model_nwhite=8.240539588e-15
.param model_nflicker=1.174247687e-11
