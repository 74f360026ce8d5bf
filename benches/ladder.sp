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
vd7 d7s 0 0
vd6 d6s 0 0
vd5 d5s 0 0
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
rd7 d7s d7 2k
rd6 d6s d6 2k
rd5 d5s d5 2k
rd4 d4s d4 2k
rd3 d3s d3 2k
rd2 d2s d2 2k
rd1 d1s d1 2k
rd0 d0s d0 2k
xdrivers vdd 0 d7 d6 d5 d4 d3 d2 d1 d0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drivers

* The bench holds SUM and DUMP at VREF, and vgate carries the core's whole gate-line current.
vsum sum 0 {vref}
vdump dump 0 {vref}
vgate vg vgcore 0
xcore 0 vgcore vc dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sum dump core

.control
set numdgt=12
let supply = @vdd[dc]
echo "kirtrim ladder sweep" > ladder.txt

* step every code
let code = 0
while code < 256
  let level = supply * (floor(code / 128) - 2 * floor(code / 256))
  alter vd7 dc = $&level
  let level = supply * (floor(code / 64) - 2 * floor(code / 128))
  alter vd6 dc = $&level
  let level = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vd5 dc = $&level
  let level = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vd4 dc = $&level
  let level = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vd3 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vd2 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vd1 dc = $&level
  let level = supply * (code - 2 * floor(code / 2))
  alter vd0 dc = $&level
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
