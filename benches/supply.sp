* kirtrim supply current at code 255

.include $ROOT/spice/kirtrim.spice
.param code_from=255 code_to=255 t_step=1u vdd_start={vdd} t_ramp=1u iref_scale=1 t_iref=1
.include $ROOT/benches/stimulus.spice

* The kit's hv varactor model on the IREF node has narrow windows of gate bias where a
* transient's Newton iterations converge only once currents are allowed 0.1 nA, and a transient
* that lands in one cuts its time step again and again (design failures, "Slow transients from
* the varactor model"). 0.1 nA moves OUT by 6 uV through the 64 kOhm feedback resistor.
.options abstol=1e-10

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
