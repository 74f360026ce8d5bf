* kirtrim mid-scale step from operating points at codes 0, 127, 128 and 255

* supplies and sources
vdd vdd 0 {vdd}
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* code bits through the source impedance
.include $ROOT/benches/codes.spice

xdut vdd 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim
cload out 0 {cload}

.include $ROOT/benches/guesses.spice

.control
set numdgt=8

* solve the end points, then both sides of the MSB transition
alter vcode dc = 0
echo "kirtrim step: code 0"
op
alter vcode dc = 255
echo "kirtrim step: code 255"
op
alter vcode dc = 127
echo "kirtrim step: code 127"
op
alter vcode dc = 128
echo "kirtrim step: code 128"
op

* Each op leaves its own plot, op1 to op4 in the order above. The step is judged against the
* end-point LSB, as the linearity bench's DNL is.
let lsb_mv = (op2.out - op1.out) / 255 * 1e3
let step_lsb = (op4.out - op3.out) * 1e3 / lsb_mv
let dnl_lsb = abs(step_lsb - 1)
print lsb_mv step_lsb dnl_lsb
.endc
.end
