* kirtrim bias alone: the IREF pin's headroom at the reference current

.include $ROOT/build/netlist/replica.spice
.include $ROOT/benches/reference_current.spice

* The bias closes the VG loop through the replica's schematic, its load, at {iref} from the
* bench's reference, whose compliance ends at VDD
vdd vdd 0 {vdd}
xiref vdd iref iref_level reference_current
viref_level iref_level 0 1
xreplica 0 vg vc iref replica
xbias vdd 0 iref vg vc vd ibp bias

.control
echo "kirtrim step: operating point at the reference current"
op
let headroom_v = v(vdd) - v(iref)
let iref_v = v(iref)
let vg_v = v(vg)
let vc_v = v(vc)
let p_v = v(xbias.p)
print headroom_v iref_v vg_v vc_v p_v
.endc
.end
