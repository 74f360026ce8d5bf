* kirtrim output noise at code 128

.param code_from=128 code_to=128 t_step=1u vdd_start={vdd} t_ramp=1u iref_scale=1 t_iref=1m
.include $ROOT/benches/stimulus.spice

.control
alter vrefsrc acmag = 1
echo "kirtrim step: operating point at code 128"
op
print v(out)

* integrate 1 Hz to 100 kHz
echo "kirtrim step: noise at code 128"
noise v(out) vrefsrc dec 20 1 100k 1

* keep the spectrum for the datasheet
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms

* device totals for the post
set numdgt=8
print all > noise_totals.txt
.endc
.end
