* kirtrim bench stimulus through the trim register

* Each deck sets vdd_start and t_ramp (the supply ramp) and iref_scale and t_iref (a reference
* current step), code_preset and v(preset), and drives the register's pins sck, sdi, load and
* rst_n from 0 to {vdd}.
.func bitof(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
.param vdd_logic=0.5

* supply, ramped from vdd_start
vdd vdd 0 dc {vdd} pwl(0 {vdd_start} 1n {vdd_start} {t_ramp} {vdd})

* reference current from a mirror on VDD, stepped at t_iref
.include $ROOT/benches/reference_current.spice
xiref vdd iref iref_level reference_current
viref_level iref_level 0 dc 1 pwl(0 1 {t_iref} 1 {t_iref + 20n} {iref_scale})

* reference voltage through 1 kOhm
vrefsrc vrefsrc 0 dc {vref} ac 0
rref vrefsrc vref 1k

* register inputs at half the supply
ainputs [sck sdi load rst_n] [sck_in sdi_in load_in rst_n_in] input_threshold
.model input_threshold adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n

* Hold the inputs unknown until VDD reaches vdd_logic. Icarus starts every input at 0, so an
* RST_N held low from power-up would otherwise never give the asynchronous reset its edge.
asupply [vdd] [supply_ok] supply_sense
.model supply_sense adc_bridge in_low=-1 in_high={vdd_logic} rise_delay=0.1n fall_delay=0.1n
abuffer_sck sck_in supply_ok sck_d input_buffer
abuffer_sdi sdi_in supply_ok sdi_d input_buffer
abuffer_load load_in supply_ok load_d input_buffer
abuffer_rst rst_n_in supply_ok rst_n_d input_buffer
.model input_buffer d_tristate delay=0.1n

* trim register in Icarus, built by make rtl
areg [sck_d sdi_d load_d rst_n_d] [sdo q7 q6 q5 q4 q3 q2 q1 q0] kirtrim_reg
.model kirtrim_reg d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kirtrim_reg.vvp"] delay=0.3n

* code bits as levels from 0 to 1
aoutputs [q7 q6 q5 q4 q3 q2 q1 q0] [l7 l6 l5 l4 l3 l2 l1 l0] output_level
.model output_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n

* The register is logic on VDD, so its outputs are scaled by the supply and follow the ramp. A
* fixed bridge level would hold D above VDD while the supply is still low. While v(preset) is 1
* the bits hold code_preset instead, so that a transient can start from the operating point at
* that code rather than from the register's state before its reset.
bd7 d7s 0 v = v(vdd) * (v(preset) * bitof(code_preset, 128) + (1 - v(preset)) * v(l7))
bd6 d6s 0 v = v(vdd) * (v(preset) * bitof(code_preset, 64) + (1 - v(preset)) * v(l6))
bd5 d5s 0 v = v(vdd) * (v(preset) * bitof(code_preset, 32) + (1 - v(preset)) * v(l5))
bd4 d4s 0 v = v(vdd) * (v(preset) * bitof(code_preset, 16) + (1 - v(preset)) * v(l4))
bd3 d3s 0 v = v(vdd) * (v(preset) * bitof(code_preset, 8) + (1 - v(preset)) * v(l3))
bd2 d2s 0 v = v(vdd) * (v(preset) * bitof(code_preset, 4) + (1 - v(preset)) * v(l2))
bd1 d1s 0 v = v(vdd) * (v(preset) * bitof(code_preset, 2) + (1 - v(preset)) * v(l1))
bd0 d0s 0 v = v(vdd) * (v(preset) * bitof(code_preset, 1) + (1 - v(preset)) * v(l0))
rd7 d7s d7 2k
rd6 d6s d6 2k
rd5 d5s d5 2k
rd4 d4s d4 2k
rd3 d3s d3 2k
rd2 d2s d2 2k
rd1 d1s d1 2k
rd0 d0s d0 2k

* the DAC and its load
xdut vdd 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim
cload out 0 {cload}
