Behavioural model
=================

The kirtrim model is a Verilog-A module, ``model/kirtrim.va``, compiled by OpenVAF into ``build/model/kirtrim.osdi`` with ``make model``. It sets the output to

    OUT = VREF + offset + w0 s(D0) + w1 s(D1) + ... + w7 s(D7)

where s is a tanh threshold at VDD/2, 20 mV wide, so that a bit at 0 V or at VDD counts as exactly 0 or 1. The sum passes a single pole of time constant tau and drives OUT through 10 Ohm. The output noise is a white density plus a flicker density with a 1/f slope, and it passes the same pole. The model simulates in microseconds where a transistor sweep takes minutes, so you can use it for long system runs.

The subcircuit ``kirtrim_model`` in ``model/kirtrim_model.spice`` has the ports of the transistor level ``kirtrim`` in the same order, so you can swap one for the other by changing the subcircuit name and the included file.

========  ===============================================================================
Port      Model behaviour
========  ===============================================================================
VDD       draws idd from VSS, and sets the input threshold at VDD/2
VSS       reference of every voltage
IREF      loaded by 52 kOhm to VSS, so the pin sits near 0.42 V at 8 uA. The output does not follow the reference current. The weights hold for the current they were fitted at.
VREF      sensed only, no current
D7 to D0  sensed only, no current
OUT       VREF + offset + code weights, through the pole and 10 Ohm
========  ===============================================================================

Parameters
----------

Every parameter is an instance parameter. The defaults of ``kirtrim_model`` are the fit at tt that the model bench printed in the clean-clone CI run of commit 3d99f41, on the whole extracted DAC.

=========  ==================================================  ===========
Parameter  Meaning                                             Fit at tt
=========  ==================================================  ===========
w0 to w7   output step of each bit (V)                         1.99387 mV to 255.861 mV
offset     output at code 0 less VREF (V)                      0.496 mV
tau        output time constant (s)                            201.8 ns
nwhite     white output noise density (V²/Hz)                  8.50e-15 (92.2 nV/√Hz)
nflicker   flicker output noise density at 1 Hz (V²/Hz)        1.16e-11 (3.40 uV/√Hz)
idd        current from VDD at code 128, without IREF (A)      43.4 uA
=========  ==================================================  ===========

The VA module also takes ``dwidth`` (threshold width, 20 mV), ``rout`` (10 Ohm) and ``riref`` (52 kOhm).

Using the model
---------------

Build the OSDI file and run the example deck from the project's root:

    make model
    ngspice -b model/example.sp

The example loads the OSDI file with ``pre_osdi``, steps the code from 0 to 128 and 255 through the 2 kOhm source resistors of the benches, and prints the three output levels and the output noise from 1 Hz to 100 kHz. With the defaults above it printed 0.400493 V, 0.656042 V and 0.909427 V, and 31.4 uVrms.

How the parameters are fitted
-----------------------------

The ``model`` bench of ``signoff/kirtrim.toml`` fits the model to the transistor level at the corner it runs at, on the whole extracted DAC, as every bench of that configuration does. It runs three ngspice decks in turn.

#. ``benches/model_points.sp`` solves operating points at code 0 and each single bit, runs ``.noise`` at code 128, and steps the code from 127 to 128. The offset is the output at code 0 less VREF, and each weight is the output at its bit less the output at code 0. nwhite and nflicker are a fit of white plus flicker to the noise power density from 1 Hz to 100 kHz, each point weighed by its own power. tau is the time after the step at which the output first covers 1 - 1/e of the step between the operating points at 127 and 128.
#. ``benches/model_sweep.sp`` sweeps all 256 codes on the transistor level.
#. The same deck sweeps all 256 codes on the model with the fitted parameters.

The bench prints ``error_lsb``, the worst difference between the two sweeps in LSB of the transistor sweep, and the fitted parameters. The specification holds error_lsb to 0.2 LSB at tt (model_agreement). ``measure/model.py`` does the fitting and the comparison, and ``tests/test_model.py`` tests it.

Agreement with the transistors
------------------------------

``make model-fit`` runs ``signoff sim signoff/kirtrim.toml model --corner tt --samples 0 --out build/records/model``. On commit 10822c9, with the bias drawn for supply rejection, ``make model-records`` took 2 min 2 s for the fit and both records, most of it for the transistor sweep, and the fit printed:

======================  =======================
Figure                  tt
======================  =======================
error_lsb               0.0142 LSB, at code 235
superposition_lsb       0.0142 LSB
lsb_mv                  1.9982 mV
fit_noise_uvrms         31.35 uVrms
transistor_noise_uvrms  31.51 uVrms
======================  =======================

superposition_lsb is the same comparison against the sum of the fitted weights computed in Python, without the model. Both agree, so the error is the transistor level's departure from superposition, not the model's.

Fits at every corner
--------------------

``make model-corners`` runs the model bench at each of the four corners (``signoff sim signoff/kirtrim.toml model --corner CORNER --samples 0 --out build/records/model-CORNER``) and copies each fit beside the model subcircuit as ``model/kirtrim_model_CORNER.spice``, a list of ``.param model_NAME`` lines. To simulate a column at another corner, include that file and pass its parameters to ``kirtrim_model``, as ``scripts/model_records.py`` does (``w0={model_w0}`` and so on). The four runs on commit 10822c9, on the whole extracted DAC with the bias drawn for supply rejection, took 5 min 37 s one after another (beside the records of ``make model-records``) and printed:

======================  ==========  ==========  ==========  ==========
Figure                  tt          slow        fast        rhigh
======================  ==========  ==========  ==========  ==========
error_lsb               0.0142      0.0158      0.0185      0.0140
at code                 235         235         235         235
lsb_mv                  1.9982      2.1218      1.3572      2.4967
w7 (mV)                 255.86      271.64      173.91      319.69
offset (mV)             0.496       0.485       0.573       0.495
tau (ns)                201.8       130.5       225.7       209.7
fit_noise_uvrms         31.35       30.97       30.06       34.29
transistor_noise_uvrms  31.51       31.11       30.21       34.49
idd (uA)                43.4        41.8        45.2        43.4
======================  ==========  ==========  ==========  ==========

Every fit lies within 0.02 LSB of its transistor sweep over all 256 codes, against the 0.2 LSB that model_agreement asks at tt. The LSB follows the feedback resistor's corner (bcs at fast, wcs at rhigh), and the weights hold only for the corner that they were fitted at.

Long records
------------

The records run on the model outside CI, from the fit and the transistor sweep of ``make model-fit``. ``make model-records`` runs the fit and both records, and each record keeps its log in ``build/records`` whether it passes or fails.

Staircase over all 256 codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-staircase`` steps the model through every code in one transient, 4 us a code, with the bit sources behind 2 kOhm and 0.2 ns edges, and reads the output at the end of each code. It passes when every code lies within 0.2 LSB of the transistor sweep.

=================  ======================  ======================
Figure             Transistors, DC sweep   Model, staircase
=================  ======================  ======================
LSB                1.9982 mV               1.9983 mV
worst DNL          0.0842 LSB at code 127  0.0832 LSB at code 127
worst INL          0.0457 LSB at code 128  0.0416 LSB at code 127
=================  ======================  ======================

The worst difference was 0.0142 LSB at code 235, so the record passed.

Output noise
~~~~~~~~~~~~

ngspice devices are silent in a transient, so ``make model-noise`` feeds a seeded noise record into VREF in series with its 1 kOhm, which the model passes to OUT with unit gain. The record is 2 s at 250 kHz (seed 20261224), with the fitted white and flicker densities from 1 Hz to 100 kHz. Each sample is held for one step and the output is read in the middle of each hold. The record passes when its noise from 1 Hz to 100 kHz lies within 10 % of the transistor figure that it stands for, the ``.noise`` figure at code 128.

===================================  ======================
Source                               Noise, 1 Hz to 100 kHz
===================================  ======================
transistors, ``.noise`` at code 128  31.51 uVrms
white plus flicker fit               31.35 uVrms
seeded record at VREF                31.42 uVrms
model output record                  31.76 uVrms
===================================  ======================

The output record was 0.8 % above the transistor figure, so the record passed.

Planted fault
-------------

``tests/faults/ota_weak_source.patch`` is a deliberate test bug. The OTA's PMOS output load is entered and drawn with six 6 um fingers instead of twenty-four, so it carries about 6 uA and cannot source the 8 uA of full scale. Code 0 and every single bit stay in range, so the fitted weights look normal, but above about code 192 the output no longer follows the code. The fault entry ``ota_weak_source`` in ``signoff/kirtrim.toml`` expects the model_agreement row to fail.

The patch was applied to a copy of the project at commit f27e9c9, followed by ``make netlist`` and ``signoff sim signoff/kirtrim.toml model --corner tt --samples 0 --out build/sim-fault``. The bench printed error_lsb = 878 LSB at code 255, against 0.0127 LSB without the patch, so the row missed its 0.2 LSB limit. The transistor output rose to 0.773 V at code 192 and fell back to 0.514 V at code 255. That run predates the drawn OTA and its last sizes. In the clean-clone CI run on commit 9850319, signoff's fault check applied the patch, which now changes the schematic and the OTA's layout alike, rebuilt the extraction with ``make netlist layout extract`` and caught it through the model_agreement row with 877 LSB.

LSB with a reference from a rhigh resistor
------------------------------------------

The benches take IREF from a fixed 8 uA source, so the LSB follows the rhigh feedback resistor over its corners and temperature. A chip makes its reference as a bias does, by forcing a fixed voltage across a resistor and mirroring the current onto IREF. With a rhigh resistor there, the LSB is set by the ratio of two rhigh resistors and should track. ``make tracking`` shows how closely it does, outside CI.

The deck ``benches/tracking.sp`` forces 0.512 V across a kit rhigh resistor drawn as the feedback resistor is, two halves of 2 um x 45.05 um. That is 64 kOhm at tt and 27 C, so the resistor draws 8.00 uA there, and the ideal LSB is 0.512 V / 256 x R_fb / R_bias, 2.000 mV at every corner. A source on VDD copies the resistor's current onto the IREF pin with the compliance and output resistance of the benches' fixed reference. The deck solves codes 0 and 255 on the whole extracted DAC, first with the fixed 8 uA and then with the rhigh reference, and prints both endpoint LSBs.

``scripts/tracking.py`` runs ``signoff sim crossings/kirtrim_tracking.toml tracking --corner res_typ,res_bcs,res_wcs --at temp=0,27,70 --samples 0 -j 2 --out build/tracking`` and prints the two tables below from its output. The three corners have typical MOS at 1.20 V, and each res corner takes the cap corner that goes with it in the project's corners. On commit 10822c9, with the bias drawn for supply rejection, the nine runs took 26 s and printed:

===  ===============  =========  ====================  ====================  =======================
res  Temperature (C)  IREF (uA)  LSB, fixed 8 uA (mV)  LSB, rhigh IREF (mV)  Offset, rhigh IREF (mV)
===  ===============  =========  ====================  ====================  =======================
typ  0                7.524      2.1261                2.0004                0.434
typ  27               8.002      1.9982                1.9988                0.496
typ  70               8.843      1.8071                1.9959                0.612
bcs  0                10.023     1.5958                1.9963                0.489
bcs  27               10.661     1.4997                1.9946                0.557
bcs  70               11.780     1.3562                1.9915                0.682
wcs  0                6.022      2.6564                2.0037                0.398
wcs  27               6.405      2.4967                2.0022                0.455
wcs  70               7.078      2.2579                1.9995                0.567
===  ===============  =========  ====================  ====================  =======================

===  ====================================  ====================================
res  LSB, fixed 8 uA, 0 C to 70 C (ppm/K)  LSB, rhigh IREF, 0 C to 70 C (ppm/K)
===  ====================================  ====================================
typ  -2317                                 -32
bcs  -2319                                 -34
wcs  -2317                                 -30
===  ====================================  ====================================

Each coefficient is the change from 0 C to 70 C over the mean of both LSBs and 70 K. With the fixed reference the LSB moves by -2317 ppm/K to -2319 ppm/K at every res corner, 16 % over the temperature range, and spans 1.356 mV to 2.656 mV over the res corners and temperatures. With the rhigh reference it stays within 1.992 mV to 2.004 mV, 0.6 % from end to end, and moves by -30 ppm/K to -34 ppm/K. R_bias and a copy of the feedback resistor forced by 8 uA agree to five digits in every run, so the rest is the DAC's own: the share of IREF that the ladder steers into SUM changes with temperature and with the reference current, which here ranges from 6.0 uA (wcs, 0 C) to 11.8 uA (bcs, 70 C). The offset at code 0 follows the reference current as well, from 0.40 mV to 0.68 mV.
