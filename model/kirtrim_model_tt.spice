* kirtrim model fit at the tt corner, written by benches/model.py, copied here by make model-corners
.param model_w0=1.991127984e-03
.param model_w1=3.983794125e-03
.param model_w2=7.971450614e-03
.param model_w3=1.594960813e-02
.param model_w4=3.190781857e-02
.param model_w5=6.382494253e-02
.param model_w6=1.277036461e-01
.param model_w7=2.554967481e-01
.param model_offset=4.411243178e-04
.param model_tau=1.632595914e-07
.param model_idd=4.294741840e-05
.param model_nwhite=8.630278722e-15
.param model_nflicker=1.236634415e-11
