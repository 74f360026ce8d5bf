* kirtrim LSB with IREF from a kit rhigh resistor

* supplies, VREF and the benches' fixed reference
vdd vdd 0 {vdd}
.include $ROOT/benches/reference_current.spice
xiref vdd iref fixed_level reference_current
vfixed_level fixed_level 0 1
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* A chip's bias forces a fixed voltage across a resistor and mirrors its current onto IREF. The
* resistor is drawn as the feedback resistor is, two rhigh halves of 2 um x 45.05 um (64 kOhm at
* tt and 27 C), so 0.512 V across it gives 8 uA there and an LSB of 0.512 V / 256 x R_fb / R_bias.
vbias bias 0 0.512
vbias_sense bias rbias_top 0
xrbias_a rbias_top rbias_mid 0 rhigh w=2u l=45.05u m=1 b=0
xrbias_b rbias_mid 0 0 rhigh w=2u l=45.05u m=1 b=0

* The mirror on VDD has the compliance and output resistance of the fixed reference.
btrack vdd iref i = v(track_level) * (i(vbias_sense) + (v(vdd) - v(iref)) / 100meg) * tanh((v(vdd) - v(iref)) / 50m)
vtrack_level track_level 0 0

* code bits through the source impedance
.include $ROOT/benches/codes.spice

xdut vdd 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim
cload out 0 {cload}

* feedback resistor forced by IREF, for its own value
.include $ROOT/build/netlist/feedback.spice
xfbcopy rfout rfsum 0 feedback
irf 0 rfout {iref}
vrfsum rfsum 0 {vref}

.include $ROOT/benches/guesses.spice

.control
set numdgt=8

* end codes with the fixed reference
alter vcode dc = 0
echo "kirtrim step: fixed reference, code 0"
op
alter vcode dc = 255
echo "kirtrim step: fixed reference, code 255"
op

* end codes with the reference from the rhigh resistor
alter vfixed_level dc = 0
alter vtrack_level dc = 1
alter vcode dc = 0
echo "kirtrim step: rhigh reference, code 0"
op
alter vcode dc = 255
echo "kirtrim step: rhigh reference, code 255"
op

* Each op leaves its own plot, op1 to op4 in the order above.
let lsb_fixed_mv = (op2.out - op1.out) / 255 * 1e3
let lsb_mv = (op4.out - op3.out) / 255 * 1e3
let offset_mv = (op3.out - op3.vref) * 1e3
let iref_ua = i(vbias_sense) * 1e6
let rbias_kohm = v(bias) / i(vbias_sense) * 1e-3
let rfb_kohm = (v(rfout) - v(rfsum)) / i(vrfsum) * 1e-3
let lsb_ideal_mv = v(bias) / 256 * rfb_kohm / rbias_kohm * 1e3
print lsb_mv lsb_fixed_mv offset_mv iref_ua rbias_kohm rfb_kohm lsb_ideal_mv
.endc
.end
