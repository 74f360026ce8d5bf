kirtrim datasheet
=================

kirtrim is an 8-bit threshold-trim DAC for the column discriminators of a pixel-detector readout chip, built from sg13_lv devices in IHP SG13G2. Every channel has its own DAC and its own trim register. The DAC adds code x 2.0 mV to a 0.40 V reference, so its output spans 0.40 V to 0.91 V into a 10 pF load, from a 1.08 V to 1.32 V supply at 0 C to 70 C. The code is written over a serial daisy chain and sits at mid-scale (128) after reset.

An NMOS M-2M ladder divides a copy of the 8 uA reference current into binary-weighted branch currents. A common-gate cascode on every branch holds its drain at the same voltage whatever the code. Each cascode drain is steered either to the summing node SUM or to a dump line that a follower holds at the voltage of SUM. A two-stage Miller OTA holds SUM at VREF, so the steered current flows through a 64 kOhm rhigh feedback resistor and sets the output. The amplifier is outside the division path, so its offset moves the output but not the ratio of the branch currents.

::

              .--------------------- dump (follows SUM) --DUMP--------------.
              |                                                              | dump switches (DN[k])
    IREF --> replica + bias --VG--> core: ladder -> cascodes -> switches --SUM--+-- feedback (64k rhigh || Cf) --.
               |          --VC-->            ^                                  |                               |
               |          --VD--> dump       |  DP[k], DN[k]                    '--> ota INN            OUT <---+--> OUT
               |                      drivers <-- D[7:0] <-- kirtrim_reg        VREF --> ota INP
               '--IBP---------------------------------------------------------------> ota bias

Ports
-----

=====  =========  =======================  ===========================================
Port   Direction  Level                    Function
=====  =========  =======================  ===========================================
VDD    supply     1.08 V to 1.32 V         analog supply, also the register's supply
VSS    ground     0 V                      ground and substrate
IREF   input      8 uA sunk, about 0.42 V  reference current
VREF   input      0.40 V                   output reference, drives a MOS gate only
SCK    input      0 or VDD                 shift clock of the trim register
SDI    input      0 or VDD                 serial data in, MSB first
SDO    output     0 or VDD                 serial data out, to the next channel's SDI
LOAD   input      0 or VDD                 loads the shifted word at the next SCK edge
RST_N  input      0 or VDD                 asynchronous reset to code 128, active low
OUT    output     VREF + code x LSB        threshold output, up to 10 pF
=====  =========  =======================  ===========================================

D[7:0] is internal, from the register to the DAC's drivers. The transistor netlist ``kirtrim`` (``spice/kirtrim.spice``) has D7 to D0 as ports so that a testbench can drive them directly, and the model keeps the same ports.

Transfer function
-----------------

The output at code N is

    OUT = VREF + N x IREF / 256 x R_fb

with R_fb the 64 kOhm feedback resistor. The LSB is 2.0 mV at typical. The ladder sets the ratio of the steps and the feedback resistor sets their size, so the full scale follows the rhigh sheet resistance and its temperature coefficient (about -2300 ppm/K). The gain error row holds the steered current against IREF x R_fb at every corner, with R_fb measured in the same run.

Trim register
-------------

Each channel holds its code in kirtrim_reg, a register of 16 flip-flops written in SystemVerilog (``rtl/kirtrim_reg.sv``). An 8-bit shift register takes the serial data on SCK, and an 8-bit code register drives D[7:0], the inputs of the DAC's switch drivers. The register is placed and routed with the stock OpenROAD flow for IHP SG13G2 at an SCK period of 25 ns (40 MHz). It has 58 cells with 1,301 um2 of cell area, on a die of 104 um x 104 um that is mostly the power ring.

Function
~~~~~~~~

While LOAD is low, every rising SCK edge shifts SDI into bit 0 and moves every bit of the shift register up by one. You send a word MSB first, so after eight edges its first bit is in bit 7 and drives SDO.

A rising SCK edge with LOAD high copies the shift register into D, and the DAC output moves to the new code. The shift register holds while LOAD is high, so D takes exactly the eight bits shifted before the load edge, and you can keep LOAD high for more than one edge.

To set code 127, for example, hold LOAD low and give eight SCK edges with SDI at 0, 1, 1, 1, 1, 1, 1, 1, then raise LOAD for one more edge.

RST_N low clears the shift register and sets D to 128, the middle of the range, without an SCK edge. SCK edges are ignored while RST_N is low. RST_N must be released within the recovery and removal limits below, because the flow times its release against SCK.

Daisy chain
^^^^^^^^^^^

Registers are chained by connecting each SDO to the next register's SDI, with SCK, LOAD and RST_N shared. For N registers you shift 8 x N bits, the word of the last register first, and one load edge updates every channel at once. SDO changes after the rising edge and the register's hold time is negative, so the chain needs no delay cell. At the fast corner the SCK of the next register may arrive up to 0.49 ns later than that of the register before it, which is the shortest SCK to SDO delay (0.299 ns) less the SDI hold time (-0.196 ns).

Timing
~~~~~~

The figures hold at the register's pins and are taken at the cell library's slow corner (1.08 V, 125 C) and fast corner (1.32 V, -40 C), which contain the DAC's supply and temperature range. They include the 5 % on-chip derate and the clock uncertainty of the constraints (0.25 ns for setup, 0.05 ns for hold), with each output loaded by 20 fF and each input driven by an sg13g2_buf_2. A negative hold or removal time means that the input may change that long before the SCK edge.

==============================  ==================  ==================
Parameter                       Slow                Fast
==============================  ==================  ==================
SCK period                      25 ns               25 ns
SDI setup before SCK rise       1.09 ns             0.59 ns
SDI hold after SCK rise         -0.53 ns            -0.20 ns
LOAD setup before SCK rise      1.63 ns             0.81 ns
LOAD hold after SCK rise        -0.57 ns            -0.21 ns
RST_N recovery before SCK rise  1.46 ns             0.74 ns
RST_N removal after SCK rise    -0.64 ns            -0.23 ns
SCK rise to SDO                 0.73 ns to 0.83 ns  0.30 ns to 0.34 ns
SCK rise to D[7:0]              0.71 ns to 0.84 ns  0.29 ns to 0.34 ns
==============================  ==================  ==================

The SCK period is the one the flow was timed at, and a shorter period is not covered. The other figures come from the flow's port timing report, which the flow bench printed in the CI run named under Electrical characteristics.

The constraints give the blocks around the register 10 ns after each SCK edge to drive SDI, LOAD and the release of RST_N, and expect SDO and D to be valid 10 ns after the edge. The routed register meets these budgets with the margins below.

Verification
~~~~~~~~~~~~

================  ========  =====  ====================================================
Row               Result    Limit  Where
================  ========  =====  ====================================================
logic_failures    0         0      logic bench
logic_unknowns    0         0      logic bench
flow_violations   0         0      flow bench
flow_setup_slack  8.91 ns   0 ns   flow bench, slow corner, at D[7]
flow_hold_slack   0.13 ns   0 ns   flow bench, fast corner, shift register bit 7 to D[7]
flow_period       25 ns     25 ns  flow bench
flow_derate       5 %       5 %    flow bench
================  ========  =====  ====================================================

The figures come from the CI run named under Electrical characteristics. The logic bench runs two chained registers in Icarus against a reference model inside the testbench. In that run it gave 16,936 SCK edges, 210 asynchronous resets (some in the middle of a word and some with LOAD high) and 34,714 comparisons of D and SDO, one after every SCK edge and every reset edge. It counts every output that is unknown after the first reset.

The flow bench runs the flow afresh from the RTL, which took 71 s on two cores in that run, and reads its reports. Its violations add up the detailed router's DRC, the antenna check after routing, the slew, capacitance and fanout limits of the final timing, and the kit's minimal KLayout deck on the GDS. The deck runs without its density rules, because they judge the fill of the whole chip over 800 um windows, which a block of this size cannot show.

You can run the two benches with ``make logic`` and ``make flow``. ``make flow`` leaves the flow's work folder in ``build/flow``.

Electrical characteristics
--------------------------

The characteristics are signed off at four corners. slow and fast are the ends of the supply and temperature range with the MOS corner that is worst there, and rhigh takes the rhigh resistor to its wcs corner, which gives the largest full scale and the most resistor noise.

======  ===  ===  ===  =======  ===========
Corner  MOS  res  cap  VDD (V)  Temperature
======  ===  ===  ===  =======  ===========
tt      tt   typ  typ  1.20     27 C
slow    ss   typ  wcs  1.08     0 C
fast    ff   bcs  bcs  1.32     70 C
rhigh   tt   wcs  wcs  1.20     27 C
======  ===  ===  ===  =======  ===========

Every figure is simulated with VREF at 0.40 V through 1 kOhm, IREF at 8 uA with 100 MOhm in parallel from a source on VDD that gives no current once the IREF pin reaches VDD, the code driven through 2 kOhm with 0.2 ns edges, and 10 pF on OUT. In the startup and settling runs the code comes from the trim register, simulated in Icarus through ngspice's d_cosim, with its outputs at VDD level driving the same 2 kOhm. The whole DAC is simulated from its extracted layout with wiring capacitance, which the Netlist column says. The mismatch row uses 20 fixed seeds at tt. The model row compares the behavioural model with the transistors, and the logic and flow rows come from Icarus and from the OpenROAD flow at the cell library's own corners.

.. results: written by scripts/results.py, do not edit

Figures from ``signoff run on each configuration in signoff/, from .ci/run on a clean clone (15 min 32 s)`` on 2026-12-25, on the tree after commit 3d99f41.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Row
     - Limit
     - tt
     - slow
     - fast
     - rhigh
     - Netlist
     - Status
   * - Maximum \|DNL\| over all 256 codes, extracted core
     - dnl
     - ≤ 0.5 LSB
     - 0.08417
     - 0.03807
     - 0.2616
     - 0.08419
     - extracted DAC
     - met
   * - Maximum endpoint \|INL\| over all 256 codes, extracted core
     - inl
     - ≤ 0.75 LSB
     - 0.04568
     - 0.0323
     - 0.1431
     - 0.04666
     - extracted DAC
     - met
   * - Worst \|DNL\| over 20 mismatch seeds at typical, untrimmed, extracted core
     - dnl_mismatch
     - ≤ 0.9 LSB
     - 0.3536 (20 seeds)
     - 
     - 
     - 
     - extracted DAC
     - met
   * - Stretch: worst \|DNL\| over 20 mismatch seeds at typical
     - dnl_mismatch_stretch
     - ≤ 0.5 LSB
     - 0.3536 (20 seeds)
     - 
     - 
     - 
     - extracted DAC
     - stretch, met
   * - Endpoint LSB, (V(255) - V(0)) / 255, at typical
     - lsb_typ
     - ≥ 1.94 and ≤ 2.06 mV
     - 1.998
     - 
     - 
     - 
     - extracted DAC
     - met
   * - \|Endpoint full scale / (255/256 x IREF x measured Rfb) - 1\|, at every corner
     - gain_error
     - ≤ 3 %
     - 0.06008
     - 0.2268
     - 0.07091
     - 0.0537
     - extracted DAC
     - met
   * - Output noise at code 128, 1 Hz to 100 kHz
     - noise
     - ≤ 120 uVrms
     - 31.51
     - 31.11
     - 30.21
     - 34.49
     - extracted DAC
     - met
   * - Stretch: output noise at code 128, 1 Hz to 100 kHz
     - noise_stretch
     - ≤ 60 uVrms
     - 31.51
     - 31.11
     - 30.21
     - 34.49
     - extracted DAC
     - stretch, met
   * - Code 127 to 128 step, settled to 0.5 LSB, 10 pF load, extracted core
     - settle
     - ≤ 10 us
     - 0.1868
     - 0.116
     - 0.2221
     - 0.194
     - extracted DAC
     - met
   * - OTA loop phase margin, worst over all 256 codes
     - phase_margin
     - ≥ 55 deg
     - 67.7
     - 67.24
     - 62.45
     - 67.21
     - extracted DAC
     - met
   * - Supply ramp to output within 0.5 LSB of its final value, code 128
     - startup
     - ≤ 100 us
     - 14.83
     - 17.6
     - 13.84
     - 14.92
     - extracted DAC
     - met
   * - Current from VDD and IREF at code 255, from a transient
     - supply_current
     - ≤ 80 uA
     - 51.07
     - 
     - 
     - 
     - extracted DAC
     - met
   * - Verilog-A model against transistors, worst over all 256 codes
     - model_agreement
     - ≤ 0.2 LSB
     - 0.01416
     - 
     - 
     - 
     - model against the extracted DAC
     - met
   * - Self-checking register bench, mismatches
     - logic_failures
     - ≤ 0
     - 0
     - 
     - 
     - 
     - RTL in Icarus
     - met
   * - Outputs unknown after reset
     - logic_unknowns
     - ≤ 0
     - 0
     - 
     - 
     - 
     - RTL in Icarus
     - met
   * - Routing, DRC and antenna violations of the routed register
     - flow_violations
     - ≤ 0
     - 0
     - 
     - 
     - 
     - routed register, OpenROAD
     - met
   * - Worst setup slack at the slow and fast corners, 5% derate
     - flow_setup_slack
     - ≥ 0 ns
     - 8.91
     - 
     - 
     - 
     - routed register, OpenROAD
     - met
   * - Worst hold slack at the slow and fast corners, 5% derate
     - flow_hold_slack
     - ≥ 0 ns
     - 0.13
     - 
     - 
     - 
     - routed register, OpenROAD
     - met
   * - Shift-clock period used in the flow
     - flow_period
     - ≤ 25 ns
     - 25
     - 
     - 
     - 
     - routed register, OpenROAD
     - met
   * - Timing derate applied in the flow
     - flow_derate
     - ≥ 5 %
     - 5
     - 
     - 
     - 
     - routed register, OpenROAD
     - met
   * - VG follower loop phase margin, worst over all 256 codes
     - vg_loop_margin
     - ≥ 55 deg
     - 67.7
     - 67.24
     - 63.46
     - 67.21
     - extracted DAC
     - met
   * - Smallest VDD - V(IREF) at the IREF pin over all 256 codes, the reference source's headroom
     - iref_headroom
     - ≥ 0.3 V
     - 0.7844
     - 0.6324
     - 0.9231
     - 0.7844
     - extracted DAC
     - met
   * - Longest time from the reference switched on, the reference restored or the supply back from a 0.80 V dip to OUT within 0.5 LSB of its final value
     - refon
     - ≤ 100 us
     - 7.839
     - 9.145
     - 8.561
     - 7.902
     - extracted DAC
     - met
   * - Supply rejection from VDD to OUT, worst over codes 0, 128 and 255 from 1 Hz to 100 kHz (aim 40 dB)
     - psrr
     - ≥ 30 dB
     - 37.89
     - 31.08
     - 41
     - 36.14
     - extracted DAC
     - met
   * - VDD - V(IREF) at the reference current, the reference source's headroom, with the replica's schematic as the bias's load
     - bias_iref_headroom
     - ≥ 0.3 V
     - 0.7845
     - 0.6324
     - 0.9236
     - 0.7845
     - extracted bias
     - met
   * - Maximum \|DNL\| of the current steered into SUM over all 256 codes, extracted core, SUM and DUMP held at VREF
     - core_dnl
     - ≤ 0.5 LSB
     - 0.083
     - 0.0369
     - 0.2601
     - 0.083
     - extracted core
     - met
   * - DNL of the 127 to 128 step, the MSB transition, against the end-point LSB, whole extracted DAC
     - midscale_dnl
     - ≤ 0.5 LSB
     - 0.08418
     - 0.03807
     - 0.2616
     - 0.08419
     - extracted DAC
     - met
   * - Largest spread between the bits of the times at which DP, or DN, crosses VDD/2, for either edge of the code, each output loaded by one switch gate of the core
     - drivers_skew
     - ≤ 0.2 ns
     - 0.02433
     - 0.03162
     - 0.02027
     - 0.02433
     - extracted drivers
     - met
   * - Largest \|V(DUMP) - V(SUM)\| with SUM at VREF and 0 to 8 uA drawn out of DUMP in 1 uA steps, VD from the bias schematic
     - dump_follow
     - ≤ 20 mV
     - 4.263
     - 3.87
     - 5.042
     - 4.263
     - extracted dump
     - met
   * - Capacitance that the drawn leaf adds on SUM over its schematic, OUT at AC ground, at 1 MHz
     - feedback_sum_wiring
     - ≤ 50 fF
     - 5.002
     - 5.002
     - 5.002
     - 5.002
     - extracted feedback
     - met
   * - Open-loop DC gain (at 0.1 Hz) at OUT = VREF + 255 LSB while sourcing 255/256 of IREF, IBP from the bias schematic
     - ota_gain
     - ≥ 70 dB
     - 75.21
     - 71.81
     - 74.68
     - 75.21
     - extracted ota
     - met
   * - The replica's own noise, 1 Hz to 100 kHz, as its drain-current noise (referred to the IREF current through the VG loop that the bias schematic closes) times R_fb / 2, the share that reaches OUT at code 128 through half of a ladder of the replica's aspect ratio
     - replica_noise
     - ≤ 12 uVrms
     - 9.575
     - 10.1
     - 6.552
     - 11.96
     - extracted replica
     - met
   * - DNL of copy B's 127 to 128 step against IREF x R_fb / 256, inside the extracted tile of five copies
     - tile_midscale_dnl
     - ≤ 0.5 LSB
     - 0.08352
     - 0.03571
     - 0.2607
     - 0.0836
     - extracted kirtrim_tile
     - met

.. end of results

.. figure:: datasheet_transfer.png

   Transfer curve, DNL and INL at tt with the extracted core.

.. figure:: datasheet_mismatch.png

   DNL of each of the 20 mismatch samples at tt, and the worst \|DNL\| of each sample against the 0.9 LSB limit.

.. figure:: datasheet_noise.png

   Output noise density at code 128 at tt, from ``.noise``.

.. figure:: datasheet_step.png

   Output at the load edge of the code 127 to 128 step at tt, with the register driving the code.

.. figure:: datasheet_loop.png

   OTA loop gain and phase at tt at the code with the least phase margin. The red line marks the 55 degree limit.

Supply rejection
----------------

Ripple on VDD reaches OUT by two paths. The bias sets the ladder current from the reference, and its VG loop corrects the ripple that reaches the ladder's gate and cascode lines up to about 10 kHz. Above that frequency the ripple left on those lines reaches OUT in proportion to the code, so the rejection is lowest at code 255. The OTA adds a path that is about the same at every code. The level-shift PMOS of the bias sits in an n-well of its own tied to its source and takes its current from a PMOS source referenced to VDD, so VDD moves the VG line only through that source's output resistance.

The psrr row asks 30 dB or more from 1 Hz to 100 kHz at codes 0, 128 and 255 at every corner, with 40 dB as the aim. The figure and table below come from the CI run named under Electrical characteristics. The lowest figure is 31.1 dB, at code 255, 100 kHz and slow. There, 10 mV of ripple at 100 kHz moves the threshold by about 0.28 mV (0.14 LSB).

Ripple on the DAC's own VSS, measured against the ground of VREF and of the reference, is rejected less (psrr_vss_db, 22 dB to 23 dB over the corners, lowest at 100 kHz). Return the DAC's VSS to the ground of VREF and of the reference with a low impedance.

``make psrr-paths`` drives the VDD of each leaf from a source of its own on the schematics. At 100 kHz the bias, dump and OTA paths alone each give 11 dB to 45 dB, but they largely cancel, because the bias's IBP and VD lines follow VDD into the OTA and the dump follower. The drivers and the reference add 1 % or less each. The Crossing runs document gives the rejection at every crossing.

.. figure:: datasheet_psrr.png

   Rejection from VDD to OUT at code 255 at the four corners. The red line marks the 30 dB of the psrr row.

.. include:: datasheet_psrr.rst

Spread from channel to channel
------------------------------

Every column's threshold is trimmed, so what you trim against is the DAC's own offset and LSB from channel to channel, and their drift. The offset is OUT at code 0 less VREF, which the linearity bench prints as offset_mv beside lsb_mv. The first table gives both at each corner without mismatch, and the second their mean, standard deviation and worst over the 20 mismatch samples at tt. ``make datasheet RUN=... LABEL=...`` writes both tables from a whole signoff run.

.. include:: datasheet_spreads.rst

With a fixed IREF the LSB follows the rhigh feedback resistor, -2317 ppm/K to -2319 ppm/K between 0 C and 70 C at every res corner, so it moves by 16 % over the temperature range and spans 1.356 mV to 2.656 mV over the res corners and temperatures (Crossing runs, LSB temperature coefficient). If your chip makes IREF by forcing a fixed voltage across a rhigh resistor, the LSB is set by the ratio of two rhigh resistors instead. In ``make tracking``, with 0.512 V across a rhigh resistor drawn like the feedback resistor, the LSB stayed within 1.992 mV to 2.004 mV at every res corner from 0 C to 70 C (-30 to -34 ppm/K), and the offset moved from 0.40 mV to 0.68 mV with the reference current (Behavioural model document, LSB with a reference from a rhigh resistor).

Operating limit with rhigh at wcs
---------------------------------

With rhigh at its wcs corner the feedback resistor, and with it the full scale, is at its largest. At 1.08 V and 0 C the full scale (about 1.078 V) is more than the OTA output can swing below VDD, so the top codes clip at every MOS corner. The table gives the highest code N that meets the INL limit of 0.75 LSB over codes 0 to N, for each supply and temperature run at res wcs. Codes 0 to N can be used there, and N is 255 where the whole range can be used.

=======  ===========  ===========  ===========  ======================
VDD (V)  Temperature  N, MOS ss    N, MOS tt    N, MOS ff
=======  ===========  ===========  ===========  ======================
1.08     0 C          250          249          249
1.08     27 C         255          255          255
1.08     70 C         255          255          255
1.20     0 C                       255
1.20     27 C                      255
1.32     70 C                                   255
=======  ===========  ===========  ===========  ======================

At 1.08 V and 0 C the output at code N is 1.059 V to 1.060 V, 20 mV to 21 mV below VDD. Each combination missing from the table has a higher supply or temperature than a run that reached code 255, and the MOS corner moved N by one code at most in the runs at 1.08 V and 0 C.

The figures come from the crossing runs of ``make crossings`` on commit e13167e, which simulate the linearity bench at each combination with the same netlists as the characteristics above. At every other supply and temperature of the range the whole range meets INL. If your chip can see 1.08 V at 0 C with a high rhigh sheet resistance, keep the thresholds at or below code 249, or supply the DAC from 1.20 V.

Supply rejection needs more room below VDD than INL does. At res wcs and 1.08 V the psrr row's 30 dB holds up to code 224 at 27 C (232 at ff) and up to code 240 at 70 C (248 at tt and ff), where OUT is 0.12 V to 0.14 V below VDD, and codes 0 and 128 keep 35 dB or more at every temperature. Above those codes the OTA's PMOS load leaves saturation and the rejection at 100 kHz falls to 13 dB to 14 dB at code 255 and 27 C. The figures come from the crossing runs of ``make crossings`` on commit e13167e and from copies of their psrr decks at codes 176 to 248, run in ngspice outside the sign-off. If your thresholds sit in the top codes at res wcs, supply the DAC from 1.20 V, where the crossings keep 34.6 dB or more.

Power-up
--------

The register is reset while RST_N is low, and the DAC then runs at code 128. The reference current pulls the IREF node up. A start-up transistor that conducts only while IREF is near VDD lifts the gate of the VG follower, a PMOS follower then holds that gate one PMOS Vgs above IREF, and the VG follower drives VG. The benches take IREF from a source on VDD, as a mirror on the chip's VDD gives it, so the IREF pin never rises above VDD: iref_over_vdd_mv, the most that V(IREF) passes V(VDD) by, is 0.000 mV at every corner. During a supply ramp from 0 V to VDD in 10 us with RST_N low, OUT rises above its final value before it settles. The table gives the figures of the startup bench in the CI run named under Electrical characteristics, with the ramp starting at 0 us.

===================================  ========  ========  ========  ========
Figure                               tt        slow      fast      rhigh
===================================  ========  ========  ========  ========
OUT within 0.5 LSB of code 128       14.8 us   17.6 us   13.8 us   14.9 us
OUT peak                             0.854 V   0.806 V   0.668 V   0.957 V
OUT peak above code 128              198 mV    134 mV    94 mV     237 mV
time of the OUT peak                 10.3 us   13.7 us   8.6 us    10.3 us
VG peak                              0.575 V   0.541 V   0.511 V   0.574 V
VG peak above its final value        161 mV    90 mV     134 mV    160 mV
VG overshoot after a 10 % IREF step  35.2 %    37.1 %    37.9 %    32.4 %
peak current from VDD and IREF       137 uA    93 uA     112 uA    136 uA
time of the current peak             9.9 us    13.2 us   8.2 us    9.9 us
===================================  ========  ========  ========  ========

The peak current counts what VDD and IREF draw together during power-up, before the IREF step at 150 us; at tt it then settles to about 50 uA at code 128. The code 128 level that the start-up time is measured against is OUT over the 20 us before the IREF step, where it must hold within a quarter LSB and lie within 3 % x 128 + 2 LSB of VREF + 128 LSB.

The OUT peak follows the VG peak. While VG is above its final value the ladder carries more than its share of IREF, and the OTA drives OUT up until VG has come down.

.. figure:: datasheet_startup.png

   OUT and VG during a 10 us supply ramp at tt, with RST_N low until 12 us and a 10 % step of IREF at 150 us.

Take the discriminator thresholds as valid only after the start-up time, and hold the discriminators' outputs until then, because OUT can sit up to about 240 mV above its code while the bias settles.

Reference after the supply, and a supply dip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A readout chip programs its global bias after power-up, so a channel first sees VDD with no reference. Without a reference the bias is off: VG rests near 0.01 V to 0.05 V, both amplifiers are off and OUT falls to 0.02 V to 0.06 V. The refon bench ramps VDD in 10 us with RST_N low and no reference current at all, switches the reference on 30 us after the ramp with a 1 us edge, removes it for 10 us 150 us later (no current at all) and restores it, and another 150 us later dips VDD to 0.80 V for 2 us with 0.5 us edges. Each recovery is timed from the reference switching on, the reference restored or VDD back from the dip, to OUT within 0.5 LSB of its final value. The table gives the figures of the CI run named under Electrical characteristics.

=========================================  ========  ========  ========  ========
Figure                                     tt        slow      fast      rhigh
=========================================  ========  ========  ========  ========
recovery after the reference switches on   7.8 us    9.1 us    8.6 us    7.9 us
recovery after the reference is restored   5.2 us    5.7 us    5.4 us    5.2 us
recovery after VDD returns from the dip    3.8 us    4.4 us    3.0 us    3.7 us
largest OUT error in and after the dip     53 mV     111 mV    18 mV     65 mV
OUT without the reference (out_idle_v)     0.022 V   0.038 V   0.056 V   0.022 V
VDD current without it (idd_idle_ua)       0.01 uA   0.005 uA  0.24 uA   0.01 uA
=========================================  ========  ========  ========  ========

The row refon holds the longest recovery at 100 us or less; at the 19 crossings of the crossing runs (commit e13167e) it is 7.4 us to 9.3 us. OUT moves by at most 9 mV (fast) in the last 5 us before the reference arrives. The DAC rides through a dip to 0.80 V for 2 us and is back within 0.5 LSB 3.0 us to 4.4 us after VDD returns. The trim register in the benches, which runs in Icarus, keeps its code through any dip. Real flip-flops lose their state below their retention voltage, so after a dip below the logic's retention, assert RST_N or write the code again.

Behavioural model
-----------------

A Verilog-A model of the DAC is provided for system simulations (``model/kirtrim.va``). It sets OUT to VREF plus an offset plus the weight of each bit, with a smooth threshold at VDD/2 on each code input, a single output pole and output noise as a white and a flicker density. Its subcircuit ``kirtrim_model`` in ``model/kirtrim_model.spice`` has the ports of the transistor netlist in the same order, with D7 to D0 as inputs, so you can swap one for the other. Compile it with OpenVAF and load it into ngspice before the netlist:

::

    make model
    ngspice -b model/example.sp

The defaults of ``kirtrim_model`` are fitted to the transistors at tt by the model bench, in the CI run named under Electrical characteristics.

==========  ===========================  ============================
Parameter   Fit at tt                    Meaning
==========  ===========================  ============================
w0 to w7    1.99387 mV to 255.861 mV     output step of each bit
offset      0.496 mV                     output at code 0 less VREF
tau         201.8 ns                     output time constant
nwhite      92.2 nV/rtHz                 white output noise density
nflicker    3.40 uV/rtHz at 1 Hz         flicker output noise density
idd         43.4 uA                      current from VDD
==========  ===========================  ============================

Over all 256 codes the model lies within 0.014 LSB of the transistor sweep (at code 235), against the 0.2 LSB of the model_agreement row, and its noise fit gives 31.3 uVrms from 1 Hz to 100 kHz against 31.5 uVrms from the transistors. The model does not follow IREF or the supply, so its weights hold only for the reference current and the corner that they were fitted at. ``make model-corners`` writes the fit of each corner to ``model/kirtrim_model_CORNER.spice``. The Behavioural model document describes its parameters, its fit and the long records made with it.

Layout
------

Every block is drawn with the kit's PCells, and ``layout/kirtrim.py`` assembles them into one cell, ``kirtrim``, 474.3 um by 111.3 um. The core lies along the bottom, the replica and bias above its left end, and the dump follower, OTA and feedback resistor above its right end, with a channel of Metal4 trunks and the VSS and VDD straps on Metal5 between the two rows. The outline is drawn on prBoundary (189/4), and the abstract that ``make lef`` writes to ``build/lef/kirtrim.lef`` takes its size from it.

.. figure:: kirtrim_layout.png

   Assembled DAC, 474.3 um x 111.3 um.

Every signal pin is on the top edge, so place the DAC with that edge facing the discriminator. The OTA, the feedback resistor and the replica lie in the upper row, so OUT, VREF and IREF stay short and away from the ladder along the bottom edge. Each signal pin is a Metal4 line 0.5 um wide that ends 0.12 um inside the outline (at y = 111.20 um), so it never touches the pin of a neighbour and keeps 0.24 um from it.

=========  ======  ================================================================
Pin        Metal   Place in the abstract (x of the line's centre from the left edge)
=========  ======  ================================================================
IREF       Metal4  top edge, x = 243.07 um, 0.5 um wide
VREF       Metal4  top edge, x = 248.07 um, 0.5 um wide
OUT        Metal4  top edge, x = 253.07 um, 0.5 um wide
D7 to D0   Metal4  top edge, x = 468.735 um (D7) to 473.915 um (D0), 0.74 um apart, 0.5 um wide
VSS        Metal5  strap across the whole width, y = 51.695 um to 53.095 um
VDD        Metal5  strap across the whole width, y = 58.795 um to 60.195 um
=========  ======  ================================================================

Placing and tiling
~~~~~~~~~~~~~~~~~~

No shape lies nearer the outline than half its layer's least space in the kit's rules (0.9 um for NWell, 0.105 um for Activ, 0.12 um for Metal2 to Metal5), and ``layout/kirtrim.py`` stops the build if one does. You can therefore abut copies on either side, mirror them left to right in a row, and stack two in a column. The VSS and VDD straps cross the whole width and join those of the copies beside it, so a row of copies shares one pair of straps. When you stack two copies in one column, turn one upside down so that their bottom edges meet and both keep their pins on the outer side. A copy placed directly on top of another covers the lower copy's pins. The abstract declares SYMMETRY X Y.

``kirtrim_tile`` (``layout/tile.py``) holds five copies that share every kind of edge: two meeting at their bottom edges, two mirrored side by side, two stacked, and two abutted in a row. Its schematic (``spice/kirtrim_tile.spice``) gives each copy its own pins, so LVS fails wherever the pins of two copies touch. Its configuration ``signoff/kirtrim_tile.toml`` runs the kit's DRC and LVS on the whole tile and one row on one copy inside the extracted tile, the DNL of its 127 to 128 step against IREF x R_fb / 256.

.. figure:: kirtrim_tile.png

   kirtrim_tile, five copies of the DAC.

The checks below come from the CI run named under Electrical characteristics.

===========================  =================================================
Check                        Result
===========================  =================================================
DRC, the kit's KLayout deck  no violation
LVS, Magic and netgen        236 devices and 13 ports match
LEF check                    size, pins and cover pass
Area                         52,797 um2 (0.0528 mm2)
Wiring capacitance           6,397 fF
LU.b and wide-metal rules    no violation (``make rules``)
kirtrim_tile DRC             no violation
kirtrim_tile LVS             1,180 devices and 59 ports match
===========================  =================================================

Area and capacitors
~~~~~~~~~~~~~~~~~~~

Every column of the readout chip holds a DAC, so the capacitors are kept small. The kit's rule MIM.gR recommends at most 174,800 um2 of MIM on a chip, and a channel holds 1,240 um2. The VG loop's capacitor needs no linearity and sits on the IREF node, where a thin-oxide gate would leak reference current, so it is built from thick-oxide varactors in accumulation.

==================================  ==============================================  ===========================
Part                                Size                                            Budget
==================================  ==============================================  ===========================
core                                23,768 um2                                      26,000 um2
replica                             6,927 um2                                       9,000 um2
bias, with eight hv varactors       3,770 um2                                       4,000 um2
OTA                                 4,866 um2                                       5,000 um2
dump follower                       1,803 um2                                       2,000 um2
feedback resistor and Cf            683 um2                                         1,500 um2
drivers                             138 um2                                         800 um2
assembled DAC                       52,797 um2                                      53,000 um2, aim 34,000 um2
OTA Miller capacitor                MIM 30 um x 30 um, 1.35 pF, 900 um2
dump follower capacitor             MIM 14 um x 14 um, 0.30 pF, 196 um2
Cf across the feedback resistor     MIM 12 um x 12 um, 0.22 pF, 144 um2
MIM of a channel                    1,240 um2                                       3,000 um2, aim 680 um2
==================================  ==============================================  ===========================

Known limits
------------

- With rhigh at wcs, 1.08 V and 0 C only codes 0 to 249 meet INL, as given under Operating limit with rhigh at wcs.
- The worst DNL over the 20 mismatch samples is 0.372 LSB, within the 0.5 LSB goal of the specification, on 20 fixed seeds; another draw of seeds can give more. The DAC is untrimmed.
- The assembled DAC is 52,797 um2, within its 53,000 um2 budget but above the 34,000 um2 aim, because the core's single array sets its width.
- The output noise comes from ``.noise`` at code 128. ngspice has no periodic noise analysis, so the noise of the register while SCK runs is not included.
- The model holds the weights that it was fitted with. It does not follow IREF, the supply or the temperature, so use the fit of the corner that you simulate (``model/kirtrim_model_CORNER.spice``).
- The register is timed at an SCK period of 25 ns. A shorter period is not covered.
- The routed register is checked without the kit's density rules, which apply to the whole chip.
- At power-up OUT rises up to about 240 mV above its code before it settles, and without a reference OUT falls to near 0 V.
- The register in the benches keeps its code through any supply dip; after a dip below the logic's retention, RST_N must be asserted or the code written again.
