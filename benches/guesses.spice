* kirtrim operating point guesses

* Every op of a sweep starts afresh, and from scratch ngspice needs dynamic gmin stepping, about
* 900 Newton iterations at one code. Held near their values by these nodesets, the main nets of
* the DAC solve in about 100 at any code. The first operating point is solved from scratch at the
* deck's first code, its nets are copied into the guesses and the circuit is reset; signoff keeps
* the mismatch sample across the reset.
.param guess_iref=0 guess_out=0 guess_sum=0 guess_dump=0 guess_vg=0 guess_vc=0 guess_vd=0 guess_ibp=0
.nodeset v(iref)={guess_iref} v(out)={guess_out} v(xdut.sum)={guess_sum} v(xdut.dump)={guess_dump}
+ v(xdut.vg)={guess_vg} v(xdut.vc)={guess_vc} v(xdut.vd)={guess_vd} v(xdut.ibp)={guess_ibp}

.control
echo "kirtrim step: guesses"
op
let guess = v(iref)
alterparam guess_iref = $&guess
let guess = v(out)
alterparam guess_out = $&guess
let guess = v(xdut.sum)
alterparam guess_sum = $&guess
let guess = v(xdut.dump)
alterparam guess_dump = $&guess
let guess = v(xdut.vg)
alterparam guess_vg = $&guess
let guess = v(xdut.vc)
alterparam guess_vc = $&guess
let guess = v(xdut.vd)
alterparam guess_vd = $&guess
let guess = v(xdut.ibp)
alterparam guess_ibp = $&guess
reset
setplot const
destroy all
.endc
