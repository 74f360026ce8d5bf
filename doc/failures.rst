Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Runs are ``signoff sim`` of one bench at one corner on the schematic netlists.

Linearity sweep too slow to finish
----------------------------------

A DC sweep of a code voltage, with each bit decoded from it, ran for over ten minutes at tt and fell back to source stepping. Every full bit step flips the drivers rail to rail, and Newton's method never converged from the previous code's solution, so each code went through dynamic gmin stepping after 100 wasted iterations. The bench now sets the eight bit sources with ``alter`` and solves one operating point a code, and the configuration sets ``noopiter`` so that each solve starts with gmin stepping. A sweep takes about 2.5 minutes.

Noise analysis without an operating point
-----------------------------------------

``.noise`` at code 128 stopped with "Too many iterations without convergence", because the analysis solves its own operating point without gmin stepping. The same ``noopiter`` option fixed it.

Dump line 42 mV above SUM
-------------------------

The first dump follower had a 40/0.5 pass device. Even with the error amplifier's output at its tail voltage, the pass device sourced more than the dumped current, so the loop ran out of range and DUMP sat 42 mV above SUM. A 1/2 pass device puts its gate 0.4 V to 0.7 V below VDD over the code range.

Dump line 31 mV above SUM at code 255
-------------------------------------

With 2 um input devices and a 4 um mirror, the follower's offset grew to 31 mV at code 255, where the pass device carries only its standing load and the amplifier's output sits near its tail. A 4 um pair and an 8 um mirror brought the worst case to 5 mV at tt and 19 mV at fast.

Cascode drains without headroom, then ladder out of saturation
--------------------------------------------------------------

With one cascode finger as the VC diode (32 times the branch density) X sat at 0.29 V and the cascodes had 0.11 V across them. With four fingers (8 times) X fell to 0.19 V, inside the knee of the ladder unit, which saturates near 0.21 V at tt. Two fingers (16 times) put X at 0.23 V.

Phase margins at tt
-------------------

The first stability run gave 51 degrees for the OTA at code 254, 40 degrees for the VG loop and 7 degrees for the dump follower at code 255. The dump follower had a 1 uA standing load, which left its pass device with about 10 uS, and a 20 kOhm nulling resistor below its 1/gm, so the right-half-plane zero stayed. It now has a 2 uA load, a 100 kOhm rhigh nulling resistor and a 2 pF Miller capacitor (98 degrees). The VG loop had a 12 pF capacitor with 31 kOhm on the IREF node. A sweep of both put a 41 kOhm and 36 pF pair at 89 degrees. The OTA got a 6 pF Miller capacitor and a 15 kOhm nulling resistor (68 degrees at code 255).

Systematic DNL of 0.21 LSB at tt
--------------------------------

Not a failure of a row, but larger than the 0.15 LSB budget. The bit weights run from 0.5 % low at bit 0 to 0.1 % high at bit 7, and each half unit draws about 0.21 nA of gate current at tt (0.81 nA a branch at fast). That current enters the ladder nodes unequally, which is the likely cause. It is left as it is, because a smaller unit would break the mismatch budget.

Budgets the first cut does not meet
-----------------------------------

These miss a budget of the architecture but no row of the specification, and are left for the corner work.

- The OTA's loop gain at 1 Hz is 65 dB at tt (lowest at code 0, where the second stage carries 20 uA) and 60 dB at rhigh (code 255, OUT 0.17 V below VDD), against 70 dB. INL is 0.16 LSB at tt and 0.17 LSB at rhigh. Longer second-stage devices would raise it.
- The dump follower holds DUMP within 5 mV of SUM at tt and 19 mV at fast, but 49 mV at slow, against 20 mV. x_shift_mv stays at 0.24 mV at slow.
- The ladder gate current is 0.81 nA a branch at fast, against 0.5 nA.
- A single 1 um by 8 um cascode finger at 31 nA and 0.15 V has a gm/gds of about 45 in a one-device ngspice sweep at tt, not 50. The shift of X between steered and dumped states, which the budget protects, is 0.02 mV at tt and at most 0.24 mV over the corners, against 3 mV.

Systematic DNL not from gate current
------------------------------------

The first cut blamed the ladder's gate tunnelling current for its systematic DNL of 0.21 LSB at tt and 0.34 LSB at fast. One linearity run at fast and one at tt were repeated in ngspice, outside the sign-off, on copies of the decks that ``signoff sim signoff/kirtrim.toml linearity`` wrote, with the 50 core ladder halves moved to a copy of the kit's NMOS model that has its gate current switched off (PSP ``swigate = 0``). Nothing of that model copy is kept. DNL fell from 0.342 LSB to 0.261 LSB at fast and from 0.210 LSB to 0.189 LSB at tt, so gate current is only a quarter of the error at fast and a tenth at tt.

The rest comes from the drain conductance of the shunts. The top half of every shunt is saturated, so a shunt conducts a little more than twice a series unit and takes a little more than half the current at its node. The error compounds toward the LSB (bit 0 is 0.47 % low and bit 7 is 0.10 % high at tt). A ladder on its own, with every drain held by a source at the same voltage, showed the bit 0 error growing with the drain voltage: -0.36 % at 0.18 V, -0.59 % at 0.2285 V (the first cut's X at tt), -0.97 % at 0.26 V and -4.1 % at 0.40 V.

Systematic DNL, lowering X
--------------------------

X is set by the VC generator, whose diode MV2 runs a cascode finger at a higher current density than the branches. Fewer volts across the shunts' top halves lower the division error, at the price of a larger sensitivity of each branch to its cascode. These attempts changed only the finger count of MV2, each run at tt and fast on copies of the sign-off decks:

.. list-table::
   :header-rows: 1

   * - MV2 fingers
     - X at tt
     - DNL tt
     - DNL fast
     - Gain error tt, fast
   * - 2 (first cut)
     - 228 mV
     - 0.210 LSB
     - 0.342 LSB
     - 0.74 %, 1.30 %
   * - 3
     - 202 mV
     - 0.204 LSB
     - 0.351 LSB
     - 0.88 %, 1.37 %
   * - 4
     - 186 mV
     - 0.168 LSB
     - 0.320 LSB
     - 1.02 %, 1.45 %
   * - 6
     - 166 mV
     - 0.121 LSB
     - 0.273 LSB
     - 1.28 %, 1.60 %
   * - 8
     - 154 mV
     - 0.101 LSB
     - 0.255 LSB
     - 1.49 %, 1.73 %

Six fingers put X at 166 mV at tt and 194 mV at fast, below the ladder's knee, and gave 0.061 LSB at slow and 0.121 LSB at rhigh. The 20-seed mismatch run with six fingers (``signoff sim signoff/kirtrim.toml linearity --corner tt --samples 20``) gave a worst DNL of 0.427 LSB against 0.511 LSB with two, so the extra sensitivity to the cascodes costs less than the systematic error saves. The gain error grows because the replica's drain sits 4 mV above the branch drains, and the ladder is now more sensitive to its drain voltage. It stays under the 3 % limit but over the 1 % budget. MV2 now has six fingers, and eight were not taken, because they gain 0.02 LSB for another 0.2 % of gain error.

Core layout, first LVS run
--------------------------

The first layout extracted 104 nets against the schematic's 79. The drain bar of each ladder half covered only the inner drain columns, so the vias of the middle nodes landed beside it and left them open. Both bars of a half now run its full height.

Core layout, DRC
----------------

The kit's deck reported M1.b twice. Separate via pads on the switch drain strips left 0.12 um notches between them, and the bit 7 gate metal sat 0.03 um from the tie ring. Each strip now has one pad, and the switch pairs are ordered so that the smallest stands next to the ring. Track positions computed as fractions of a half's length also fell off the 5 nm grid, and are now snapped to 0.05 um.

Core layout of the four-section unit, DRC
-----------------------------------------

The first drawing with the cascodes beside the array gave eight Act.b errors in the kit's deck. The cascode block's tie rows and its far tie column ended flush against the ring's column and rows, and every tie strip draws its Activ 0.03 um inside its pSD, so each junction left a 0.06 um notch of Activ. The block's strips now overlap the ring's column by its full width, as the tie rows below the earlier array did.

Rule script missed every failing spacing case
---------------------------------------------

The first ``layout/rules.py`` measured wide-metal spacing as the kit's deck does, where the edge of a wide line shields its own wide neighbour. Every failing case in ``tests/cases/rule_cases.py`` then passed. The script now measures the space between two wide lines without that shielding. The kit's deck keeps the shielding, and it also reports LU.b only for an N+ area that lies wholly out of a tie's reach, so ``make rules`` is the stricter of the two.

Layout fault rejected
---------------------

The first entry of the substrate-tie fault expected the output "LU.b", which the rule script prints in its progress lines on a clean layout too. The fault now expects "FAIL LU.b".

Extracted core four times slower
--------------------------------

Magic extracts every finger as a device, 488 in all against 75 in the schematic, and a linearity sweep at tt took 6.8 minutes instead of 1.5. A whole CI run would have passed 30 minutes. ``layout/merge.py`` now joins parallel fingers of equal width and length into one device with their junction areas summed, which gives 76 devices, and the sweep takes 2 minutes with the same figures (DNL 0.21019 LSB against 0.21013 LSB).

Stability runs killed for memory
--------------------------------

Eight stability runs side by side were stopped by the kernel's out-of-memory killer. Each ngspice kept every node of its 512 AC sweeps, about 4.3 GB. The bench now destroys each code's plots after writing them, and a run holds about 41 MB.

Top codes clip at res wcs, 1.08 V and 0 C
-----------------------------------------

At every MOS corner with rhigh at wcs, 1.08 V and 0 C, INL reached 5.8 LSB to 7.8 LSB and gain error 3.6 % to 3.8 % in the first crossing runs, 5.7 LSB to 6.6 LSB and 3.5 % to 3.6 % later, and 5.4 LSB to 6.1 LSB and 2.7 % to 2.8 % on the final design. The full scale there is 0.4 V + 255/256 x 8 uA x 85.0 kOhm = 1.078 V, and OUT stops once the OTA's PMOS load leaves saturation, near 1.052 V in the first runs and at 1.059 V to 1.060 V on the final design. The OTA loop is open at the clipped codes, so the stability bench gives no figure there. This is an operating limit of the specification's ranges, not a fault of a block, and the highest code that meets INL there is recorded in the crossing runs for the datasheet. A feedback resistor of rppd, with its smaller spread, would remove it, but the specification asks for rhigh.

Dump follower out of range at ss, 70 C and 1.08 V
-------------------------------------------------

At ss, 70 C and 1.08 V, with rhigh at typ or wcs, DNL was 1.87 LSB at code 0 and DUMP sat 211 mV below SUM. The PMOS pass device (1 um by 2 um) had to source 9.4 uA, the dumped current and the 2 uA standing load, and with its gate driven to 1 mV it still could not. The error amplifier's output then pinned its mirror in triode, and the dumped cascodes pulled the ladder drains apart. A wider pass device held DUMP at ss but could no longer turn down far enough at ff, 70 C and 1.32 V, where the dump loop gain fell below one at codes 228 to 255. The error amplifier's output swings between fixed voltages above VSS, while the gate of a PMOS source must follow VDD. The follower now takes a fixed 10 uA from the VD line (MFQ, ten fingers of the VD diode) and returns what the cascodes do not take to VSS through an NMOS (MFN) whose gate the amplifier drives, so the control range no longer depends on the supply. At ss, 70 C and 1.08 V DNL is 0.13 LSB and DUMP is within 2.1 mV of SUM, and at ff, 70 C and 1.32 V within 2.0 mV.

VG loop margin lost with the ladder below its knee
--------------------------------------------------

With X lowered below the knee, the VG loop's phase margin fell from 88.9 degrees to 68.5 degrees at tt and from 83.2 degrees to 62.8 degrees at fast, and to 59.1 degrees at ss, 70 C and 1.08 V. Below the knee the gate couples to the whole channel, and an AC run of the core's ladder alone with VG at 0.37 V gave 66.8 pF of gate capacitance with its drains at 166 mV against 44.8 pF at 228.5 mV. The VG pole moved down with it, its unity-gain frequency fell from 442 kHz to 372 kHz at tt, and the zero of the 41 kOhm and 36 pF network on the IREF node no longer sat where the loop needed it. Two trials, each run with the stability bench at fast and at ss, 70 C and 1.08 V: a 62 kOhm RZ gave 67.4 and 60.8 degrees, and a 60 pF MCZ gave 82.7 and 81.2 degrees. MCZ is now 60 pF.

Reference current lost to the VG loop capacitor
-----------------------------------------------

With the 60 pF MOS capacitor the gain error rose to 2.22 % at fast and 1.58 % at tt in the sign-off run. An operating point of the linearity deck at fast showed 131 nA of gate tunnelling current into MCZ, a thin-oxide NMOS whose gate sat on the IREF node at 0.53 V. That current is taken from IREF before the replica sees it, 1.6 % of the reference, and the 36 pF capacitor of the first cut had already drawn most of the gain error at fast in the same way. A PMOS capacitor to VDD leaked 200 nA in the other direction. The capacitor is now eight cap_cmim of 70 um by 70 um (58.8 pF, each below the kit's 5625 um2 MIM.g limit), which draw no current. Gain error is 0.82 % at tt, 1.24 % at slow and 0.60 % at fast, the VG loop margin 82 to 87 degrees, and start-up 42 us to 49 us against 33 us to 38 us before, because the MIM capacitor has its full value from the first volt.

Wrong operating point at one code of a crossing
-----------------------------------------------

At res wcs, 1.20 V and 0 C the stability bench gave 6 degrees for the VG loop at code 183 alone, with a unity-gain frequency of 7 MHz. The operating point of that code failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice then took the state of a short transient instead, with the IREF node at 92 mV and the MIM capacitor of the VG loop still uncharged. Raising the iteration limit of each stepping point (``itl2=200``) let dynamic gmin stepping converge to the right state (IREF node at 0.684 V), while ``itl1=400`` alone did not. Both configurations set both limits. Some codes still fail gmin stepping and then converge by source stepping, which makes a whole CI run take about 24 minutes instead of 15.

Trim register and its flow
--------------------------

Density rules on the routed register
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flow run checked its GDS with the flow's ``make drc`` and found 15 violations. Every one was a density rule (the global Activ, GatPoly, Metal1 to Metal5 and TopMetal1 densities and the 800 um window coverage), which the chip's fill must meet and a 104 um block cannot. The flow script now runs the kit's minimal deck with ``densityRules=false`` and counts what is left, which was nothing.

Port timing script stopped OpenROAD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first port timing script searched the setup and hold paths of a port before it read them, and OpenROAD stopped with signal 11 in ``PathExpanded``. A path end from ``find_timing_paths`` is freed by the next search, so the script now reads each path's slack and points before the next search.

Model bench and model records
-----------------------------

The first fit deck wrote the noise spectrum from plot ``noise1``, which did not exist. The plot names depend on the plots made before the analysis, and in this deck the spectrum was ``noise2`` and the totals ``noise3``. The deck now prints the totals from the current plot and takes the spectrum from the plot before it (``setplot previous``).

The first pole fit took the area above the normalized 127 to 128 step and required the output to end within 2 % of the step from the operating point at 128. With the weak OTA source fault the output still rang 0.18 mV from its final value after 3 us, so the bench stopped without a model figure. The time constant is now the first crossing of 1 - 1/e of the step, which a ringing or slowly settling response also gives. At tt it is 313.7 ns, against 261.1 ns from the area.

The first output noise record read 28.5 uVrms against the 34.2 uVrms of the source it was fed. The file source was interpolated linearly and the output was resampled onto the sample grid from ngspice's own time points, which fall between the samples, so the record lost its high frequencies. With ten time points a sample the input node itself still read 33.4 uVrms. Each sample is now held for one step and the output is read in the middle of each hold, which gives 34.28 uVrms.

Trim register in the analog benches
-----------------------------------

The startup and settling benches run the register in Icarus through d_cosim. These failures were met while bringing them up.

No operating point beside the register
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches took their reference values from operating points before the transient, and with the register in the deck the transient's Icarus then reported "This VVP simulation has already run and can not be reused" and ran with no ports. Icarus runs once in an ngspice process, and neither ``reset`` nor a new analysis starts it again. With the operating points after the transient, every one of them printed d_cosim port count warnings, failed gmin and source stepping and fell back to a transient operating point, so the run was voided. The reference values now come from copies of the DAC at fixed codes, each on a constant supply of its own, read at the start of the transient, where their state is the operating point (``benches/reference.spice``). At tt they equal the former operating points to 1 nV. The copies make startup take about 56 s and settling about 39 s at tt, against 19 s and 11 s before.

Register never reset at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With RST_N held low from the start of the ramp, the code stayed at 0 after the ramp. The shim that connects Icarus sets every input to 0 before the register's processes start, so the asynchronous reset sees no falling edge. The register's inputs now pass through buffers that hold them unknown until VDD reaches 0.5 V, and the change from unknown to 0 on RST_N resets the register, as the supply would in silicon.

Settling step taken before the output had settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first settling run gave 0.299 us at tt instead of 0.281 us. The register's outputs read 0 until its reset, so the transient started at code 0 and slewed to 128 and then 127, and the output was still 0.08 LSB below the code 127 level when the second word was loaded. The bits now hold code 128 until the reset has passed (``v(preset)`` in ``benches/register.spice``), so the transient starts from the operating point at code 128, and the step gives 0.282 us.

LOAD fault left the settle row without a figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first settling measure stopped without a figure when the output left the code 127 level while the second word was shifted in. With the register that ignores LOAD, signoff's fault check then found no value to judge and did not count the fault as caught, because a run that gives no figure is no catch. The measure now counts settle_us from the first time the output leaves the code 127 level after the second word starts, or from the first load edge if the output never reached that level, and the second word is shifted at 1.5 us a bit, so that its shift lasts 12 us. A register that moves the code before its load edge then gives a settle time longer than the shift, and one that never loads gives the time between the two load edges. The correct register gives 0.280 us at tt, and the patched copy 11.5 us to 16.1 us at the four corners (``signoff run`` with ``--only faults`` on a copy of the configuration that holds only the settling bench and this fault).

CI time at its limit
~~~~~~~~~~~~~~~~~~~~

With the model bench, its fault, the register in startup and settling and the flow, the first clean-clone CI run took 29.8 minutes. signoff runs each fault at most two corners at a time, so the core fault's four linearity runs took 480 s after the whole circuit's rows, and the core's own configuration added four minutes at the end. The core fault now runs on the core's configuration through the ladder bench (core_dnl, 9.54 to 9.61 LSB), which gave 27.9 minutes, and that configuration runs beside the whole circuit's on three cores, which gave 25.9 minutes. The spec rows of the whole circuit still take about 23 minutes, because the stability bench starts after the 20 mismatch runs of the linearity bench and takes about 450 s a corner.

Compensation capacitors within the MIM budget
---------------------------------------------

The first cut held 6,014 um2 of MIM in the OTA, the dump follower and the feedback (XCC 63 um x 63 um, XCFC 37 um x 37 um, XCF 26 um x 26 um), against 3,000 um2 for a whole channel. The failures below were met while bringing the three to 1,240 um2. Each was found with AC runs of the closed loops at codes 0, 128, 192 and 255, outside the sign-off, on copies of the decks that ``signoff sim signoff/kirtrim.toml stability`` wrote, and the final sizes were then confirmed with the stability bench at all four corners.

Miller capacitor below 1.35 pF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the input pair at 1 uA and a 0.94 pF Miller capacitor, the OTA had 51 to 53 degrees at fast, code 255, with 250 um or 300 um of rppd as the nulling resistor. The crossover rose to 1.3 MHz, where the output pole and the pole of R_fb with the capacitance on SUM both take their share. A lower input-pair current would allow a smaller capacitor, but the thermal noise of the pair grows with it: with a 0.5 uA tail the noise at code 128 rose from 33.5 uVrms to 38.4 uVrms at tt. The pair keeps 1 uA and the capacitor is 30 um x 30 um (1.35 pF), with the output device at 48/2 in weak inversion and 24 uA in the output stage, which raise the output pole.

Nulling resistor too large
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 360 um of rppd (about 183 kOhm, 200 kOhm at res wcs) the OTA fell to 44 degrees at rhigh, code 0, while 300 um gave 72 degrees or more at the same codes. Above the zero the loop gain levels off at about gm1 x R_Z, and once that level reaches one the crossover jumps to several MHz. RZ is 270 um (137 kOhm at tt), which gave 64 degrees or more at ff, 0 C and 1.32 V with res wcs, the highest resistor against the fastest transistors.

Small OTA mirror
~~~~~~~~~~~~~~~~

A single 4/10 mirror device in place of two 10/10 in series gave 26 degrees at rhigh and 32 degrees at tt, code 0. The large mirror puts about 2.2 pF of gate on Z, so its pole lies below the crossover, and above it only the direct half of the pair's current reaches Y, which lowers the gain at the crossover. The large mirror was chosen for its flicker noise and is now also part of the compensation, so it must not be made smaller or shorter without a new stability run.

Longer OTA output device
~~~~~~~~~~~~~~~~~~~~~~~~

A 72/3 output device raised ota_gain_db at tt by 1.8 dB but lowered it at fast by 2.5 dB, and left 56 degrees at tt and 57 degrees at fast against 71 and 67 degrees, because its gate capacitance on Y lowers the pole of the nulling resistor. The output device stays 48/2.

Smaller dump follower capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 8/4 input pair at 0.5 uA, a 14 um x 14 um capacitor (0.29 pF) left the dump loop 55 degrees at fast, code 0, where MFN carries its least current and has the least gm. The pair is now 2/8, which lowers its gm, and a 50 um rhigh nulling resistor (162 kOhm) gives 70 degrees at fast. DUMP then sits up to 5.5 mV above SUM at code 255 against 2 mV before, because the follower's loop gain fell from about 61 dB to 55 dB at tt.

Open-loop gain still below 70 dB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ota_gain_db is 68.4 dB at tt, 65.6 dB at slow, 65.8 dB at fast and 66.8 dB at rhigh, against 65.2 dB at tt before (58.6 dB to 63.7 dB at the other corners in AC runs at four codes), and still short of the 70 dB budget. At code 0 the output device sees only 0.4 V, and at code 255 and slow the load device has 0.14 V. The figure also counts the common-mode response of the pair, because the bench drives VREF, and a mirror of two 3/10 in series gave up to 101 dB at slow but only 59 dB at fast. INL is 0.04 LSB at slow, 0.07 LSB at rhigh and 0.17 LSB at fast, against 0.07 LSB, 0.09 LSB and 0.17 LSB before.

Mismatch stretch and the bias loop
----------------------------------

The 20-seed worst DNL of the unit of two 24/9 halves was 0.544 LSB against the 0.5 LSB stretch. The mid-scale analysis in the design review (finding E2) puts most of it on the threshold term of the MSB split's upper sections, which ran at a gm/Id of 6 to 14 per volt. Three units of the same 432 um2 were tried, each with a lower aspect ratio and therefore a higher overdrive. Each was simulated with ``scripts/mismatch.py`` (sigma of the mid-scale DNL from the kit's mismatch coefficients) and with ``signoff sim signoff/kirtrim.toml linearity``, on the schematics.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Unit
     - VG at tt
     - Sigma of DNL at 127, tt
     - DNL at fast
     - 20-seed worst
   * - before
     - 2 x 24/9, aspect 1.33
     - 0.373 V
     - 0.188 LSB
     - 0.27 LSB
     - 0.544 LSB (CI run on 9e33f41)
   * - 1
     - 4 x 16/6.75, aspect 0.59
     - 0.461 V
     - 0.127 LSB
     - 0.408 LSB
     - 0.338 LSB
   * - 2
     - 4 x 18/6, aspect 0.75
     - 0.438 V
     - 0.140 LSB
     - 0.336 LSB
     - not run
   * - 3
     - 4 x 20/5.4, aspect 0.93
     - 0.412 V
     - 0.150 LSB
     - 0.247 LSB
     - 0.434 LSB

Attempt 1 met the stretch with the most margin, but its DNL at fast rose from 0.27 LSB to 0.41 LSB. With the gate current of every ladder and replica device switched off (``altermod`` with ``swigate=0`` on copies of the decks) the DNL at fast fell to 0.03 LSB, so the rise is gate tunnelling. At fast a bottom section draws 1.6 nA through its gate at a VG of 0.44 V, and the injected current does not divide in binary ratio. Gate tunnelling grows about fivefold for 0.12 V more on VG, so the overdrive that buys mismatch costs systematic DNL at the hot corner. Attempt 3 takes less overdrive and keeps the DNL at fast below that of the first unit. The attempt 1 runs had three sections of 16/9, and the unit was then split into four sections of the same length so that each unit's sections form two point-symmetric pairs in the array.

IREF pin without headroom
~~~~~~~~~~~~~~~~~~~~~~~~~

With the unit of attempt 1 and the former bias, VG rose by 0.09 V and the IREF pin, one follower Vgs above VG, reached 0.898 V at slow, leaving 0.18 V for the reference source against the 0.30 V that it needs. The follower's gate is now driven from IREF through a PMOS source follower, so the IREF pin sits one NMOS Vgs above VG less one PMOS Vgs, 0.44 V at tt and 0.54 V at slow.

Operating point lost with the follower's well on its source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the PMOS follower in a well of its own, tied to its source, three of the 20 mismatch runs had a code whose operating point failed gmin and source stepping and fell back to a transient operating point (seed 3 at code 228, for example), and the bench's log check failed them. The same code with the former bias, or with the well on VDD, converged by dynamic gmin stepping. The well is now on VDD, which raises the PMOS Vgs by its body effect.

Start-up transient four times slower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the well on VDD, a 2/1 VG follower was tried to win back the IREF pin's height at fast. The first 20 us of the start-up transient then took 200 s against 46 s, and a 4/4 follower, which lifts P further, took 30 s. The follower is 4/4, so the IREF pin is 0.39 V at fast, 0.18 V above the replica's drain.

VG loop compensation
~~~~~~~~~~~~~~~~~~~~

The former loop held 58.8 pF of MIM on the IREF node behind 41 kOhm. With the smaller replica and the new follower the loop was compensated again with hv varactors in accumulation, which leak no gate current, and each trial was run as an AC response of VG to IREF at code 128 (outside the sign-off, then with the stability bench). With the 4/4 follower, twelve varactors (9.2 pF) and 41 kOhm gave 61 degrees at fast, 50 um and 60 um of rppd gave 50 to 56 degrees, and 140 um gave 82 degrees with twelve and 69 degrees with eight. Eight varactors (6.2 pF) behind 180 um of rppd (92 kOhm) give 74 to 77 degrees at the four corners at code 128.

Noise shares from the whole-device entries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise post took the feedback resistor's share from the whole-device entries that ngspice prints for each device after ``.noise``. For OSDI devices those entries do not hold the sum of the device's own generators: at tt the whole-device entries of all devices added up to 39.0 uVrms against an onoise_total of 32.3 uVrms, while the generators added up to it exactly. The former rfb_share_pct (21 %) was read from them, and the generators give 11 %. The post now adds up the generators of each block and fails when all generators together differ from the total by more than 1 %.

Supply rejection from VDD
-------------------------

The first bias drawn for the psrr row (attempt 1) met it on the extracted DAC at all four corners, so no attempt at the row missed. The trials below were run before it, on copies of the decks that ``signoff sim signoff/kirtrim.toml psrr --schematic`` wrote with the bias subcircuit replaced, and each missed elsewhere, so none was drawn. psrr at slow is 33.4 dB on the schematics for the design that was drawn.

Filter on VC
~~~~~~~~~~~~

A resistor between the VC diode and the VC line, with the cascodes' gates as its capacitor, kept the ripple of MP2's current off VC above the loop's bandwidth. With 520 kOhm of rhigh, the size of the former resistor from VDD to P, psrr at slow rose from 33.4 dB to 35.6 dB. The replica noise post then stopped, because the gain from IREF to VG varied by 19.5 % over 1 Hz to 100 kHz at tt against its 10 % limit (``signoff sim signoff/kirtrim_replica.toml replica --schematic``). In that bench the VC line holds only the replica's cascode, so the filter's pole lies inside the band, and VC takes part in the VG loop through MB1, VD and MP2. The filter was dropped. The cascode on P for the MB1 stack (MB1K) keeps VD closer to VDD, and without it the drawn design gives 28.8 dB at slow instead of 33.4 dB.

Cascode for MP2
~~~~~~~~~~~~~~~

VC still carries the ripple of MP2's current. A PMOS cascode with its gate on VG, the only quiet node near the 0.45 V that it needs at slow, gave 15.6 dB at slow when 4 um wide and 24.8 dB when 16 um wide. At 1.08 V it leaves MP2 0.15 V to 0.19 V, so MP2's current follows VG and adds a path around the VG loop. MP2 on IBP under a cascode on VD gave 28.5 dB, since IBP follows VDD less closely than VD. A cascode on a gate line of its own, a 0.5/8 PMOS diode fed by a 0.5/10 NMOS on VG, gave 1.3 dB more at slow and was not drawn, because it needs three more devices and 0.4 uA for that gain. MP2 stays a single 4/4.

Rejection lost on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

psrr at slow is 31.3 dB on the extracted DAC against 33.4 dB on the schematics, both at code 255 and 100 kHz (``signoff sim signoff/kirtrim.toml psrr --corner slow``, with and without ``--schematic``, on 9299d74). The VC and VD trunks run side by side on Metal4 in the channel, 0.25 um apart, and the extraction gives 20 fF between them. VD moves with VDD, and that capacitance injects current into VC and keeps VD from following VDD. The extracted deck at slow with only that capacitor set to 1 aF gives 32.7 dB.

Follower's well on its source, with MPB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MPF is again in a well of its own on P, which once lost operating points of the mismatch runs (see "Operating point lost with the follower's well on its source"). With the follower's current from MPB instead of a resistor, the 20 mismatch runs of ``signoff sim signoff/kirtrim.toml linearity`` at tt and at slow on the extracted DAC found every operating point without the transient fallback (on 9299d74).

Reference after the supply
--------------------------

The refon bench switches the reference on 30 us after the supply, removes it for 10 us and dips the supply to 0.80 V for 2 us. The bias started and recovered within 8 us at all four corners, so it was not changed for it. The bias drawn later for supply rejection recovers within 9.2 us (slow, on 9299d74).

Slow refon run at fast
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kirtrim.toml refon`` took 112 s to 130 s at fast against 16 s to 27 s at tt, slow and rhigh. Once OUT had settled, every third time step at fast was cut eightfold, from 100 ns to 12.5 ns, and the first 150 us took 11.9 Newton iterations a time point against 2.4 at tt. The cause is the kit's hv varactor model. On copies of the fast deck, run for 120 us in ngspice outside the sign-off (17,806 iterations as written), replacing the eight varactors on CZ by linear capacitors of 0.78 pF gave 3,240 iterations, and holding the varactors alone at 27 C gave 3,772. Switching off the varactor's gate current, its substrate diode or its inversion charge delay changed nothing.

A lone varactor behind 92 kOhm, held by a source, shows it. At 70 C a 50 us transient takes 1,020 iterations at 0.3860 V and at 0.3869 V, but 29,018 at 0.3863 V and 19,229 at 0.3866 V. At 27 C, 3 of 233 bias points from 0.350 V to 0.408 V in 0.25 mV steps take 13 to 17 times the iterations of the others (0.3858 V, 0.4025 V and 0.4070 V). The model has narrow windows of gate bias where Newton's method converges slowly, and at fast the IREF pin, which is also the varactors' DC level, settles at 0.38660 V, at the edge of one. A copy with ``abstol=1e-10`` took 2,972 iterations. The run stays within its 3 minutes, and neither the options nor the bias were changed for it, because another bias or temperature can land in another window. The options were changed later for every transient, as the next section says.

CPU time
--------

Slow transients from the varactor model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run of 8798f60 the startup transient took 28 minutes at fast against 1.5 to 3 minutes at the other corners, and once OUT had settled its time step was cut eightfold 2,341 times. That deck solved the DUT and two idle copies of the DAC, each copy on a constant supply from its own operating point. The same deck on this tree, with the reference that ends at VDD, ran for more than 11 CPU-minutes at fast before it was stopped; without the copies it took 24 s, with one cut after OUT had settled (``signoff sim signoff/kirtrim.toml startup --corner fast``, eight runs on 8 cores).

The copies were one case of a wider fault: the kit's hv varactor model, whose narrow windows of slow Newton convergence "Slow refon run at fast" describes. Whether a transient lands in one depends on the bias and on the initial operating point. With ``noopiter`` left out of the options (below), the refon transient at tt took 309 s with 526 cuts between 70 us and 180 us, against 18 s and none with ``noopiter``, and the figures of both agree within 0.2 %. The windows come from the model's convergence test on currents of about 1 pA: a lone varactor behind 92 kOhm at 27 C, scanned from 0.350 V to 0.410 V in 0.25 mV steps for a 50 us transient, took 14 to 19 times the median 1,023 iterations at 3 of 241 points with the default abstol of 1 pA, and the median at every point with ``abstol=1e-10``. At 70 C the points 0.3863 V and 0.3866 V took 29,021 and 19,232 iterations, and 1,023 with it. The four transient decks (startup, settling, refon, supply) now set ``abstol=1e-10``, which moves OUT by at most 6 uV through the 64 kOhm feedback resistor. With it every transient took 20 s to 40 s at each of the four corners, 16 runs on 8 cores, and refon at tt and fast gave the same recovery times within 0.2 % (refon_us 6.464 us and 6.474 us at tt); the largest excursion in the dip, a single peak, moved by up to 4 % (25.2 mV and 26.1 mV at fast). The varactors stay: MIM for their 6.2 pF would take about 4,100 um2, over the 3,000 um2 a channel.

Operating points of the sweeps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``noopiter`` in the options every operating point went through dynamic gmin stepping from scratch, about 900 Newton iterations, so linearity took 7.4 to 9.2 minutes a run and stability 10.1 to 14.9 on 8798f60. Without it, the direct Newton solve from ngspice's initial state failed at most codes. Nodesets on eight main nets (IREF, OUT, SUM, DUMP, VG, VC, VD and IBP), taken from the first code's solution, brought linearity at tt from 241 s to 54 s with the same figures. At slow they did not hold: 34 of 256 codes fell back to dynamic gmin stepping, several times within one operating point, and the run took 460 s (six runs on 8 cores). Adding the inner nets of the dump follower and the OTA, or taking the guesses again every 16 codes, left the count unchanged. A DC sweep of the code, which starts each point from the one before, fell back to gmin stepping at most points and was stopped after 23 CPU-minutes.

At code 25 at slow, which failed, nodesets on every net at that code's own solution converged in 5 iterations. From the solution at code 128, the main nets with the inner nets of both amplifiers, the bias and the replica still failed at each of the codes 0, 3, 25, 60, 127, 129, 200, 250 and 255, and adding the core's ladder rungs, branch drains and switch sources made every one of them converge in 19 to 22 iterations. The operating point guesses now hold those 73 nets, every net that does not follow the code, and ``benches/guesses.py`` writes them for the whole DAC and for the ladder bench. Linearity then took 45 s to 50 s at each of the four corners and stability 62 s at slow and fast, with one gmin stepping in each log, for the first operating point; the figures at tt are those of the former sweep to five digits.

Eight bit sources altered one by one
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the nodesets in place, the sweeps first set each code by altering the eight bit sources one after another. The direct Newton solve then failed at most codes and fell back to gmin stepping, though the circuit at each code was the same. The bits now follow one code level, ``vcode``, through B sources behind 2 kOhm (``benches/codes.spice``), and one ``alter`` sets the code.

Idle copies of the DAC in the transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The copies of "No operating point beside the register" are gone. Startup and settling take the LSB and VREF from a copy of the feedback resistor forced by IREF, as linearity does, and the levels of codes 127 and 128 from OUT where it must hold within a quarter LSB, each checked against VREF + code x LSB within 3 % x code + 2 LSB. Settling at fast took 21 s against 69 s with its copies. The first cut took the code 127 level over the last microsecond before the second word. With the register that loads at every SCK edge, OUT still moved 0.28 LSB there, so the post stopped without a figure, which is no catch ("LOAD fault left the settle row without a figure"). Over the last half microsecond it moves 0.17 LSB with the fault and 0.007 LSB without, and the fault gives a settle_us of 10.9 us at tt.


Replica extraction with made-up net names
-----------------------------------------

The first replica layout passed LVS, but netgen matched its two strings only up to 15 symmetries, so the extraction named the strings' middle nodes and the units' inner nodes net_12_37_71 and the like, which no operating point guess can reach. The layout now labels R0n1, R1n1 and every unit's inner nodes on their lower bars, and the extraction keeps the schematic's names.

Replica noise from ngspice's input noise
----------------------------------------

With a test current into IREF as the input of ``.noise``, ngspice's per-generator input noise of the OSDI MOS devices did not add up to its own input total (22 uV against 1.5 nA), while the output generators did. The replica's share is therefore taken from the output generators at VG and applied to the total input noise, which is exact while the gain from IREF to VG is flat. It varies by 4 % to 5 % over 1 Hz to 100 kHz, and the post fails above 10 %.

Bias varicap gates on separate nets
-----------------------------------

The first bias layout joined the top gate strip of each varicap to the bottom strip of the one above, which left the two gates of every varicap on different nets, four nets in all. LVS found the eight varicaps on the wrong nodes. A Metal2 line over each column now takes both strips of every varicap to CZ.

Bias VREF port on a floating pad
--------------------------------

The bias schematic had a VREF port that no device uses. A labelled Metal2 pad for it failed LVS with "the port VREF has no label on a shape", since the kit's KLayout deck, which LVS uses for the hv varicaps, keeps no net without a device. The port was removed from the bias schematic and from its instance lines in the top level and the ladder bench.

Bias DRC
--------

The first bias layout broke six rules. The MPF gate strap started at the edge of the active and covered its inner source and drain columns (Gat.d, Cnt.f), so it now starts 0.15 um above. The PCells' own pSD left 0.22 um gaps between the PMOS (pSD.b), so one pSD shape now covers each PMOS group. The Metal1 of three gate pads began right of their first contact (Cnt.h, M1.c).

Bias extraction refused for its varicaps
----------------------------------------

``signoff extract`` does not run Magic on a cell with hv varicaps and asks for the project's own extracted netlist, so the extract rule of the build fails for the bias. Magic, run on the flattened cell, reads each varicap's gate fingers over its well as about four thin 0.16/0.17 um lv PMOS, and each folded resistor as one strip 187 um long (180 um in the model). A first fix ran Magic by its own script and dropped those PMOS by their length. The bias is now extracted as the whole DAC is: ``make extract`` has signoff extract a copy of the layout without the varicap cells (``layout/magic_copy.py``) against the schematic without the varicaps, joins the parallel fingers, and ``layout/varicaps.py`` puts the eight varicaps back and gives the bent resistors their schematic sizes. signoff then matches the result against the whole schematic.

Assembled DAC
-------------

VG shorted to the replica's inner nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first assembly ran VG up the left side in one Metal2 line 1 um wide, into the replica's gate line at the replica's top edge. That line is 0.3 um wide and runs 0.34 um above the Metal2 pads of the replica's inner nodes, so the 1 um lead covered two of them. LVS found one NMOS too few (a section with both ends on VG is dropped as a shorted dummy) and left VG and the inner nodes unmatched. The lead into the replica now keeps the gate line's 0.3 um, and only the line up the side is 1 um wide.

Nodesets on nets that the extraction does not name
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once every bench simulated the whole DAC's flat extraction, linearity and stability stopped at once with ".nodeset syntax error". The guesses held 14 inner nodes of the replica, and LVS names none of them in the flat extraction, because the replica's two strings of two units are interchangeable. Those nodes left the guesses, which now hold 59 nets for the DAC and 45 for the ladder bench. Linearity at slow, the corner that had needed the inner nets of the bias and the replica, still used gmin stepping only for its first operating point (74 s on the extraction), and the ladder bench at slow likewise (36 s, core_dnl 0.0372 LSB).

The noise post took the shares of the feedback resistor and the replica from the device names of the hierarchy, which the flat extraction renumbers, and stopped. It now finds them by their nets. The feedback's two rhigh halves are the only rhigh on OUT or SUM. A replica device touches a net that the replica names, or is a section on VG whose ends are VSS or unnamed nets, since the replica's inner nodes are the only ones that LVS leaves unnamed. At tt the shares are 10.73 uVrms for the feedback and 9.56 uVrms for the replica, as on the schematics (10.73 and 9.558).

Mismatch stretch on the whole extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every row on the whole extracted DAC (``signoff run signoff/kirtrim.toml --only spec -j 2``), dnl_mismatch_stretch is missed: 0.741 LSB at sample 13, against 0.5 LSB, while the other 19 samples lie between 0.053 and 0.346 LSB. The same 20 seeds on the schematics (``signoff sim signoff/kirtrim.toml linearity --corner tt --schematic --samples 20``) give at most 0.391 LSB, 0.191 LSB at sample 13, and the two runs agree within 0.1 LSB at most other samples. Both worst codes are 127, the MSB split. The extraction holds the same devices, so the difference was taken to be which draw each device gets, since the draws follow the devices' order in the netlist, which the flat extraction changes. dnl_mismatch itself is met, 0.741 LSB against 0.9 LSB.

The cause is a different draw, not an error of the extraction. The kit's MOS subcircuit draws a threshold shift (3.9 mV um over the square root of the area for sg13_lv_nmos), a mobility factor, a width and a length for each instance, and ngspice hands the draws out in the order in which it expands the instances. Two small decks at seed 13 showed that swapping two subcircuit instances swaps their draws whatever their names, that alterparam and reset keep them, and that an sg13_lv_nmos whose line gives its junction areas takes other draws than the same device whose areas the kit computes from the finger count. The flat extraction lists its devices in Magic's order and gives each its areas, so every device draws differently from the schematics.

The deck that ``signoff sim signoff/kirtrim.toml linearity --corner tt --samples 2`` wrote for sample 1, with its seed set to 13 and run by ngspice in a copy under build/, gives 0.741 LSB at code 127 as the sign-off did. Its operating points are sound. The log holds no transient fallback, X0 to X7 and XT lie within 1.1 mV of each other at codes 127 and 128, SUM is at 0.4002 V and V(DUMP) - V(SUM) is 4.0 mV. The step from code 127 to 128 is 1.749 LSB, so the MSB carries too much current. Each MOS device's delvto and factuo were read from ngspice after one operating point of that deck and of the schematic's, at seeds 1 to 20. The 2320 threshold draws of the ladder sections have a standard deviation of 1.002 times the kit's sigma on the schematics and 1.004 on the extraction. At sample 13 the extraction gives XML7sbd of the core, the upper section of the MSB's second unit with its drain on X7, a threshold shift of -1.65 mV. That is -4.4 sigma, the largest of the extraction's 2320 draws, and a lower threshold raises the MSB's current. The same deck with only that shift set to zero by alter gives 0.424 LSB at code 127.

``scripts/draw_order.py`` writes the extracted subcircuit with its devices in the schematic's order. With its output as the cells of the sample-13 deck, the run gave 0.260 LSB at code 127 with the extracted areas, since the kit still takes other draws for devices with given areas. With the areas left to the kit (``--kit-areas``), 209 of the 213 MOS devices get the schematic's draws, every ladder section among them, and sample 13 gives 0.192 LSB at code 191 against 0.191 LSB at code 191 on the schematics. The four devices whose draws still differ are the dump follower's 2/8 devices, drawn as two fingers and in the schematic as one. The schematic's deck that ``signoff sim signoff/kirtrim.toml linearity --corner tt --schematic --samples 2`` wrote for sample 1 and the extracted deck with the reordered cells and the kit's areas, each run at seeds 1 to 20, agree within 0.002 LSB at every seed, with no transient fallback, and give at most 0.391 and 0.392 LSB, both at sample 16 and code 127. The extraction therefore adds no error to the MSB split, and the stretch row is missed on a rare but legitimate draw. Nothing in the design was changed, and the row stays missed on the 20 extracted samples. The OTA's later mirror of four devices a side moved the draws once more, and the clean-clone CI run of 6b8c0ee gave at most 0.372 LSB over the 20 extracted samples, so the stretch row is met there.

OTA open-loop gain
------------------

ota_gain was 70.60 dB at tt and rhigh, 68.04 dB at slow and 65.17 dB at fast on the schematic, against 70 dB. Each attempt below was run on copies of the decks that ``signoff sim signoff/kirtrim_ota.toml openloop --schematic`` wrote, with the OTA replaced, and its phase margin on copies of the stability decks at codes 0, 64, 128, 192, 224, 240 and 255, both outside the sign-off. The attempt that was kept was then run with the benches themselves.

Where the gain was lost
~~~~~~~~~~~~~~~~~~~~~~~

At slow the first stage gave 39.6 dB and the second 28.5 dB. The second stage's gds was shared between M6 (5.8 uS) and M7 (7.0 uS), which had only 0.17 V across it against a saturation voltage of 0.13 V. The first stage's output conductance was the mirror's stack, about ten times that of the pair. At fast the first stage fell to 32.7 dB. Y sits at the Vgs of M6, 0.17 V there, so the upper mirror device M4b had 0.133 V across it against a saturation voltage of 0.137 V and no longer acted as a current source.

M6 as a stack
~~~~~~~~~~~~~

Two 48/2 devices in series for M6, with the mirror as four 10/5 in series on each side, gave 76.6, 72.5, 75.3 and 76.6 dB. The OTA's phase margin then fell to 49.8 degrees at tt, 49.3 at slow, 53.1 at fast and 41.6 at rhigh, with the crossing near 1.8 MHz against 1.3 MHz (``signoff sim signoff/kirtrim.toml stability --schematic`` at the four corners). The stack of M6 alone cost the same 30 degrees, and two 24/2 in series, with the gate area of the former M6, still left 57.4 degrees at fast. The stack was dropped.

Longer mirror alone
~~~~~~~~~~~~~~~~~~~

Four 10/5 in series on each side of the mirror, with the gate area of the former mirror, raised the first stage by 3 dB at tt and left the phase margin unchanged, but the gain at fast stayed at 64.7 dB, because Y was still below the mirror's knee there.

Narrower, longer M6 and a longer mirror and load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A narrower M6 raises its Vgs and with it Y, which keeps the mirror's output device saturated at fast, and a longer M6 and M7 lower the second stage's gds. The OTA now has the mirror as four 10/7.5 in series on each side, M6 at 24/3 in four fingers and M7 at 144/3 in 24 fingers, the W/L of the former M7, so that it still carries 24 uA from IBP. On the schematic ota_gain is 75.21, 71.85, 74.54 and 75.21 dB, and on the extraction 75.23, 71.86, 74.66 and 75.23 dB (``signoff run signoff/kirtrim_ota.toml``). The OTA's phase margin on the schematic is 75.6 degrees at tt, 77.7 at slow, 70.8 at fast and 78.8 at rhigh, all at code 255, with the crossing lowered from about 1.3 MHz to 0.9 MHz by the larger mirror. On the whole extraction the OTA's margin is 68.5 degrees at tt, 71.7 at slow, 65.3 at fast and 71.5 at rhigh, against 70.1, 74.5, 67.0 and 72.4 with the former OTA (``signoff sim signoff/kirtrim.toml stability`` at the four corners), and the lowest margin of the three loops is 63.8 degrees, the dump follower's at fast, as before. On the schematic, linearity, settling, start-up and refon stay met at the corners run, with INL of at most 0.13 LSB at fast, settle_us of at most 0.16 us and start-up within 15.8 us, and the noise at tt is 31.6 uVrms. The OTA is 97.2 um by 50.1 um, 4,866 um2, and still fits the row without widening or raising the DAC.

Register fault without a figure after the OTA change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the OTA above, the fault reg_ignores_load_settle was no longer caught in the clean-clone CI run of 6b8c0ee. The faulty register steps the code through 0, 1, 3 and on to 127 at every SCK edge of the first word, so OUT slews behind it until about 2 us, overshoots the code 127 level by 4 mV and decays with a time constant of about 0.5 us. It still moved 0.8 LSB over the half microsecond before the second word at 4 us, so the post found no code 127 level and gave no figure, which is no catch. The second word now starts at 6 us. The fault then gives settle_us of 11.8 us at tt, and the clean design 0.176 us (``signoff sim signoff/kirtrim.toml settling --corner tt``, with and without the patch).

Copies of the DAC that did not tile
-----------------------------------

Five copies of the DAC of f9b886e, each with its bounding box as its outline and placed as in ``kirtrim_tile``, gave 52 Act.b markers in the kit's deck along the shared top and bottom edges, and LVS found D7_B to D0_B shorted to D7_C to D0_C and the VDD of each row open (``signoff run signoff/kirtrim_tile.toml --only drc,lvs`` on that tile). The Activ of the replica's and the core's tie strips lay 0.03 um from the outline with their pSD on it, the code inputs' Metal2 ran out to the right edge, and the supply straps stopped short of both sides. The outline is now set around every shape at half its layer's least space in the kit's rules (0.155 um for pSD, 0.105 um for Activ, 0.12 um for Metal2 to Metal5, 0.9 um for NWell, whose neighbour has another VDD). Every signal pin ends 0.12 um inside the top edge, and the straps run across the whole width. The DAC is 474.3 um by 111.3 um, 52,797 um2, and the tile has no DRC violation and an LVS match of 1,170 devices and 59 ports.

Code inputs too close for the wide-metal rule
---------------------------------------------

The code inputs first rose to the top edge as 0.5 um Metal4 lines at a pitch of 0.71 um, 0.21 um apart over 27 um to 50 um. The kit's deck passed them, but ``make rules`` found seven M4.e violations, since a line wider than 0.39 um needs 0.24 um over a parallel run above 1 um. The pitch is now 0.74 um.
