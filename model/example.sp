* kirtrim model example: codes 0, 128 and 255 into 10 pF

* Run from the project root after make model:  ngspice -b model/example.sp
.include model/kirtrim_model.spice

* supply, reference and code bits through their source resistances
vdd vdd 0 1.2
iref vdd iref 8u
riref vdd iref 100meg
vrefsrc vrefsrc 0 0.4
rref vrefsrc vref 1k
vd7 d7s 0 pwl(0 0 10u 0 10.0002u 1.2)
vd6 d6s 0 pwl(0 0 20u 0 20.0002u 1.2)
vd5 d5s 0 pwl(0 0 20u 0 20.0002u 1.2)
vd4 d4s 0 pwl(0 0 20u 0 20.0002u 1.2)
vd3 d3s 0 pwl(0 0 20u 0 20.0002u 1.2)
vd2 d2s 0 pwl(0 0 20u 0 20.0002u 1.2)
vd1 d1s 0 pwl(0 0 20u 0 20.0002u 1.2)
vd0 d0s 0 pwl(0 0 20u 0 20.0002u 1.2)
rd7 d7s d7 2k
rd6 d6s d6 2k
rd5 d5s d5 2k
rd4 d4s d4 2k
rd3 d3s d3 2k
rd2 d2s d2 2k
rd1 d1s d1 2k
rd0 d0s d0 2k

xdac vdd 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim_model
cload out 0 10p

.control
pre_osdi build/model/kirtrim.osdi
set num_threads=1

* output at each code
tran 10n 30u
meas tran code0 find v(out) at=9u
meas tran code128 find v(out) at=19u
meas tran code255 find v(out) at=29u

* noise over 1 Hz to 100 kHz, which the model gives at every code
alter vrefsrc ac = 1
op
noise v(out) vrefsrc dec 20 1 100k 1
print onoise_total
.endc
.end
