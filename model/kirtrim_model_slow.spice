* kirtrim model fit at the slow corner, written by benches/model.py, copied here by make model-corners
.param model_w0=2.118190707e-03
.param model_w1=4.235698265e-03
.param model_w2=8.468981452e-03
.param model_w3=1.693000544e-02
.param model_w4=3.383867134e-02
.param model_w5=6.763077498e-02
.param model_w6=1.353457595e-01
.param model_w7=2.707626058e-01
.param model_offset=5.332824536e-04
.param model_tau=1.006472662e-07
.param model_idd=4.080505092e-05
.param model_nwhite=8.378997983e-15
.param model_nflicker=1.280263794e-11
