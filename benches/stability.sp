* kirtrim loop stability at every code

* The loop gains come from closed-loop responses, so no loop is opened. The OTA follows VREF
* at SUM, G = v(sum)/v(vref) = L/(1+L); the dump follower follows SUM at DUMP, in the same run;
* the VG loop turns IREF into VG, G = H/H(0) with H = v(vg)/i(iref). The post solves L = G/(1-G).

.include $ROOT/spice/kirtrim.spice
.param code_from=0 code_to=0 t_step=1u vdd_start={vdd} t_ramp=1u iref_scale=1 t_iref=1
.include $ROOT/benches/stimulus.spice

.control
set appendwrite
let supply = @vdd[dc]
let code = 0
while code < 256
  let level = supply * (floor(code / 128) - 2 * floor(code / 256))
  alter vd7 dc = $&level
  let level = supply * (floor(code / 64) - 2 * floor(code / 128))
  alter vd6 dc = $&level
  let level = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vd5 dc = $&level
  let level = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vd4 dc = $&level
  let level = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vd3 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vd2 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vd1 dc = $&level
  let level = supply * (code - 2 * floor(code / 2))
  alter vd0 dc = $&level

  * OTA and dump follower, driven from VREF
  alter vrefsrc acmag = 1
  alter iref_ac acmag = 0
  echo "kirtrim step: code $&code, OTA and dump follower AC"
  ac dec 10 1 100meg
  let ota = v(xdut.sum) / v(vref)
  let dump = v(xdut.dump) / v(xdut.sum)
  wrdata stability_ota.txt ota
  wrdata stability_dump.txt dump

  * VG loop, driven from IREF
  alter vrefsrc acmag = 0
  alter iref_ac acmag = 1
  echo "kirtrim step: code $&code, VG loop AC"
  ac dec 10 1 100meg
  let vg = v(xdut.vg)
  wrdata stability_vg.txt vg

  * Drop this code's plots, which would otherwise hold every node of 512 AC sweeps in memory
  setplot const
  let code = code + 1
  destroy all
end
.endc
.end
