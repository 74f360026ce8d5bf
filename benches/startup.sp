* kirtrim start-up from a supply ramp with the trim register in reset, then a reference current step

.param vdd_start=0 t_ramp=10u iref_scale=1.1 t_iref=150u
.param t_reset=12u t_edge=1n code_preset=128
.include $ROOT/benches/register.spice

* currents converged to 0.1 nA, outside the varactor model's slow windows
.include $ROOT/benches/transient_options.spice

* feedback resistor forced by IREF, for the ideal LSB; the post takes the code 128 level from OUT
* before the reference step and checks it against VREF + 128 LSB
.include $ROOT/build/netlist/feedback.spice
xfbcopy rfout rfsum 0 feedback
irf 0 rfout {iref}
vrfsum rfsum 0 {vref}

* register in reset through the ramp, its serial port idle
vpreset preset 0 dc 0
vsck sck 0 dc 0
vsdi sdi 0 dc 0
vload load 0 dc 0
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset + t_edge} {vdd})

.control
set numdgt=10

* Keep the time-step control of the other benches. XSPICE lowers trtol to 1 once a code
* model is in the circuit.
set xtrtol=7

* Ramp, then the IREF step at 150 us. IREF is fed from the vdd node, so i(vdd) carries both.
save out xdut.vg vdd#branch iref vdd rfout rfsum
echo "kirtrim step: initial operating point of the transient"
tran 10n 250u 0 50n
wrdata startup.txt v(out) v(xdut.vg)
wrdata reference_pin.txt v(iref) v(vdd)
let idd = -i(vdd)
wrdata startup_supply.txt idd

* LSB and VREF from the feedback copy
let lsb = (v(rfout)[0] - v(rfsum)[0]) / 256
let vref_level = v(rfsum)[0]
print lsb vref_level > startup_reference.txt
.endc
.end
