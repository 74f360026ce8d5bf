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
xbias vdd 0 iref vg vc vd ibp bias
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

.include $ROOT/benches/ladder_guesses.spice

.control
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
