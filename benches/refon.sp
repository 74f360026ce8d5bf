* kirtrim reference after the supply, a reference interruption and a supply dip

.param vdd_start=0 t_ramp=10u iref_scale=1 t_iref=1
.param t_reset=12u t_edge=1n code_preset=128
.include $ROOT/benches/register.spice

* currents converged to 0.1 nA, outside the varactor model's slow windows
.include $ROOT/benches/transient_options.spice

* Events 150 us apart, so that a recovery of up to 100 us still ends in a settled window.
* The chip's global bias switches the reference with 1 us edges, and the supply dip has
* 0.5 us edges.
.param t_reference_edge=1u t_supply_edge=0.5u t_window=150u
.param t_on={t_ramp + 30u}
.param t_off={t_on + t_window}
.param t_restore={t_off + t_reference_edge + 10u}
.param t_dip={t_restore + t_window}
.param t_back={t_dip + t_supply_edge + 2u}
.param t_stop={t_back + t_window}
.param v_dip=0.80
.csparam supply_level={vdd}
.csparam dip_level={v_dip}
.csparam ramp_end={t_ramp}
.csparam reference_on={t_on}
.csparam reference_off={t_off}
.csparam reference_restored={t_restore}
.csparam dip_start={t_dip}
.csparam supply_back={t_back}
.csparam run_end={t_stop}
.csparam reference_edge={t_reference_edge}
.csparam supply_edge={t_supply_edge}

* feedback resistor forced by IREF, for the ideal LSB
.include $ROOT/build/netlist/feedback.spice
xfbcopy rfout rfsum 0 feedback
irf 0 rfout {iref}
vrfsum rfsum 0 {vref}

* register in reset through the ramp, its serial port idle
vpreset preset 0 dc 0
vsck sck 0 dc 0
vsdi sdi 0 dc 0
vload load 0 dc 0
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset + t_edge} {vdd})

.control
set numdgt=10

* Keep the time-step control of the other benches. XSPICE lowers trtol to 1 once a code
* model is in the circuit.
set xtrtol=7

* Replace the ramp and the reference step of the register stimulus. The reference starts
* absent, with v(iref_level) at 0 so that not even its 100 MOhm conducts. The post fails when
* v(vdd) or v(iref_level) does not follow these events, so an alter that did not take hold
* cannot pass.
let reference_low = reference_off + reference_edge
let reference_high = reference_restored + reference_edge
let dip_low = dip_start + supply_edge
let supply_high = supply_back + supply_edge
let on_high = reference_on + reference_edge
alter @vdd[pwl] = [ 0 0 1e-9 0 $&ramp_end $&supply_level $&dip_start $&supply_level $&dip_low $&dip_level $&supply_back $&dip_level $&supply_high $&supply_level ]
alter @viref_level[pwl] = [ 0 0 $&reference_on 0 $&on_high 1 $&reference_off 1 $&reference_low 0 $&reference_restored 0 $&reference_high 1 ]

* IREF is fed from the vdd node, so i(vdd) carries it
save out xdut.vg vdd#branch iref vdd iref_level rfout rfsum
echo "kirtrim step: initial operating point of the transient"
tran 10n $&run_end 0 100n
let idd = -i(vdd)
wrdata refon.txt v(out) idd v(vdd) v(iref_level) v(xdut.vg)
wrdata reference_pin.txt v(iref) v(vdd)

* LSB and VREF from the feedback copy
let lsb = (v(rfout)[0] - v(rfsum)[0]) / 256
let vref_level = v(rfsum)[0]
print lsb vref_level supply_level dip_level > refon_reference.txt
print reference_on reference_off reference_restored dip_start supply_back run_end >> refon_reference.txt
.endc
.end
