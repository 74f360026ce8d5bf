* kirtrim bench stimulus

* Each deck sets code_from and code_to (the code before and after t_step), vdd_start and t_ramp
* (the supply ramp), and iref_scale and t_iref (a reference current step).
.func bitof(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

* supply, ramped from vdd_start
vdd vdd 0 dc {vdd} pwl(0 {vdd_start} 1n {vdd_start} {t_ramp} {vdd})

* reference current from a mirror on VDD, stepped at t_iref
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 dc 1 pwl(0 1 {t_iref} 1 {t_iref + 20n} {iref_scale})

* small-signal current into IREF, off unless a deck turns it on
iref_ac vdd iref dc 0 ac 0

* reference voltage through 1 kOhm
vrefsrc vrefsrc 0 dc {vref} ac 0
rref vrefsrc vref 1k

* code bits through 2 kOhm
vd7 d7s 0 dc {vdd * bitof(code_to, 128)} pwl(0 {vdd * bitof(code_from, 128)} {t_step} {vdd * bitof(code_from, 128)} {t_step + 0.2n} {vdd * bitof(code_to, 128)})
vd6 d6s 0 dc {vdd * bitof(code_to, 64)} pwl(0 {vdd * bitof(code_from, 64)} {t_step} {vdd * bitof(code_from, 64)} {t_step + 0.2n} {vdd * bitof(code_to, 64)})
vd5 d5s 0 dc {vdd * bitof(code_to, 32)} pwl(0 {vdd * bitof(code_from, 32)} {t_step} {vdd * bitof(code_from, 32)} {t_step + 0.2n} {vdd * bitof(code_to, 32)})
vd4 d4s 0 dc {vdd * bitof(code_to, 16)} pwl(0 {vdd * bitof(code_from, 16)} {t_step} {vdd * bitof(code_from, 16)} {t_step + 0.2n} {vdd * bitof(code_to, 16)})
vd3 d3s 0 dc {vdd * bitof(code_to, 8)} pwl(0 {vdd * bitof(code_from, 8)} {t_step} {vdd * bitof(code_from, 8)} {t_step + 0.2n} {vdd * bitof(code_to, 8)})
vd2 d2s 0 dc {vdd * bitof(code_to, 4)} pwl(0 {vdd * bitof(code_from, 4)} {t_step} {vdd * bitof(code_from, 4)} {t_step + 0.2n} {vdd * bitof(code_to, 4)})
vd1 d1s 0 dc {vdd * bitof(code_to, 2)} pwl(0 {vdd * bitof(code_from, 2)} {t_step} {vdd * bitof(code_from, 2)} {t_step + 0.2n} {vdd * bitof(code_to, 2)})
vd0 d0s 0 dc {vdd * bitof(code_to, 1)} pwl(0 {vdd * bitof(code_from, 1)} {t_step} {vdd * bitof(code_from, 1)} {t_step + 0.2n} {vdd * bitof(code_to, 1)})
rd7 d7s d7 2k
rd6 d6s d6 2k
rd5 d5s d5 2k
rd4 d4s d4 2k
rd3 d3s d3 2k
rd2 d2s d2 2k
rd1 d1s d1 2k
rd0 d0s d0 2k

* the DAC and its load
xdut vdd 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim
cload out 0 {cload}
