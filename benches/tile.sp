* kirtrim tile mid-scale step of copy B from operating points at codes 127 and 128

* supplies and references, one reference current and VREF lead for each copy
vdd vdd 0 {vdd}
.include $ROOT/benches/reference_current.spice
viref_level iref_level 0 1
vrefsrc vrefsrc 0 {vref}
xirefa vdd iref_a iref_level reference_current
xirefb vdd iref_b iref_level reference_current
xirefc vdd iref_c iref_level reference_current
xirefd vdd iref_d iref_level reference_current
xirefe vdd iref_e iref_level reference_current
rrefa vrefsrc vref_a 1k
rrefb vrefsrc vref_b 1k
rrefc vrefsrc vref_c 1k
rrefd vrefsrc vref_d 1k
rrefe vrefsrc vref_e 1k

* every copy takes the same code through the source impedance
.include $ROOT/benches/codes.spice

* the rows' VDD straps on the one supply
xdut 0 vdd vdd vdd
+ iref_a vref_a d7 d6 d5 d4 d3 d2 d1 d0 out_a
+ iref_b vref_b d7 d6 d5 d4 d3 d2 d1 d0 out_b
+ iref_c vref_c d7 d6 d5 d4 d3 d2 d1 d0 out_c
+ iref_d vref_d d7 d6 d5 d4 d3 d2 d1 d0 out_d
+ iref_e vref_e d7 d6 d5 d4 d3 d2 d1 d0 out_e
+ kirtrim_tile
cloada out_a 0 {cload}
cloadb out_b 0 {cload}
cloadc out_c 0 {cload}
cloadd out_d 0 {cload}
cloade out_e 0 {cload}

* feedback resistor forced by IREF, for the LSB
.include $ROOT/build/netlist/feedback.spice
xfbcopy rfout rfsum 0 feedback
irf 0 rfout {iref}
vrfsum rfsum 0 {vref}

.control
set numdgt=8

* solve both sides of the MSB transition
alter vcode dc = 127
echo "kirtrim step: code 127"
op
alter vcode dc = 128
echo "kirtrim step: code 128"
op

* Each op leaves its own plot, op1 and op2 in the order above. The step is judged against
* IREF x R_fb / 256 of the forced feedback copy rather than the end-point LSB, which saves the two
* end points. The two LSBs differ by the gain error, 0.2 % at tt.
let lsb_mv = (op1.rfout - op1.rfsum) / 256 * 1e3
let step_lsb = (op2.out_b - op1.out_b) * 1e3 / lsb_mv
let dnl_lsb = abs(step_lsb - 1)
print lsb_mv step_lsb dnl_lsb
.endc
.end
