* kirtrim model fit at the fast corner, written by benches/model.py, copied here by make model-corners
.param model_w0=1.345326554e-03
.param model_w1=2.695389952e-03
.param model_w2=5.402239490e-03
.param model_w3=1.082550257e-02
.param model_w4=2.168277901e-02
.param model_w5=4.341069754e-02
.param model_w6=8.690468252e-02
.param model_w7=1.739610582e-01
.param model_offset=5.719871132e-04
.param model_tau=2.171804268e-07
.param model_idd=4.561800152e-05
.param model_nwhite=7.822132503e-15
.param model_nflicker=1.096032122e-11
