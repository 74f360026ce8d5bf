* kirtrim bench reference current

* A mirror on the chip's VDD sources the reference, so it cannot lift the IREF pin above VDD. The
* source gives v(level) times {iref}, with 100 MOhm of output resistance, while the pin has
* headroom, within 12 ppm at 0.30 V. The tanh factor takes it to no current as V(IREF) reaches
* V(VDD), and past that point the mirror conducts backwards like a MOS in its linear region.
* v(level) of 0 is a reference that is absent, with no current through the 100 MOhm either.
.subckt reference_current vdd iref level
bsource vdd iref i = v(level) * ({iref} + (v(vdd) - v(iref)) / 100meg) * tanh((v(vdd) - v(iref)) / 50m)
.ends reference_current
