* kirtrim OTA: open-loop DC gain at full scale, sourcing the ladder's current

.include $ROOT/build/netlist/replica.spice
.include $ROOT/build/netlist/bias.spice

* supply, reference current and reference voltage, as in the ladder bench
vdd vdd 0 {vdd}
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* IBP from the bias block's schematic, with the replica closing its VG loop
xreplica 0 vg vc iref replica
xbias vdd 0 iref vg vc vd ibp bias
xwvg vg 0 cparasitic c=120f
xwvc vc 0 cparasitic c=120f

* The OTA as in the DAC: INP at VREF, OUT sourcing the code 255 current into the ladder through
* R_fb (255/256 of IREF) into the 10 pF load. A servo holds OUT at VREF + 255 LSB of 2.0 mV: at DC
* INN is VREF plus 1000 times OUT's error, through 1 GOhm and 1 kF, so OUT sits within the OTA's
* systematic offset / 1000 of its target. The servo loop closes near 1 uHz (the OTA's gain times
* 1000 over 2 pi 1e12 s), and the OTA's first pole lies near 300 Hz, so at 0.1 Hz INN is held and
* the source on INP sees the open loop within 0.01 dB.
vinp inp 0 dc {vref} ac 1
xdut vdd 0 inp inn out ibp ota
iload out 0 {iref * 255 / 256}
cload out 0 {cload}
eservo servo 0 vol='{vref} + 1000 * (v(out) - {vref} - 255 * 2.0m)'
rservo servo inn 1g
cservo inn 0 1k

.control
set numdgt=12
echo "kirtrim step: operating point at full scale"
op
let vo = v(out)
let vy = v(xdut.y)
let offset = (v(inn) - v(inp)) * 1000
echo "OUT $&vo V, first-stage output Y $&vy V, INN - INP $&offset mV"
echo "out_v = $&vo"
echo "kirtrim step: open loop at 0.1 Hz"
ac lin 1 0.1 0.1
let gain = db(mag(v(out)))
let g0 = gain
echo "gain_db = $&g0"
.endc
.end
