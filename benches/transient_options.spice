* kirtrim transient options

* The kit's hv varactor model on the IREF node has narrow windows of gate bias where a
* transient's Newton iterations converge only once currents are allowed 0.1 nA, and a transient
* that lands in one cuts its time step again and again (design failures, "Slow transients from
* the varactor model"). 0.1 nA moves OUT by 6 uV through the 64 kOhm feedback resistor.
.options abstol=1e-10
