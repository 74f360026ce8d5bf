* kirtrim replica alone: its own noise at code 128, referred to OUT

.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/feedback.spice
.include $ROOT/benches/reference_current.spice

* The replica at the reference current, its VG loop closed by the bias block's schematic
vdd vdd 0 {vdd}
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
xreplica 0 vg vc iref replica
xbias vdd 0 iref vg vc vd ibp bias

* The input of the noise analysis: a test current into the IREF node, where the replica's drain
* current meets the reference, so that ngspice refers each generator to the IREF current
iac 0 iref dc 0 ac 1

* The feedback resistor of the corner, from its schematic forced by the reference current
ifb 0 rfout dc {iref}
vfbsum rfsum 0 0
xfb rfout rfsum 0 feedback

.control
echo "kirtrim step: operating point at the reference current"
op
let rfb_kohm = v(rfout) / i(vfbsum) / 1e3
let vg_v = v(vg)
print rfb_kohm vg_v
print rfb_kohm > replica_op.txt

* integrate 1 Hz to 100 kHz, as the whole DAC's noise bench does
echo "kirtrim step: noise of the replica"
noise v(vg) iac dec 20 1 100k 1
setplot noise1
wrdata replica_spectrum.txt onoise_spectrum inoise_spectrum
setplot noise2
set numdgt=8
print all > noise_totals.txt
.endc
.end
