* kirtrim supply rejection from VDD and from VSS

* The DAC's own VSS has a source of its own, so that its AC run moves VSS against the bench ground
* that VREF, the reference and the load stay on. The reference is the mirror on VDD, as on a chip.
vdd vdd 0 dc {vdd} ac 0
vss vss 0 dc 0 ac 0
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* code bits through the source impedance
.include $ROOT/benches/codes.spice

xdut vdd vss iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim
cload out 0 {cload}

.include $ROOT/benches/guesses.spice

.control
set appendwrite

foreach code 0 128 255
  alter vcode dc = $code

  * ripple on VDD
  alter vdd acmag = 1
  alter vss acmag = 0
  echo "kirtrim step: code $code, AC on VDD"
  ac dec 20 1 10meg
  let ripple = v(out)
  wrdata psrr_vdd.txt ripple

  * ripple on the DAC's own VSS
  alter vdd acmag = 0
  alter vss acmag = 1
  echo "kirtrim step: code $code, AC on VSS"
  ac dec 20 1 10meg
  let ripple = v(out)
  wrdata psrr_vss.txt ripple

  setplot const
  destroy all
end
.endc
.end
