* kirtrim code step 127 to 128 into 10 pF, loaded through the trim register

.param vdd_start={vdd} t_ramp=1u iref_scale=1 t_iref=1
* The second word is shifted at 1.5 us a bit, so that its shift lasts longer than the settle
* limit. A code that moves before its load edge then shows in settle_us, which counts from the
* first time the output leaves the code 127 level.
.param t_edge=1n
.param code_preset=128 t_preset=200n
.param word_first=127 t_first=0.5u t_sck_first=100n
.param word_second=128 t_second=6u t_sck_second=1.5u
.func tsdi(start, period, bit) {start + (bit - 0.5) * period - t_edge / 2}
.func tload(start, period) {start + 8 * period}
.csparam t_first_load = {tload(t_first, t_sck_first)}
.csparam t_shift = {tsdi(t_second, t_sck_second, 0)}
.csparam t_load = {tload(t_second, t_sck_second)}
.include $ROOT/benches/register.spice

* currents converged to 0.1 nA, outside the varactor model's slow windows
.include $ROOT/benches/transient_options.spice

* feedback resistor forced by IREF, for the ideal LSB; the post takes the code 127 level from OUT
* before the second word and checks both levels against VREF + code x LSB
.include $ROOT/build/netlist/feedback.spice
xfbcopy rfout rfsum 0 feedback
irf 0 rfout {iref}
vrfsum rfsum 0 {vref}

* code 128 up to the register's reset, then the register
vpreset preset 0 pwl(0 1 {t_preset} 1 {t_preset + t_edge} 0)

* reset pulse
vrst rst_n 0 pwl(0 {vdd} 50n {vdd} {50n + t_edge} 0 150n 0 {150n + t_edge} {vdd})

* SCK, eight shift edges and the load edge for each word
vsck_first sck sck_second pulse(0 {vdd} {t_first - t_edge / 2} {t_edge} {t_edge} {t_sck_first / 2 - t_edge} {t_sck_first} 9)
vsck_second sck_second 0 pulse(0 {vdd} {t_second - t_edge / 2} {t_edge} {t_edge} {t_sck_second / 2 - t_edge} {t_sck_second} 9)

* SDI, MSB first, changed at the falling SCK edges
vsdi sdi 0 pwl(0 0
+ {tsdi(t_first, t_sck_first, 0)} 0 {tsdi(t_first, t_sck_first, 0) + t_edge} {vdd * bitof(word_first, 128)}
+ {tsdi(t_first, t_sck_first, 1)} {vdd * bitof(word_first, 128)} {tsdi(t_first, t_sck_first, 1) + t_edge} {vdd * bitof(word_first, 64)}
+ {tsdi(t_first, t_sck_first, 2)} {vdd * bitof(word_first, 64)} {tsdi(t_first, t_sck_first, 2) + t_edge} {vdd * bitof(word_first, 32)}
+ {tsdi(t_first, t_sck_first, 3)} {vdd * bitof(word_first, 32)} {tsdi(t_first, t_sck_first, 3) + t_edge} {vdd * bitof(word_first, 16)}
+ {tsdi(t_first, t_sck_first, 4)} {vdd * bitof(word_first, 16)} {tsdi(t_first, t_sck_first, 4) + t_edge} {vdd * bitof(word_first, 8)}
+ {tsdi(t_first, t_sck_first, 5)} {vdd * bitof(word_first, 8)} {tsdi(t_first, t_sck_first, 5) + t_edge} {vdd * bitof(word_first, 4)}
+ {tsdi(t_first, t_sck_first, 6)} {vdd * bitof(word_first, 4)} {tsdi(t_first, t_sck_first, 6) + t_edge} {vdd * bitof(word_first, 2)}
+ {tsdi(t_first, t_sck_first, 7)} {vdd * bitof(word_first, 2)} {tsdi(t_first, t_sck_first, 7) + t_edge} {vdd * bitof(word_first, 1)}
+ {tsdi(t_second, t_sck_second, 0)} {vdd * bitof(word_first, 1)} {tsdi(t_second, t_sck_second, 0) + t_edge} {vdd * bitof(word_second, 128)}
+ {tsdi(t_second, t_sck_second, 1)} {vdd * bitof(word_second, 128)} {tsdi(t_second, t_sck_second, 1) + t_edge} {vdd * bitof(word_second, 64)}
+ {tsdi(t_second, t_sck_second, 2)} {vdd * bitof(word_second, 64)} {tsdi(t_second, t_sck_second, 2) + t_edge} {vdd * bitof(word_second, 32)}
+ {tsdi(t_second, t_sck_second, 3)} {vdd * bitof(word_second, 32)} {tsdi(t_second, t_sck_second, 3) + t_edge} {vdd * bitof(word_second, 16)}
+ {tsdi(t_second, t_sck_second, 4)} {vdd * bitof(word_second, 16)} {tsdi(t_second, t_sck_second, 4) + t_edge} {vdd * bitof(word_second, 8)}
+ {tsdi(t_second, t_sck_second, 5)} {vdd * bitof(word_second, 8)} {tsdi(t_second, t_sck_second, 5) + t_edge} {vdd * bitof(word_second, 4)}
+ {tsdi(t_second, t_sck_second, 6)} {vdd * bitof(word_second, 4)} {tsdi(t_second, t_sck_second, 6) + t_edge} {vdd * bitof(word_second, 2)}
+ {tsdi(t_second, t_sck_second, 7)} {vdd * bitof(word_second, 2)} {tsdi(t_second, t_sck_second, 7) + t_edge} {vdd * bitof(word_second, 1)})

* LOAD, high over each load edge
vload load 0 pwl(0 0
+ {tsdi(t_first, t_sck_first, 8)} 0 {tsdi(t_first, t_sck_first, 8) + t_edge} {vdd} {tsdi(t_first, t_sck_first, 9)} {vdd} {tsdi(t_first, t_sck_first, 9) + t_edge} 0
+ {tsdi(t_second, t_sck_second, 8)} 0 {tsdi(t_second, t_sck_second, 8) + t_edge} {vdd} {tsdi(t_second, t_sck_second, 9)} {vdd} {tsdi(t_second, t_sck_second, 9) + t_edge} 0)

.control
set numdgt=10

* Keep the time-step control of the other benches. XSPICE lowers trtol to 1 once a code
* model is in the circuit.
set xtrtol=7

save out iref vdd rfout rfsum
echo "kirtrim step: initial operating point of the transient"
tran 2n 24u 0 10n
wrdata settling.txt v(out)
wrdata reference_pin.txt v(iref) v(vdd)

* the code 128 level from the DUT's own operating point at the start, LSB and VREF from the
* feedback copy
let final = v(out)[0]
let lsb = (v(rfout)[0] - v(rfsum)[0]) / 256
let vref_level = v(rfsum)[0]
print final lsb vref_level t_first_load t_shift t_load > settling_reference.txt
.endc
.end
