* kirtrim model fit at the tt corner, written by benches/model.py, copied here by make model-corners
.param model_w0=1.991551381e-03
.param model_w1=3.984640764e-03
.param model_w2=7.973142170e-03
.param model_w3=1.595298820e-02
.param model_w4=3.191455903e-02
.param model_w5=6.383835050e-02
.param model_w6=1.277302142e-01
.param model_w7=2.555490951e-01
.param model_offset=4.930751143e-04
.param model_tau=1.912634051e-07
.param model_idd=4.296168792e-05
.param model_nwhite=8.516610595e-15
.param model_nflicker=1.168492467e-11
