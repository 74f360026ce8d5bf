* kirtrim supply current at code 255

.param code_from=255 code_to=255 t_step=1u vdd_start={vdd} t_ramp=1u iref_scale=1 t_iref=1
.include $ROOT/benches/stimulus.spice

* currents converged to 0.1 nA, outside the varactor model's slow windows
.include $ROOT/benches/transient_options.spice

.control
* IREF is fed from the supply node, so i(vdd) carries both
echo "kirtrim step: initial operating point of the transient"
tran 10n 20u
wrdata reference_pin.txt v(iref) v(vdd)
meas tran supply_avg avg i(vdd) from=10u to=20u
let current_ua = -supply_avg * 1e6
print current_ua
.endc
.end
