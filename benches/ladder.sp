* kirtrim core alone, current into SUM at every code

.include $ROOT/build/netlist/replica.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/drivers.spice

* supply, reference current and reference voltage
vdd vdd 0 {vdd}
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* gate lines from the replica and the bias block
xreplica 0 vg vc iref replica
xbias vdd 0 iref vref vg vc vd ibp bias
xwvg vg 0 cparasitic c=120f
xwvc vc 0 cparasitic c=120f

* code bits through 2 kOhm into the drivers
.include $ROOT/benches/codes.spice
xdrivers vdd 0 d7 d6 d5 d4 d3 d2 d1 d0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drivers

* The bench holds SUM and DUMP at VREF, and vgate carries the core's whole gate-line current.
vsum sum 0 {vref}
vdump dump 0 {vref}
vgate vg vgcore 0
xcore 0 vgcore vc dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sum dump core

* Guesses for the bias nets, as benches/guesses.spice gives them for the whole DAC, taken from
* the first operating point.
.param guess_iref=0 guess_vg=0 guess_vc=0 guess_vd=0 guess_ibp=0
.nodeset v(iref)={guess_iref} v(vg)={guess_vg} v(vc)={guess_vc} v(vd)={guess_vd} v(ibp)={guess_ibp}

.control
echo "kirtrim step: guesses"
op
let guess = v(iref)
alterparam guess_iref = $&guess
let guess = v(vg)
alterparam guess_vg = $&guess
let guess = v(vc)
alterparam guess_vc = $&guess
let guess = v(vd)
alterparam guess_vd = $&guess
let guess = v(ibp)
alterparam guess_ibp = $&guess
reset
setplot const
destroy all

set numdgt=12
echo "kirtrim ladder sweep" > ladder.txt

* step every code
let code = 0
while code < 256
  alter vcode dc = $&code
  echo "kirtrim step: code $&code"
  op
  let isum = -i(vsum)
  let idump = -i(vdump)
  let igate = i(vgate)
  print code isum idump igate >> ladder.txt
  let code = code + 1
end
.endc
.end
