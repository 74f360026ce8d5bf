* kirtrim code step 127 to 128 into 10 pF, loaded through the trim register

.include $ROOT/spice/kirtrim.spice
.param vdd_start={vdd} t_ramp=1u iref_scale=1 t_iref=1
.param t_sck=100n t_edge=1n
.param code_preset=128 t_preset=200n
.param word_first=127 t_first=0.5u word_second=128 t_second=3u
.func tsdi(start, bit) {start + (bit - 0.5) * t_sck - t_edge / 2}
.func tload(start) {start + 8 * t_sck}
.csparam t_shift = {tsdi(t_second, 0)}
.csparam t_load = {tload(t_second)}
.include $ROOT/benches/register.spice
.include $ROOT/benches/reference.spice

* reference codes
xstart out_start reference code=127
xzero out_zero reference code=0
xfull out_full reference code=255

* code 128 up to the register's reset, then the register
vpreset preset 0 pwl(0 1 {t_preset} 1 {t_preset + t_edge} 0)

* reset pulse
vrst rst_n 0 pwl(0 {vdd} 50n {vdd} {50n + t_edge} 0 150n 0 {150n + t_edge} {vdd})

* SCK, eight shift edges and the load edge for each word
vsck_first sck sck_second pulse(0 {vdd} {t_first - t_edge / 2} {t_edge} {t_edge} {t_sck / 2 - t_edge} {t_sck} 9)
vsck_second sck_second 0 pulse(0 {vdd} {t_second - t_edge / 2} {t_edge} {t_edge} {t_sck / 2 - t_edge} {t_sck} 9)

* SDI, MSB first, changed at the falling SCK edges
vsdi sdi 0 pwl(0 0
+ {tsdi(t_first, 0)} 0 {tsdi(t_first, 0) + t_edge} {vdd * bitof(word_first, 128)}
+ {tsdi(t_first, 1)} {vdd * bitof(word_first, 128)} {tsdi(t_first, 1) + t_edge} {vdd * bitof(word_first, 64)}
+ {tsdi(t_first, 2)} {vdd * bitof(word_first, 64)} {tsdi(t_first, 2) + t_edge} {vdd * bitof(word_first, 32)}
+ {tsdi(t_first, 3)} {vdd * bitof(word_first, 32)} {tsdi(t_first, 3) + t_edge} {vdd * bitof(word_first, 16)}
+ {tsdi(t_first, 4)} {vdd * bitof(word_first, 16)} {tsdi(t_first, 4) + t_edge} {vdd * bitof(word_first, 8)}
+ {tsdi(t_first, 5)} {vdd * bitof(word_first, 8)} {tsdi(t_first, 5) + t_edge} {vdd * bitof(word_first, 4)}
+ {tsdi(t_first, 6)} {vdd * bitof(word_first, 4)} {tsdi(t_first, 6) + t_edge} {vdd * bitof(word_first, 2)}
+ {tsdi(t_first, 7)} {vdd * bitof(word_first, 2)} {tsdi(t_first, 7) + t_edge} {vdd * bitof(word_first, 1)}
+ {tsdi(t_second, 0)} {vdd * bitof(word_first, 1)} {tsdi(t_second, 0) + t_edge} {vdd * bitof(word_second, 128)}
+ {tsdi(t_second, 1)} {vdd * bitof(word_second, 128)} {tsdi(t_second, 1) + t_edge} {vdd * bitof(word_second, 64)}
+ {tsdi(t_second, 2)} {vdd * bitof(word_second, 64)} {tsdi(t_second, 2) + t_edge} {vdd * bitof(word_second, 32)}
+ {tsdi(t_second, 3)} {vdd * bitof(word_second, 32)} {tsdi(t_second, 3) + t_edge} {vdd * bitof(word_second, 16)}
+ {tsdi(t_second, 4)} {vdd * bitof(word_second, 16)} {tsdi(t_second, 4) + t_edge} {vdd * bitof(word_second, 8)}
+ {tsdi(t_second, 5)} {vdd * bitof(word_second, 8)} {tsdi(t_second, 5) + t_edge} {vdd * bitof(word_second, 4)}
+ {tsdi(t_second, 6)} {vdd * bitof(word_second, 4)} {tsdi(t_second, 6) + t_edge} {vdd * bitof(word_second, 2)}
+ {tsdi(t_second, 7)} {vdd * bitof(word_second, 2)} {tsdi(t_second, 7) + t_edge} {vdd * bitof(word_second, 1)})

* LOAD, high over each load edge
vload load 0 pwl(0 0
+ {tsdi(t_first, 8)} 0 {tsdi(t_first, 8) + t_edge} {vdd} {tsdi(t_first, 9)} {vdd} {tsdi(t_first, 9) + t_edge} 0
+ {tsdi(t_second, 8)} 0 {tsdi(t_second, 8) + t_edge} {vdd} {tsdi(t_second, 9)} {vdd} {tsdi(t_second, 9) + t_edge} 0)

.control
set numdgt=10

* Keep the time-step control of the other benches. XSPICE lowers trtol to 1 once a code
* model is in the circuit.
set xtrtol=7

save out out_start out_zero out_full
tran 2n 16u 0 10n
wrdata settling.txt v(out)

* reference values from the operating points at the start, the DUT's at code 128
let final = v(out)[0]
let start = v(out_start)[0]
let lsb = (v(out_full)[0] - v(out_zero)[0]) / 255
print final start lsb t_shift t_load > settling_reference.txt
.endc
.end
