Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and worked from the requirements and the plan alone. Each finding below names the case that fails, how serious it is, what changed, and the bench or run that shows it. Findings R1 to R8 and m1 to m7 come from the first review, S1 and S2 from the second, D1 to D6 from a review of the first cut on transistors, E1 to E6 from a review of the built specification, F1 to F5 from a review of the plan for drawing the whole DAC, G1 to G6 from a review of the margins work, its clean-clone CI run of 8798f60 and its logs, and H1 to H6 from a review of the drawn DAC (a clean-clone CI run of 89033d6 with its logs, crossings outside the plan's list, an AC run from VDD to OUT, the DAC placed from its LEF in the kit's OpenROAD flow and 2 x 2 arrays under the kit's DRC deck) and of the plan of the PMOS variant. C1 is a change made after D3 that moves the plan's node budget for X; it was worked through in the runs named in its row, but no reviewer outside the design has read it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - At ff, 1.32 V and 70 C the ladder's pinch-off rises, so a drain window set at 0 C leaves the ladder out of saturation.
     - serious
     - VC comes from a diode of cascode fingers at a higher density than the branches, stacked on a VG-gated slice of the ladder unit, so X follows the ladder's pinch-off with temperature. The first cut held X above pinch-off with two fingers. C1 now puts it below the knee with six.
     - dnl and inl at fast, with x_spread_mv printed by the linearity bench at every corner
   * - R2
     - At ss, 1.08 V and 0 C full scale is 138 mV below VDD, and with rhigh at wcs the top codes clip at 1.08 V.
     - serious
     - The OTA's PMOS load runs in weak inversion, 20 uA from IBP, so it keeps its gain within 0.1 V of VDD. The supply limit at res wcs goes in the datasheet.
     - inl and gain_error at slow and rhigh; the crossing runs in ``doc/crossings.rst``, where res wcs at 1.08 V and 0 C clips above code 249 and stands in the pending list
   * - R3
     - Dumping to VDD shorts VDD to SUM during a switch overlap and moves X with the bit state.
     - serious
     - A dump follower holds DUMP at SUM. It takes a fixed 10 uA from the VD line, and a PMOS-input error amplifier on SUM drives an NMOS that returns to VSS what the cascodes do not take. The first cut's PMOS pass device ran out of range at ss, 70 C and 1.08 V (see the design failures). Cascodes are 8 um long.
     - x_shift_mv and sum_dump_mv from the linearity bench (1.7 mV to 2.0 mV at the four corners), glitch_mv from the settling bench, and the crossing runs
   * - R4
     - A 450 um2 unit at moderate inversion needs L above the model's 10 um.
     - serious
     - Each 20 um by 21.6 um unit is four series sections of 5.4 um, each with two 10 um fingers (E2).
     - tests/test_schematics.py reads every netlist and fails on L above 10 um or a finger above 10 um
   * - R5
     - No ngspice run lets the register drive the DAC, so a register that ignores LOAD passes every analog row.
     - serious
     - The startup and settling benches run ``rtl/kirtrim_reg.sv`` in Icarus through d_cosim, with its outputs scaled by VDD and driving D7 to D0 through 2 kOhm with 0.2 ns edges. Startup ramps VDD with RST_N low and releases it at 12 us, so code 128 comes from the register's reset. Settling shifts in 127 and loads it, then shifts in 128 at 1.5 us a bit and loads it, and settle_us counts from the first time the output leaves the code 127 level, so a code that moves before its load edge fails the row.
     - startup and settle rows with the register in the run (clean-clone CI on 9e33f41: startup 42.3 us to 49.2 us, settle 0.280 us to 0.319 us at the four corners); the fault reg_ignores_load_settle, caught by the settle row with 11.5 us to 16.1 us in the same run
   * - R6
     - VG is only 0.32 V at fast, too low for the replica's cascode if VG sits on its drain.
     - serious
     - The replica's diode loop closes through a PMOS source follower from IREF and an NMOS follower onto VG, so the IREF pin sits one NMOS Vgs above VG less one PMOS Vgs (E2).
     - gain_error at fast; startup, with the VG overshoot and settling after a 10 % IREF step
   * - R7
     - Cascodes scaled in width shift X[0] 40 mV to 80 mV below X[7] through the narrow-width threshold.
     - serious
     - Cascode k is 2^k fingers of 1 um by 8 um, the replica's 256, so every finger has the same width and current.
     - x_spread_mv at every corner; dnl at slow
   * - R8
     - Units large enough for the 0.5 LSB stretch put about 600 pF on VG and break start-up.
     - serious
     - The unit is sized for the binding mismatch row (432 um2), and the follower charges VG.
     - startup at every corner; dnl_mismatch_stretch printed
   * - m1
     - Gate tunnelling current at fast shifts the mid-scale DNL.
     - minor
     - None, because a smaller gate would break the mismatch budget. With the gate current switched off in a copy of the model, DNL at fast fell by 0.08 LSB (D3), so it is a minor part of the systematic error.
     - the ladder bench prints gate_na_per_branch at every corner, against the 0.5 nA budget, with dnl at fast; the figures and the rise with the longer unit are under E2
   * - m2
     - Reset leaves SDO unknown if only the code register is reset.
     - minor
     - RST_N clears the shift register and sets the code to 128.
     - logic_unknowns: the logic bench counts every unknown D or SDO after the first reset, including a reset from the unknown power-up state (0 in the clean-clone CI run on 9e33f41, with 210 resets and 34,714 checks)
   * - m3
     - A settling measure can pass a dead step.
     - minor
     - settle_us is measured against V(128), the operating point at code 128 that starts the transient (the bits are held at 128 until the register's reset), and the measurement fails when the output is not within the band at the end. An output that never leaves code 127 before the end fails, and one that sits at 128 while 127 is loaded gives the time between the two load edges.
     - tests/test_settling.py: a known exponential, a dead step, a step to the wrong code, a code that moves while shifting and a code that never loads
   * - m4
     - rhigh flicker noise at 0.5 um width adds about 12 uVrms.
     - minor
     - The feedback resistor is 2 um wide.
     - rfb_share_pct from the noise bench, taken from the noise generators since the whole-device entries of OSDI devices do not add up (see the design failures)
   * - m5
     - The VG capacitance does not filter the replica's noise in band.
     - minor
     - Claim dropped, replica noise budgeted.
     - noise at every corner
   * - m6
     - Phase margin is worst at code 255, where the second stage loses the 8 uA it sources.
     - minor
     - A Miller capacitor with a nulling resistor, and Cf across the feedback resistor. Both were made smaller for the MIM budget (E1).
     - phase_margin over all 256 codes, with pm_worst_code printed
   * - m7
     - The mismatch budget left out the systematic DNL.
     - minor
     - Budget is systematic plus 3.3 sigma.
     - dnl_mismatch over 20 seeds at tt
   * - S1
     - The VG follower closes a two-pole loop (the IREF node and about 200 pF on VG) with only a few degrees of margin, and no row checked it.
     - serious
     - An rppd in series with a capacitor on the IREF node puts a zero below the loop crossing. The capacitor takes no gate current from IREF, first as MIM and now as eight hv varactors in accumulation behind 92 kOhm (E1). The stability bench reports the VG loop and the dump follower beside the OTA, and pm_deg is the lowest of the three.
     - phase_margin at every corner; before the fix the VG loop had 40 degrees at tt and overshot by 47 % after an IREF step
   * - S2
     - The start-up row can pass when the circuit settles in a wrong state, because the output is timed against its own last sample.
     - serious
     - startup_us is timed against V(128) from a separate operating point at full supply, and OUT must stay within 0.5 LSB of it until the IREF step at 150 us.
     - startup at every corner; tests/test_settling.py checks that the band must hold at the end
   * - D1
     - The core, the block to be drawn, held the dump follower with its rhigh and cap_cmim, so its layout could not match a schematic of the ladder, cascodes and switches alone.
     - serious
     - The dump follower is a leaf of its own (``dump``), simulated as a schematic. The core holds the ladder, the 9 cascodes and the 16 switches, which is what ``layout/core.py`` draws.
     - LVS of the core in ``signoff/kirtrim_core.toml`` (125 devices and 21 ports match since E2); the stability bench still prints pm_dump_deg
   * - D2
     - The irregular leaves were rows of symbols with net labels written by a script, so the OTA's or the VC generator's topology could not be read off the sheet.
     - serious
     - bias, dump, ota and feedback are drawn in xschem with wires. The generator writes only the regular leaves (replica, core and drivers).
     - a one-off comparison of the netlists before and after the redrawing (equal devices and parameters, netgen "Circuits match uniquely" for each leaf) and unchanged linearity and stability figures at tt
   * - D3
     - The systematic DNL (0.21 LSB at tt, 0.34 LSB at fast) exceeded its budget, and the 20-seed worst (0.511 LSB) missed the 0.5 LSB stretch. Gate tunnelling was suspected.
     - serious for the stretch
     - A linearity run with the ladder's gate current switched off in a copy of the model gave 0.19 LSB at tt and 0.26 LSB at fast, so gate current is a minor part. The main cause is the drain conductance of the saturated shunt halves. See C1 for the fix.
     - dnl at every corner, core_dnl of the extracted core alone, dnl_mismatch_stretch; the diagnosis runs are described in the design failures
   * - D4
     - r3_cmc prints "vmax" warnings in every run, which would hide a real overstress.
     - minor
     - None needed. The kit gives its resistors no vmax, so the model's default of 9.9e9 V applies (a lone rhigh at 9e9 V is silent and at 2e10 V warns). Every warning of a fast linearity run (658 of 658) falls inside dynamic gmin stepping, where the Newton iterates leave the solution by that much. No converged point is concerned, and in the last clean-clone sign-off run all 18,810 warnings of all benches fall inside gmin or source stepping. Because the bound is 9.9 GV, the warning could never flag a real overstress either.
     - a count of the warnings inside and outside the stepping phases in the run logs of ``signoff sim signoff/kirtrim.toml linearity --corner fast`` and of the clean-clone sign-off run
   * - D5
     - During the supply ramp OUT reaches about 1.15 V and VG about 0.65 V, and no figure reports it.
     - minor
     - The startup bench prints out_peak_v, out_peak_us, vg_peak_v, vg_peak_us and vg_above_final_mv as diagnostic figures. The datasheet will state them.
     - startup at every corner; ``tests/test_startup.py`` picks the higher of two bumps in both orders
   * - D6
     - The gate-current probe named schematic devices, which the extracted core renames.
     - minor
     - The linearity bench no longer probes devices. The ladder bench feeds the core's VG port through a 0 V source of the bench and prints gate_na_per_branch, the whole gate-line current over the nine branches, which is the same on the schematic and the extraction.
     - ladder at every corner
   * - C1
     - Lowering X below the ladder's knee (166 mV at tt, 194 mV at fast) takes the shunts out of saturation. A branch's current then follows its drain, so a cascode's threshold mismatch moves it about three times more than before (estimated from a ladder run with one drain moved by 1 mV), and the gain error grows with the replica's 4 mV higher drain.
     - serious for mismatch
     - Taken, because the drain-conductance error that it removes is larger. The VC diode MV2 has six fingers (5.3 times the branch density). Systematic DNL fell from 0.21 LSB to 0.12 LSB at tt and the 20-seed worst from 0.511 LSB to 0.427 LSB on the schematic. Gain error rose from 0.74 % to 1.28 % at tt. The VG loop then needed a larger capacitor, and the one on the IREF node is now MIM, whose lack of gate current brings the gain error to 0.82 % at tt and 1.24 % at slow, against the 1 % budget.
     - dnl_mismatch and dnl_mismatch_stretch over 20 seeds on the extracted core, gain_error at every corner, x_spread_mv
   * - E1
     - The VG loop's 58.8 pF of MIM (39,200 um2) and a replica that is a second full ladder (10,800 um2 of gate) would make the drawn DAC about 0.08 mm2, and the leaves held 45,200 um2 of MIM a channel, so fewer than four channels fit under MIM.gR.
     - serious
     - The replica is two strings of two ladder units (16 sections, 1,728 um2 of gate), which has the whole ladder's aspect ratio, behind its 256 cascode fingers (2,048 um2). The VG loop is compensated by eight hv varactors in accumulation (6.2 pF, 1,247 um2 of gate) behind 92 kOhm of rppd. The OTA's Miller capacitor is 1.35 pF (900 um2), the dump follower's 0.30 pF (196 um2) and Cf 0.22 pF (144 um2), so a channel holds 1,240 um2 of MIM against 3,000 um2 (aim 680 um2).
     - replica_noise_uvrms from the noise bench against its 12 uVrms share, pm_vg_deg at every corner, startup; the area of each drawn leaf comes with the drawing of the other blocks
   * - E2
     - The 0.5 LSB mismatch stretch was missed (0.544 LSB on the CI seeds), and more overdrive had no room, because the IREF pin sat one follower Vgs above VG, 0.308 V below VDD at slow.
     - serious for the stretch row
     - The unit is four 20/5.4 sections (aspect 0.93 against 1.33) at the same 432 um2, after three recorded attempts (design failures, "Mismatch stretch and the bias loop"). A PMOS source follower now shifts IREF up before the VG follower, so the IREF pin no longer stacks a Vgs on VG. The analysis below gives the expected sigma for each unit.
     - dnl_mismatch_stretch over the 20 CI seeds; the project row iref_headroom (at least 0.30 V) at every corner and crossing; dnl and x_shift_mv at fast; vg_loop_margin
   * - E3
     - ngspice replaces a failed operating point by a transient one without failing, so a wrong point could give a passing figure.
     - serious
     - Every deck bench echoes a marker before each code or step, and its post first runs ``measure/oplog.py``, which fails on "Transient op started" or "finished" in the log, naming the code or step, the corner and the seed. The model bench checks its own logs the same way.
     - tests/test_oplog.py on short logs in tests/cases/oplog (a fallback must fail and name its code, a clean log must pass, an empty one must fail); the check failed three mismatch runs of a bias with the PMOS follower on its own well (design failures)
   * - E4
     - No figure gave the current that a channel draws while its bias settles at power-up.
     - minor
     - The startup bench prints idd_peak_ua and idd_peak_us, the peak of the current from VDD and IREF before the IREF step and its time.
     - startup at every corner; the datasheet's power-up table
   * - E5
     - The crossing runs predated the register in the loop and the final devices.
     - minor
     - ``make crossings`` runs again on the final design, and ``doc/crossings.rst`` and the datasheet's operating limit come from it.
     - ``doc/crossings.rst``
   * - E6
     - The model was fitted at tt only, so a column simulation at another corner had no parameters to use.
     - minor
     - ``make model-corners``, outside CI, fits the model at each of the four corners and writes each parameter set beside the model subcircuit (``model/kirtrim_model_CORNER.spice``).
     - the model records, section "Fits at every corner", with error_lsb at each corner on the whole extracted DAC
   * - F1
     - The first leaf budgets left 1,200 um2 of a 50,000 um2 DAC for wiring, and 45,200 um2 of MIM a channel would let fewer than four channels fit under MIM.gR.
     - serious
     - The DAC's budget is its leaves plus 10 % (53,000 um2, aim 34,000 um2), and a channel holds 1,240 um2 of MIM against 3,000 um2, the VG loop's capacitor being hv varactors. The assembled DAC is 52,820 um2, above the aim because the core's single array sets its width.
     - the area goal of every leaf's configuration and of the DAC's (kirtrim.area_um2 at most 53,000 um2); the MIM table of the datasheet
   * - F2
     - A replica of one unit would raise the output noise about fivefold through VG.
     - serious
     - The replica is two strings of two units, and its own configuration judges its share of the output noise at code 128 against 12 uVrms on its extraction.
     - replica_noise at the four corners (11.9 uVrms at rhigh, the closest); noise and noise_stretch on the whole extraction
   * - F3
     - More overdrive had no room for the IREF pin at slow and moved the cascode window at fast.
     - serious
     - Taken under E2: the PMOS level shift gives the room, and the bias's own configuration judges the pin's headroom on its extraction.
     - iref_headroom on the whole extraction and bias_iref_headroom on the bias's extraction, at least 0.30 V at every corner
   * - F4
     - A capacitor over another leaf would belong to neither leaf's LVS, the rows would be judged on leaf extractions joined by ideal wires, and the kit's deck misses partial LU.b violations.
     - serious
     - Every MIM lies over its own leaf's devices, so each leaf's LVS sees its whole schematic. ``signoff/kirtrim.toml`` lists the top cell ``kirtrim`` alone with the assembled layout, and ``layout/rules.py`` runs on every leaf and on the assembled DAC.
     - LVS of every leaf and of the DAC (234 devices); every row of ``signoff/kirtrim.toml`` on the whole extraction; ``make rules``
   * - F5
     - An extraction with every finger would hold about 800 devices and push CI past 30 minutes.
     - serious
     - ``layout/merge.py`` joins parallel fingers in every extraction, 920 fingers into 222 devices for the whole DAC, and the DAC's own row is one bench of five operating points.
     - the time table of the clean-clone CI run that the README's results name
   * - G1
     - The startup transient at fast took 28 minutes, two short of signoff's limit for one run, and once OUT had settled its time step was cut eightfold 2,341 times.
     - serious
     - The kit's hv varactor model has narrow windows of bias where Newton's method converges only with currents allowed more than its 1 pA default abstol; the deck's idle DAC copies, on a constant supply from their own operating point, sat in one at fast, and the refon transient at tt fell into one after a direct initial operating point. The copies are gone (G5) and the transient decks set abstol to 0.1 nA, which moves OUT by at most 6 uV (design failures, "Slow transients from the varactor model"). startup_us keeps its meaning.
     - the time table of the clean-clone CI run that the README's results name, with every transient within its budget at the four corners, and the crossings' run times in ``doc/crossings.rst``
   * - G2
     - The benches' IREF was an ideal current source from VDD, so the IREF pin stood at 3.46 V to 3.67 V with VDD at 0 V, and every power-up figure started there.
     - serious
     - Every bench takes IREF from ``benches/reference_current.spice``, a source on VDD that gives {iref} with its 100 MOhm while the pin has 0.30 V of headroom (within 12 ppm) and falls to no current as V(IREF) reaches V(VDD). Every transient's post runs ``measure/refpin.py``, which fails, naming the time, when V(IREF) passes V(VDD) by more than 50 mV or when the record is missing, and prints iref_over_vdd_mv. The power-up figures were run again.
     - tests/test_refpin.py on the records in tests/cases/refpin (an ideal source's record, a pin above a dipped supply, a missing supply column and a missing record fail; a pin below VDD or just within 50 mV passes); iref_over_vdd_mv of startup, settling, supply and refon at every corner of the CI run
   * - G3
     - No bench showed the reference arriving after the supply, which a readout chip does, and an "absent" reference would still have fed 11 to 13 nA through its 100 MOhm.
     - serious
     - The refon bench ramps VDD with RST_N low and no reference, switches the reference on 30 us after the ramp, removes it for 10 us (no current at all) and restores it. refon_us, the longest recovery to OUT within 0.5 LSB, is a project row at 100 us or less, and the bench prints out_idle_v and idd_idle_ua while the reference is absent. The bias started and recovered within about 8 us as it was, so it was not changed.
     - refon at the four corners of the CI run and at the 14 crossings of ``make crossings`` (4.9 us to 8.3 us on commit c5abba8); tests/test_refon.py
   * - G4
     - Linearity took 7.4 to 9.2 minutes a run and stability 10.1 to 14.9, because every operating point went through gmin stepping from scratch, and the side configuration ran with its own three jobs beside the main run's eight.
     - serious
     - Each sweep's operating points start from nodeset guesses on the 59 nets that do not follow the code, taken from the first code's solution (``benches/guesses.py``), and one code level sets the eight bits. The operating-point fallback check of E3 stays the guard. ``make signoff`` runs the configurations one after another, each with one job a core.
     - the time table of the CI run; one gmin stepping in each sweep's log, for its first operating point
   * - G5
     - The startup and settling decks solved two and three idle copies of the DAC for their reference values, which would each cost as much as the DUT once the DAC is extracted.
     - serious once the DAC is drawn
     - The LSB and VREF come from a copy of the feedback resistor forced by IREF, and the code 127 and 128 levels from OUT where it holds within a quarter LSB, each checked against VREF + code x LSB within 3 % x code + 2 LSB.
     - tests/test_startup.py and tests/test_settling.py (a level that still moves, a level of another code and OUT parked at VREF fail); the fault reg_ignores_load_settle, still caught by settle
   * - G6
     - No bench dipped the supply, and the register in d_cosim keeps its code through any dip, where real flip-flops below their retention voltage do not.
     - serious
     - refon also dips VDD to 0.80 V for 2 us with 0.5 us edges, and its recovery counts in refon_us. The datasheet gives the dip the DAC rides through and its recovery, and says that after a dip below the logic's retention RST_N must be asserted or the code written again.
     - refon at the four corners and the crossings; the datasheet's power-up section
   * - H1
     - 1 V of AC on VDD at code 255 gave 22 dB of rejection at 100 kHz at tt and 18 dB at slow, against 92 dB to 95 dB at DC at code 0, so the loss grew with the code and ran through the ladder current.
     - serious
     - ``make psrr-paths`` drives each leaf's VDD apart on the schematics. It showed the bias's level-shift PMOS taking VDD ripple through its body on VDD and through its rhigh current source from VDD, with VG following it above the VG loop's bandwidth. That PMOS now sits in an n-well of its own tied to its source, takes its current from a PMOS source on VD, a cascode on the VD stack makes VD follow VDD, and one NMOS from VDD, on only while IREF is near VDD, starts the bias. The first drawn bias met the row, so no attempt at it missed.
     - psrr at the four corners (31.1 dB at slow to 41.0 dB at fast in the clean-clone CI run of 3d99f41, against 18.4 dB to 27.1 dB on d11a323) and at the crossings, where res wcs at 1.08 V stays an operating limit for the top codes in the pending list
   * - H2
     - Two copies stacked broke Act.b at their shared edge, since Activ came within 0.03 um of the outline at the top (replica) and the bottom (core), and two copies mirrored side by side joined their D pins, whose Metal2 reached the outline. OUT touched no edge.
     - serious
     - The outline is drawn on prBoundary from every shape plus half its layer's least space, and the build stops if a shape comes nearer. Every signal pin is a Metal4 line 0.5 um wide that ends 0.12 um inside the top edge, the edge that faces the discriminator, and the supply straps cross the whole width. The same tile built from the old DAC gave 52 Act.b markers and D7 to D0 of two copies shorted in LVS.
     - kirtrim_tile's DRC and LVS (five copies on every kind of shared edge, a schematic of separate copies) and its row tile_midscale_dnl at the four corners
   * - H3
     - The DAC is 1.55 times the area of the seed's NMOS DAC, with a gap of about 100 um in its upper row.
     - moderate
     - Not fixed yet. The plan folds the core into a squarer array when both variants are drawn in one floorplan, with each DAC at 40,000 um2 or less.
     - the area goal of each DAC's configuration, once both variants are drawn; until then the 53,000 um2 budget of kirtrim_dac
   * - H4
     - The datasheet gave no spread of offset or LSB from channel to channel, and nothing of the LSB's drift with rhigh.
     - moderate
     - The linearity post prints offset_mv. The datasheet gives the offset and the LSB at each corner and their mean, sigma and worst over the CI run's 20 mismatch samples, the LSB's temperature coefficient from the crossing runs, and the LSB with IREF from a rhigh resistor (``make tracking``).
     - the datasheet's spread tables, written by ``make datasheet`` from the CI run, and the tracking record in the Behavioural model document
   * - H5
     - With rhigh at wcs, 1.08 V and 70 C at ff the OTA's gain at code 255 is about 50 dB, against the 70 dB that the ota leaf row holds at the four corners.
     - moderate for kirtrim, serious for kirtrim_p
     - The stability post prints ota_gain_top_db, the OTA loop gain at 1 Hz at code 255, and the crossing page gives it at every crossing. At 1.08 V and 27 C with rhigh at wcs it is 36 dB to 38 dB on commit e13167e, with about 46 mV between OUT and VDD at code 255, and INL there is still met. kirtrim_p's OTA must keep 70 dB down to OUT = 0.10 V.
     - inl at the crossings (``doc/crossings.rst``); for kirtrim_p, inl at rhigh once it is built
   * - H6
     - A PMOS common-source output device on VDD in kirtrim_p's OTA would make OUT follow VDD at every code, about 18 dB of rejection at 100 kHz.
     - serious, for kirtrim_p
     - kirtrim_p's OTA takes an NMOS output device on VSS with a PMOS load, fed by a folded cascode from an NMOS pair, and its bias references to VDD every element that holds VG_p or the IREF node at 100 kHz.
     - kirtrim_p's psrr row at the four corners, once kirtrim_p is built; it stays under pmos-variant in the pending list until then

Mid-scale mismatch
------------------

The mid-scale DNL from mismatch is set by the split of the MSB: the MSB shunt against the series unit and the rest of the ladder. The L-2L paper's section 2.3 gives the relative current error of one device, with equation 2.2 in saturation and equation 2.3 in the linear region, from A_beta, A_VT and the overdrive. ``scripts/mismatch.py`` takes the operating point of every ladder section at code 128 (Vgs, Vth, Vds and the saturation voltage) and evaluates each section's error by those equations, with the kit's A_VT of 3.9 mV um and A_beta of 0.5 % um. It then weights each section's error by the change of the mid-scale DNL that a relative current error of that section causes in the whole DAC (from a 1 % beta step of that section alone), and adds the sections' shares in power. As a check it also gives the sigma from the kit's coefficients directly, with a 2 mV threshold step and the same beta step for every section and cascode. Every section of both units runs in the linear region at code 128.

.. list-table::
   :header-rows: 1

   * - Unit, corner
     - VG
     - gm/Id, bottom and top section of the MSB shunt
     - Sigma, equations 2.2 and 2.3
     - Sigma, kit coefficients
     - DNL at 127 without mismatch
   * - 2 x 24/9, tt
     - 0.373 V
     - 6.2, 13.6 per volt
     - 0.199 LSB
     - 0.188 LSB
     - 0.121 LSB
   * - 2 x 24/9, slow
     - 0.411 V
     - 6.7, 14.1 per volt
     - 0.193 LSB
     - 0.197 LSB
     - 0.062 LSB
   * - 2 x 24/9, fast
     - 0.333 V
     - 5.5, 12.4 per volt
     - 0.202 LSB
     - 0.170 LSB
     - 0.271 LSB
   * - 4 x 20/5.4, tt
     - 0.412 V
     - 5.0, 13.0 per volt
     - 0.147 LSB
     - 0.159 LSB
     - 0.084 LSB
   * - 4 x 20/5.4, slow
     - 0.450 V
     - 5.4, 13.2 per volt
     - 0.145 LSB
     - 0.167 LSB
     - 0.039 LSB
   * - 4 x 20/5.4, fast
     - 0.375 V
     - 4.4, 12.2 per volt
     - 0.143 LSB
     - 0.145 LSB
     - 0.248 LSB

At tt the kit's coefficients split the sigma of the kept unit into 0.157 LSB from thresholds, 0.026 LSB from beta and 0.041 LSB from the cascodes, against 0.186 LSB, 0.026 LSB and 0.039 LSB for the former unit. The threshold term outweighs the beta term six to sevenfold, so area is the dearer lever, as the paper's equations say. The overdrive lowers the gm/Id of the sections near VSS, but the section at the drain end of each shunt runs close to its pinch-off whatever the unit's aspect, because X sits just below the knee (C1), and it keeps a gm/Id of 12 to 13 per volt and the largest share. A higher overdrive also raises VG, and gate tunnelling then grows faster than the mismatch falls: the unit of attempt 1 (aspect 0.59, sigma 0.127 LSB) gave 0.41 LSB of systematic DNL at fast. The analysis therefore points to overdrive at the same area only as far as the gate current at fast allows, and beyond that to a lower X with larger cascodes, or to area.

The 20-seed runs agree with the analysis. For the former unit the standard deviation of the DNL at code 127 over the 20 CI seeds was 0.183 LSB against 0.188 LSB expected, with a worst \|DNL\| of 0.544 LSB at seed 12 (the same command on commit 8273e26). For attempt 1 it was 0.099 LSB against 0.127 LSB expected, and for the kept unit 0.146 LSB against 0.150 LSB (``signoff sim signoff/kirtrim.toml linearity --corner tt --samples 20``, on the bias before its last change, which moved the expected sigma to 0.159 LSB).
