* kirtrim reference codes

* Each copy of the DAC holds one code on a constant supply of its own, so its output at the start
* of the transient is the operating point at that code. d_cosim starts Icarus once in a process,
* so no separate operating point can run beside the transient. The copies are instances of their
* own and equal the DUT only without mismatch, which the startup and settle rows do not draw.
.subckt reference out code=128
vsupply supply 0 dc {vdd}
xiref supply iref level reference_current
vlevel level 0 1
vrefsrc vrefsrc 0 dc {vref}
rref vrefsrc vref 1k
vd7 d7s 0 dc {vdd * bitof(code, 128)}
vd6 d6s 0 dc {vdd * bitof(code, 64)}
vd5 d5s 0 dc {vdd * bitof(code, 32)}
vd4 d4s 0 dc {vdd * bitof(code, 16)}
vd3 d3s 0 dc {vdd * bitof(code, 8)}
vd2 d2s 0 dc {vdd * bitof(code, 4)}
vd1 d1s 0 dc {vdd * bitof(code, 2)}
vd0 d0s 0 dc {vdd * bitof(code, 1)}
rd7 d7s d7 2k
rd6 d6s d6 2k
rd5 d5s d5 2k
rd4 d4s d4 2k
rd3 d3s d3 2k
rd2 d2s d2 2k
rd1 d1s d1 2k
rd0 d0s d0 2k
xdac supply 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim
cload out 0 {cload}
.ends reference
