* kirtrim model fit at the fast corner, written by benches/model.py, copied here by make model-corners
.param model_w0=1.343542350e-03
.param model_w1=2.692130752e-03
.param model_w2=5.396927239e-03
.param model_w3=1.081793668e-02
.param model_w4=2.167281806e-02
.param model_w5=4.339643909e-02
.param model_w6=8.688102322e-02
.param model_w7=1.739119582e-01
.param model_offset=5.732738522e-04
.param model_tau=2.256979175e-07
.param model_idd=4.519677379e-05
.param model_nwhite=7.775496362e-15
.param model_nflicker=1.093940976e-11
