* kirtrim dump follower: DUMP against SUM over the dumped current

.include $ROOT/build/netlist/replica.spice
.include $ROOT/build/netlist/bias.spice

* supply, reference current and reference voltage, as in the ladder bench
vdd vdd 0 {vdd}
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* VD from the bias block's schematic, with the replica closing its VG loop
xreplica 0 vg vc iref replica
xbias vdd 0 iref vg vc vd ibp bias
xwvg vg 0 cparasitic c=120f
xwvc vc 0 cparasitic c=120f

* SUM held at VREF, and the dumped current drawn out of DUMP to ground, as the core's cascodes
* draw it through the dump switches: 0 to 8 uA over the codes
vsum sum 0 {vref}
idump dump 0 0
xdut vdd 0 vg vd sum dump dump

.csparam irefc={iref}

.control
set numdgt=12
let worst = 0
let share = 0
foreach step 0 1 2 3 4 5 6 7 8
  let idrawn = $step / 8 * irefc
  alter idump dc = $&idrawn
  echo "kirtrim step: $step of 8 eighths of IREF"
  op
  let offset = abs(v(dump) - v(sum)) * 1000
  let iua = idrawn * 1e6
  echo "dumped $&iua uA: DUMP - SUM $&offset mV, VD $&v(vd) V"
  if offset > worst
    let worst = offset
  end
end
echo "vd_v = $&v(vd)"
echo "sum_dump_mv = $&worst"
.endc
.end
