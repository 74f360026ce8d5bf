* kirtrim model fit at the rhigh corner, written by benches/model.py, copied here by make model-corners
.param model_w0=2.491256883e-03
.param model_w1=4.984475314e-03
.param model_w2=9.973989400e-03
.param model_w3=1.995688819e-02
.param model_w4=3.992510654e-02
.param model_w5=7.986118287e-02
.param model_w6=1.597910137e-01
.param model_w7=3.196897094e-01
.param model_offset=4.951949783e-04
.param model_tau=2.096645892e-07
.param model_idd=4.336287469e-05
.param model_nwhite=1.028028316e-14
.param model_nflicker=1.283422082e-11
