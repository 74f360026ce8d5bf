# kirtrim

kirtrim is an 8-bit threshold-trim DAC for the column discriminators of a pixel-detector readout chip, in IHP SG13G2 with sg13_lv devices. It adds code x 2.0 mV to a 0.40 V reference, so the output spans 0.40 V to 0.91 V into a 10 pF load, from a 1.08 V to 1.32 V supply and 0 C to 70 C.

An NMOS M-2M ladder divides a copy of the 8 uA reference current into binary-weighted branch currents. A common-gate cascode on every branch holds its drain at the same voltage whatever the code, and each cascode drain is steered either to the summing node or to a dump line that a follower holds at the summing node's voltage. A two-stage Miller OTA holds the summing node at VREF, so the steered current flows through a 64 kOhm rhigh feedback resistor and sets OUT = VREF + code x IREF / 256 x R_fb. The amplifier is outside the division path, so its offset moves the output but not the branch ratios.

```
            .--------------------- dump (follows SUM) --DUMP-------------.
            |                                                             | dump switches (DN[k])
  IREF --> replica + bias --VG--> core: ladder -> cascodes -> switches --SUM--+-- feedback (64k rhigh || Cf) --.
             |          --VC-->            ^                                  |                               |
             |          --VD--> dump       |  DP[k], DN[k]                    '--> ota INN            OUT <---+--> OUT (10 pF)
             |                      drivers <-- D[7:0] <-- kirtrim_reg        VREF --> ota INP
             '--IBP---------------------------------------------------------------> ota bias
```

The datasheet, `doc/datasheet.rst`, is the user guide: ports, the trim register and its timing, the characteristics at each corner, the operating limit, power-up, the behavioural model and the known limits.

## Results

Every block is drawn, and every bench of the specification's rows simulates the extraction of the whole assembled DAC with its wiring capacitance. Each drawn block also has a row of its own on its own extraction. The Netlist column says which netlist each figure comes from.

<!-- results: written by scripts/results.py, do not edit -->

Figures from `signoff run on each configuration in signoff/, from .ci/run on a clean clone (15 min 32 s)` on 2026-12-25, on the tree after commit 3d99f41.

| Row | Limit | Unit | tt | slow | fast | rhigh | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| dnl | ≤ 0.5 | LSB | 0.08417 | 0.03807 | 0.2616 | 0.08419 | extracted DAC | met |
| inl | ≤ 0.75 | LSB | 0.04568 | 0.0323 | 0.1431 | 0.04666 | extracted DAC | met |
| dnl_mismatch | ≤ 0.9 | LSB | 0.3536 (20 seeds) |  |  |  | extracted DAC | met |
| dnl_mismatch_stretch | ≤ 0.5 | LSB | 0.3536 (20 seeds) |  |  |  | extracted DAC | stretch, met |
| lsb_typ | ≥ 1.94 and ≤ 2.06 | mV | 1.998 |  |  |  | extracted DAC | met |
| gain_error | ≤ 3 | % | 0.06008 | 0.2268 | 0.07091 | 0.0537 | extracted DAC | met |
| noise | ≤ 120 | uVrms | 31.51 | 31.11 | 30.21 | 34.49 | extracted DAC | met |
| noise_stretch | ≤ 60 | uVrms | 31.51 | 31.11 | 30.21 | 34.49 | extracted DAC | stretch, met |
| settle | ≤ 10 | us | 0.1868 | 0.116 | 0.2221 | 0.194 | extracted DAC | met |
| phase_margin | ≥ 55 | deg | 67.7 | 67.24 | 62.45 | 67.21 | extracted DAC | met |
| startup | ≤ 100 | us | 14.83 | 17.6 | 13.84 | 14.92 | extracted DAC | met |
| supply_current | ≤ 80 | uA | 51.07 |  |  |  | extracted DAC | met |
| model_agreement | ≤ 0.2 | LSB | 0.01416 |  |  |  | model against the extracted DAC | met |
| logic_failures | ≤ 0 |  | 0 |  |  |  | RTL in Icarus | met |
| logic_unknowns | ≤ 0 |  | 0 |  |  |  | RTL in Icarus | met |
| flow_violations | ≤ 0 |  | 0 |  |  |  | routed register, OpenROAD | met |
| flow_setup_slack | ≥ 0 | ns | 8.91 |  |  |  | routed register, OpenROAD | met |
| flow_hold_slack | ≥ 0 | ns | 0.13 |  |  |  | routed register, OpenROAD | met |
| flow_period | ≤ 25 | ns | 25 |  |  |  | routed register, OpenROAD | met |
| flow_derate | ≥ 5 | % | 5 |  |  |  | routed register, OpenROAD | met |
| vg_loop_margin | ≥ 55 | deg | 67.7 | 67.24 | 63.46 | 67.21 | extracted DAC | met |
| iref_headroom | ≥ 0.3 | V | 0.7844 | 0.6324 | 0.9231 | 0.7844 | extracted DAC | met |
| refon | ≤ 100 | us | 7.839 | 9.145 | 8.561 | 7.902 | extracted DAC | met |
| psrr | ≥ 30 | dB | 37.89 | 31.08 | 41 | 36.14 | extracted DAC | met |
| bias_iref_headroom | ≥ 0.3 | V | 0.7845 | 0.6324 | 0.9236 | 0.7845 | extracted bias | met |
| core_dnl | ≤ 0.5 | LSB | 0.083 | 0.0369 | 0.2601 | 0.083 | extracted core | met |
| midscale_dnl | ≤ 0.5 | LSB | 0.08418 | 0.03807 | 0.2616 | 0.08419 | extracted DAC | met |
| drivers_skew | ≤ 0.2 | ns | 0.02433 | 0.03162 | 0.02027 | 0.02433 | extracted drivers | met |
| dump_follow | ≤ 20 | mV | 4.263 | 3.87 | 5.042 | 4.263 | extracted dump | met |
| feedback_sum_wiring | ≤ 50 | fF | 5.002 | 5.002 | 5.002 | 5.002 | extracted feedback | met |
| ota_gain | ≥ 70 | dB | 75.21 | 71.81 | 74.68 | 75.21 | extracted ota | met |
| replica_noise | ≤ 12 | uVrms | 9.575 | 10.1 | 6.552 | 11.96 | extracted replica | met |
| tile_midscale_dnl | ≤ 0.5 | LSB | 0.08352 | 0.03571 | 0.2607 | 0.0836 | extracted kirtrim_tile | met |

<!-- end of results -->

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`.

![Transfer curve, DNL and INL at tt](doc/transfer.png)

![Code 127 to 128 step at tt](doc/datasheet_step.png)

The transfer curve comes from `make main` (`signoff sim signoff/kirtrim.toml linearity --corner tt`), drawn by `scripts/plot.py`. The step and the datasheet's other plots come from the clean-clone CI run that the results name, drawn by `scripts/datasheet.py` (`make datasheet RUN=... LABEL=...`).

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with the kit's OSDI models and d_cosim, xschem, KLayout, OpenVAF, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off tool, which is installed on the development machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the transfer curve and DNL at the typical corner:

    make main

It simulates all 256 codes, prints the linearity figures and writes `doc/transfer.png`.

Run the tests, which build every netlist from its schematic, run the measurement tests, run `signoff run` on each configuration in `signoff/` and print the pending list:

    make test

Run the crossings of supply, temperature, resistor and MOS corners that CI leaves out, three simulations at a time (`make crossings JOBS=7` for seven), and rewrite `doc/crossings.rst` with their figures and the operating limit at res wcs:

    make crossings

The 96 runs of the page took 11 min 35 s at seven at a time, 78 CPU-minutes in all (commit e13167e), and are never part of `make test`. `python3 scripts/crossings.py --report` rewrites the page from the existing runs.

Find the path by which supply ripple reaches OUT. This drives the VDD of each leaf from its own source on the schematics, at the four corners, and gives each path's rejection and its share at DC, 10 kHz and 100 kHz for codes 0, 128 and 255:

    make psrr-paths

Run the LSB with the reference current taken from a kit rhigh resistor under a fixed voltage, at each res corner and at 0 C, 27 C and 70 C. The Behavioural model document records it:

    make tracking

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 V to 1.32 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| IREF | input | 8 uA sunk, about 0.42 V (0.40 V to 0.45 V over the corners), at most 0.55 V | reference current |
| VREF | input | 0.40 V | output reference, drives a MOS gate only |
| D7 to D0 | input | 0 or VDD | code, D7 is the MSB |
| OUT | output | VREF + code x LSB | up to 10 pF |

## Layout

Every leaf is drawn by a short KLayout script of the kit's PCells placed one at a time, and `layout/kirtrim.py` assembles the seven leaves into the DAC. `make layout` writes `build/gds/LEAF.gds` for each leaf and then `build/gds/kirtrim.gds`, and `make lef` writes the DAC's abstract `build/lef/kirtrim.lef` (`layout/lef.py`), with each port on its own net's metal and all other metal under OBS. The scripts share the helpers of `layout/cells.py` (a sheet with rectangles, labels, tracks, via stacks, PCells placed at a point and substrate tie strips), and the dump and OTA scripts also the device rows and trunk channel of `layout/block.py`. Each script's device sizes must equal those of its schematic, which LVS checks.

![Assembled DAC](doc/kirtrim_layout.png)

The core lies along the bottom and sets the width. The replica and bias sit above its left end, next to VG's line up the left side, and the dump follower, OTA and feedback above its right end, over SUM and DUMP. A channel of Metal4 trunks runs between the two rows, with SUM and DUMP nearest the core and OUT farthest from them, and the VSS and VDD straps on Metal5 below and above it. The drivers stand upright at the right, where the sixteen bit lines rise on their own Metal3 tracks to the core's switches.

The outline is drawn on prBoundary, and no shape lies nearer it than half its layer's least space, so copies abut, mirror and stack in columns. Every signal pin ends on the top edge, the edge that faces the discriminator, 0.5 um wide and 0.12 um inside the outline, and the supply straps cross the whole width. `layout/tile.py` draws `kirtrim_tile`, five copies on every kind of shared edge, with a schematic of separate copies (`spice/kirtrim_tile.spice`), and `signoff/kirtrim_tile.toml` runs the kit's DRC and LVS on it with the DNL of one copy's mid-scale step at the four corners.

| Port | Metal | Place in the abstract |
|---|---|---|
| IREF | Metal4 | top edge, x = 243.07 um |
| VREF | Metal4 | top edge, x = 248.07 um |
| OUT | Metal4 | top edge, x = 253.07 um |
| D7 to D0 | Metal4 | top edge, x = 468.735 um (D7) to 473.915 um (D0), 0.74 um apart |
| VSS | Metal5 | strap across the whole width, y = 51.695 um to 53.095 um |
| VDD | Metal5 | strap across the whole width, y = 58.795 um to 60.195 um |

![Five copies in kirtrim_tile](doc/kirtrim_tile.png)

### Drawn blocks

| Block | Script | Placement and matching | Area (budget) | Row on the block alone |
|---|---|---|---|---|
| core | `layout/core.py` | ladder sections point-symmetric about the array centre, cascode rows interleaved by bit, switches beside the cascode drains (below) | 23,768 um2 (26,000) | core_dnl |
| replica | `layout/replica.py` | its 16 sections in the ladder's orientation and pitch, one row of ten columns of two with a dummy column at each end and every unit common-centroid, over its 256 cascode fingers in 16 rows of 16 | 6,927 um2 (9,000) | replica_noise |
| bias | `layout/bias.py` | the eight hv varicaps in two columns of four, the four VG stacks as rows of sections, the level-shift PMOS MPF in an n-well of its own tied to its source, MPB, MST and MB1K beside the stacks, RZ folded into segments | 3,770 um2 (4,000) | bias_iref_headroom |
| drivers | `layout/drivers.py` | eight slices of two inverters on one substrate and one n-well tie row | 138 um2 (800) | drivers_skew |
| dump | `layout/dump.py` | the pair MFA/MFB and the mirror MFC/MFD each as two halves A B B A between dummies, CFC over the rows | 1,803 um2 (2,000) | dump_follow |
| ota | `layout/ota.py` | M1/M2 as two halves of two fingers each, A B B A between dummies, the mirror's four-device stacks as M3a M4a M4b M3b M3c M4c M4d M3d between dummies, RZ as four straight rppd pieces, CC over the rows with only Metal4 and below under it | 4,866 um2 (5,000) | ota_gain |
| feedback | `layout/feedback.py` | the two rhigh halves of 2 x 45.05 um side by side between dummy strips tied to VSS, Cf over them | 683 um2 (1,500) | feedback_sum_wiring |
| kirtrim | `layout/kirtrim.py` | the leaves as cells, joined by straight wires on the metals and tracks named at the top of the script | 52,797 um2 (53,000, aim 34,000) | midscale_dnl |
| kirtrim_tile | `layout/tile.py` | five copies of the DAC: two meeting at their bottom edges, two mirrored side by side, two stacked and two abutted in a row | | tile_midscale_dnl |

Each drawn block has its own configuration, `signoff/kirtrim_BLOCK.toml` (`kirtrim_dac.toml` for the whole DAC), of kind analog at the four corners of `signoff/include/corners.toml`, with zero DRC errors in the kit's deck, an LVS match, its extraction with wiring capacitance, its area budget as a goal and one row on that block alone. The rows' benches take the blocks around them as schematics. The results table gives each row's figures.

| Row | Bench | What it judges |
|---|---|---|
| core_dnl | `benches/ladder.sp` | DNL of the current steered into SUM, SUM and DUMP held at VREF |
| replica_noise | `benches/replica_noise.sp` | the replica's drain-current noise from 1 Hz to 100 kHz times R_fb / 2 of the corner, its share of the output noise at code 128, against the noise budget's 12 uVrms |
| bias_iref_headroom | `benches/bias_headroom.sp` | VDD - V(IREF) at the reference current, with the replica's schematic as the load |
| drivers_skew | `benches/drivers_skew.sp` | the largest spread between bits of the VDD/2 crossings, all bits stepping together, each output loaded by one switch gate of the core |
| dump_follow | `benches/dump.sp` | the worst \|V(DUMP) - V(SUM)\|, SUM at VREF, 0 to 8 uA drawn out of DUMP in 1 uA steps |
| ota_gain | `benches/ota.sp` | the open-loop DC gain at OUT = VREF + 255 LSB while the output sources 255/256 of IREF, held there by a slow servo and read at 0.1 Hz |
| feedback_sum_wiring | `benches/feedback.sp` | the capacitance that the drawn leaf adds on SUM over its schematic at 1 MHz, OUT at AC ground, against 50 fF of the OTA's phase-margin budget (0.6 degrees at fast) |
| midscale_dnl | `benches/midscale.sp` | the 127 to 128 step of the whole extracted DAC, from operating points at codes 0, 255, 127 and 128 |
| tile_midscale_dnl | `benches/tile.sp` | the 127 to 128 step of one copy inside the extracted kirtrim_tile, every copy at the same code, against IREF x R_fb / 256 |

| Check of the assembled DAC | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, against `build/netlist/kirtrim.spice` | 236 devices and 13 ports match |
| LEF check | size, pins and cover pass |
| Area (kirtrim.area_um2) | 52,797 um2 (474.3 um by 111.3 um), against a budget of 53,000 um2 and an aim of 34,000 um2 |
| MIM | 1,240 um2 a channel (OTA 900, dump 196, feedback 144), against 3,000 um2 |
| Wiring capacitance (kirtrim.wiring_fF) | 6,397 fF |
| LU.b and wide-metal spacing (`make rules`) | no violation |

The areas, device counts and wiring capacitances of this section come from the clean-clone CI run that the results name. The height is the core's 51.3 um, the channel's 8.8 um and the replica's 50.9 um, and the width the core's 463 um, so the DAC stays above the 34,000 um2 aim while the core keeps its single array. The upper row leaves a gap between the bias and the dump follower.

### Extraction

Magic extracts every finger as a device of its own, 920 in the whole DAC, which made a linearity sweep three to four times slower. `make extract` runs `signoff extract` on each drawn block and then `layout/merge.py`, which joins parallel fingers of equal width and length into one device with their junction areas summed (222 devices for the whole DAC, and eight varicaps). Each configuration names the joined netlist as its extraction, so LVS compares it with the schematic and signoff checks that it holds at least half of Magic's capacitance. Magic cannot extract the bias's hv varicaps, so the bias and the whole DAC are extracted from a copy in which the varicap cells keep only their metal (`layout/magic_copy.py`), against the schematic without them, and `layout/varicaps.py` puts the schematic's varicaps back on the extracted nets and gives the bent resistors their schematic sizes, since Magic reads a bent body as one strip. `signoff/kirtrim.toml` lists the top cell `kirtrim` alone with this extraction, so every row of the specification sees the wiring between the blocks.

`make rules` runs `layout/rules.py`, the project's own measure of LU.b and of the wide-metal spacing rules of the specification, on every drawn leaf and on the assembled DAC. It is stricter than the kit's deck in two places: the deck reports LU.b only for an N+ area that lies wholly out of a tie's reach, and it misses a space under the wide-metal limit between two lines that are both wide. `tests/test_rules.py` runs the script on a passing and a failing case for each rule, which `tests/cases/rule_cases.py` writes. `layout/plot.py` draws the picture (`make layout-png`).

### Core

The 100 ladder sections stand in two rows of 27 columns, and every column holds two sections, one next to the centre and one beyond it. The end column of each row holds two dummy sections. A unit's four sections are a to d in series order, as the suffixes of their schematic instances. Sections a and b share a column of one row, c and d the mirrored column of the other row, so a and d, and b and c, lie point-symmetric about the array centre. Every unit then has its centroid there, and a linear gradient moves all 25 units alike. The script checks both pairs of every unit against the centre before it draws them. The two sections of a column are joined on a Metal2 bar, and sections a and d have their drain side on the middle strip, where the kit's model puts it. Each row joins its ladder nodes on Metal3, and the units' middle nodes cross the array on Metal4 and Metal5. VG runs on Metal2 between the rows, under the gate straps of both. A substrate tie column stands beside every column of sections, inside a tie ring and with a tie row along the centre.

The array is 305 um long, so the cascodes stand beside it rather than below it, and the branch drains reach their Metal4 trunks on Metal5 tracks. The cascodes are 16 rows of 1 um fingers, with the rows of the bits interleaved (7, 6, 7, 5, 7, 6, 7, 4 and again), and bits 3 to 0 share the last row with the termination. The switches stand beside the cascode drains, with SUM and DUMP on two straight Metal2 tracks. On the nets of bit 0 the extraction gives the same junction areas as the model computes for the schematic (3.8 um2 and 20.76 um of junction on the last section, 0.34 um2 and 2.68 um on the cascode) and adds 102 fF of wiring.

### Dump follower and OTA

The dump and OTA scripts draw rows of MOS PCells with `layout/block.py`, each device with its sources joined on a Metal1 bus below the active, its gates strapped in poly and joined on a Metal2 bar above it, and its drains on a Metal1 bus above that. Every net has one Metal4 trunk in a channel between the NMOS and PMOS rows, and every bus reaches its trunk on a Metal3 stub at an x of its own in the whole leaf, so no two stubs can meet. A dummy's gate, drain and source are joined beside it and take one stub to their rail. The MIM capacitor lies over the rows, with only Metal4 and below under it, its bottom plate reaching its trunk on a Metal5 tongue and its top plate on a TopMetal1 tongue, TopVia1 and Via4. The dump follower's VG port reaches no device, as in its schematic, and LVS takes it as a labelled Metal4 pad.

## Trim register

`rtl/kirtrim_reg.sv` holds the code in an 8-bit shift register on SCK and a code register that takes the word at a rising SCK edge while LOAD is high, with an asynchronous reset to code 128. `make logic` runs its Icarus testbench, `benches/kirtrim_reg_tb.sv`, which checks two chained registers against a reference model. `make flow` runs `flow/run.sh`, the stock OpenROAD flow for ihp-sg13g2 at a 25 ns SCK period, in `build/flow`, and prints the figures of the flow bench. `signoff run` runs both benches afresh. The datasheet, `doc/datasheet.rst`, gives the register's function and timing.

## Blocks

| Block | Content | Schematic | Layout |
|---|---|---|---|
| replica | two strings of two ladder units, the aspect ratio of the whole ladder, behind a 256-finger cascode | `xschem/replica.sch`, written by `xschem/generate.py` | `layout/replica.py` |
| bias | PMOS level shift in its own well with a current source referenced to VDD, start-up device, VG follower with varactor compensation, VC generator, VD and IBP lines | `xschem/bias.sch`, drawn | `layout/bias.py` |
| drivers | eight complementary switch drivers | `xschem/drivers.sch`, written by `xschem/generate.py` | `layout/drivers.py` |
| core | M-2M ladder, one cascode a branch and one for the termination, 16 steering switches | `xschem/core.sch`, written by `xschem/generate.py` | `layout/core.py` |
| dump | follower that holds DUMP at SUM, with a fixed source from VDD and an NMOS sink that it controls | `xschem/dump.sch`, drawn | `layout/dump.py` |
| ota | two-stage Miller OTA with a PMOS input pair | `xschem/ota.sch`, drawn | `layout/ota.py` |
| feedback | 64 kOhm rhigh with Cf | `xschem/feedback.sch`, drawn | `layout/feedback.py` |
| kirtrim | the seven leaves, wired | `spice/kirtrim.spice`, hand-written | `layout/kirtrim.py` |

`spice/kirtrim.spice` is the hand-written top level, and `make netlist` joins it with the leaves' netlists into `build/netlist/kirtrim.spice`, the schematic of the whole DAC. The X nodes of the ladder sit at about 181 mV at tt, below the knee of the ladder units, because the division error from the drain conductance of saturated shunts is larger than the sensitivity that the lower drain voltage brings (`doc/design_review.rst`, finding C1).

## Trim register in the benches

The startup and settling benches take the code from the trim register `rtl/kirtrim_reg.sv`, which runs in Icarus through ngspice's d_cosim. `make rtl` compiles it to `build/rtl/kirtrim_reg.vvp`, and `make signoff` does so first. The register's inputs are driven at VDD levels with 1 ns edges, and its outputs reach D7 to D0 as levels scaled by VDD with 0.2 ns edges through 2 kOhm. Startup ramps VDD with RST_N low and releases it at 12 us, so the code 128 comes from the register's reset. Settling shifts in 127 and pulses LOAD, then shifts in 128 at 1.5 us a bit and pulses LOAD. settle_us counts from the load edge of 128, or from the first time the output leaves the code 127 level if that comes earlier, so a code that moves before its load edge gives a settle time longer than the 12 us shift. The bench fails when the two reference codes are not about one LSB apart.

Icarus runs once in an ngspice process, so no operating point can run beside the transient, and the benches share no results. The reference values come from the deck itself: the LSB and VREF from a copy of the feedback resistor forced by IREF, as in the linearity bench, and the levels of codes 127 and 128 from OUT where it must hold within a quarter LSB, each checked against VREF + code x LSB within 3 % x code + 2 LSB (`measure/waveform.py`).

## Reference current in the benches

Every bench takes IREF from `benches/reference_current.spice`, a source on VDD that gives 8 uA with its 100 MOhm while the pin has headroom, within 0.01 % at 0.30 V below VDD, and falls to no current as V(IREF) reaches V(VDD), as a mirror on the chip's VDD does. A level input switches it off altogether, the 100 MOhm included. Every transient writes V(IREF) and V(VDD), and its post (`measure/refpin.py`) fails, naming the time, when V(IREF) passes V(VDD) by more than 50 mV or when the record is missing, and prints iref_over_vdd_mv.

## Simulation time

Each of the 256 operating points of the linearity, stability, ladder and model sweeps starts from nodeset guesses on the 59 nets that do not follow the code and that the extraction names, taken from the first code's solution (`benches/guesses.py` writes `benches/guesses.spice` and `benches/ladder_guesses.spice`; `make guesses`). Each code then solves in about 20 Newton iterations, where a start from scratch takes about 900 through gmin stepping. Every deck bench's post first fails on an operating point that ngspice found only by its transient fallback (`measure/oplog.py`), so a guess that stops holding shows. The transient decks converge currents to 0.1 nA (`abstol=1e-10` in `benches/transient_options.spice`, which each includes), because the kit's hv varactor model has narrow windows of bias where Newton's method converges only so, and a transient that lands in one cuts its time step again and again (`doc/failures.rst`, "Slow transients from the varactor model"). `make signoff` runs the configurations one after another, each with one job a core.

The clean-clone CI run that the results name took 15 min 32 s on 8 cores and 67.4 CPU-minutes in all (3,942 s of user time and 105 s of system time, from `/usr/bin/time -v`). signoff ran the rows of `kirtrim` in 373 s and its faults in 201 s, `kirtrim_core`'s rows and faults in 131 s, `kirtrim_tile`'s DRC, LVS and row in 127 s, and each other configuration in under 45 s. The longest run of each bench, with eight runs at a time, against the budgets of the architecture:

| Bench | Runs | Longest run | Budget a run |
|---|---|---|---|
| linearity | 4 corners and 20 mismatch samples | 92 s | 4 min |
| stability | 4 | 85 s | 5 min |
| model | 1, and 1 with the OTA fault | 68 s, 147 s with the fault | 5 min |
| startup | 4 | 22 s | 3 min |
| settling | 4, and 4 with the register fault | 19 s, 22 s with the fault | 2 min |
| refon | 4 | 21 s | 3 min |
| noise, supply, psrr | 4, 1 and 4 | 13 s | 1 min |
| flow | 1 | 60 s | |
| ladder (kirtrim_core) | 4, and 4 with the core fault | 36 s | |
| tile (kirtrim_tile) | 4 | 18 s | |
| the rows of the other drawn blocks | 4 each | 5 s | |

The run times come from the start and end of each run's own files in the run's folders (the link to the compiled register excluded).

## Reference after the supply

The bias starts through one NMOS, MST, which conducts only while the reference holds the IREF node near VDD with the VG loop still off, so the reference starts it, and a readout chip programs that reference only after power-up. The refon bench ramps VDD from 0 V in 10 us with RST_N low and no reference current at all, releases RST_N at 12 us as startup does, and switches the reference on 30 us after the ramp with a 1 us edge. The reference is removed for 10 us 150 us later and then restored, and another 150 us later VDD dips to 0.80 V for 2 us with 0.5 us edges. The LSB comes from the deck's feedback copy, and the final value is OUT over the last 20 us of the run, which must hold still and be the code 128 level. refon_us is the longest time from the reference switching on, the reference restored or VDD back from the dip to OUT within 0.5 LSB of that value, against a limit of 100 us.

| Figure | tt | slow | fast | rhigh |
|---|---|---|---|---|
| refon_us (us) | 7.84 | 9.14 | 8.56 | 7.90 |
| reference switched on (us) | 7.84 | 9.14 | 8.56 | 7.90 |
| reference restored (us) | 5.22 | 5.72 | 5.44 | 5.20 |
| VDD back from the dip (us) | 3.76 | 4.44 | 2.99 | 3.72 |
| largest OUT error from the dip (mV) | 53.4 | 111.3 | 17.9 | 64.6 |
| OUT without the reference, out_idle_v (V) | 0.022 | 0.038 | 0.056 | 0.022 |
| VDD current without the reference, idd_idle_ua (uA) | 0.010 | 0.005 | 0.242 | 0.010 |

Without a reference VG rests near 0.01 V to 0.05 V, both amplifiers are off and OUT falls to 0.02 V to 0.06 V, moving by at most 9 mV (fast) in the last 5 us before the reference arrives. The DAC rides through the dip to 0.80 V for 2 us, and OUT is back within 0.5 LSB 3.0 us to 4.4 us after VDD returns. The register in d_cosim keeps its code through any dip, while real flip-flops below their retention voltage lose it, so after a dip below the logic's retention RST_N must be asserted or the code written again. The figures come from the clean-clone CI run that the results name, on the whole extracted DAC. At the 19 crossings of the crossing runs refon_us is 7.4 us to 9.3 us.

## Crossings

The corners of CI do not reach every combination of process, supply, temperature and passives that the specification's ranges allow. `make crossings` runs the shortest bench of each block, the psrr bench and the refon bench at the 19 crossings and writes `doc/crossings.rst`, which also gives the highest code that meets INL at res wcs for each supply and temperature, the LSB, offset and OTA gain at code 255 of every crossing, and the LSB's temperature coefficient at each res corner (-2317 ppm/K to -2319 ppm/K with the bench's fixed IREF). In the runs that the page names (commit e13167e), refon_us is 7.4 us to 9.3 us, and every row is met at every crossing except at res wcs and 1.08 V. There, at 0 C, the full scale (1.078 V) is more than the output can swing, so the top codes clip at every MOS corner, and only codes 0 to 249 meet INL (250 at ss). At 27 C and 70 C code 255 sits within 4 kT/q of VDD, so the psrr row misses at code 255 (13 dB to 27 dB) while codes 0 and 128 meet it. Both are operating limits of the specification's ranges, which `signoff/pending` lists and the datasheet gives under Operating limit with rhigh at wcs.

## Model

`model/kirtrim.va` is a Verilog-A model of the DAC, compiled by OpenVAF with `make model`, and `model/kirtrim_model.spice` wraps it in a subcircuit with the ports of `kirtrim`. The `model` bench fits its bit weights, offset, pole and noise densities to the transistors at the corner it runs at and compares all 256 codes. `doc/records.rst` describes the model and its parameters, gives the long records on the model (`make model-records`), and shows the planted OTA fault that the model bench catches. `ngspice -b model/example.sp` runs the model from the project's root.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, rebuilds and runs again. The fault is caught when the row it names goes from met to missed, or when its command prints the expected failure.

| Fault | Slip | Configuration | Caught by | Figure with the fault |
|---|---|---|---|---|
| core_unit_fingers | the first section of the MSB shunt with one finger instead of two, in schematic and layout | kirtrim_core | core_dnl | 14.05 to 14.16 LSB |
| core_ties | the substrate ties of the upper side left out of the layout | kirtrim_core | `make rules` | FAIL LU.b |
| ota_weak_source | the OTA's PMOS output load with 6 fingers instead of 24, too weak for full scale, in schematic and layout | kirtrim | model_agreement | 877 LSB |
| reg_ignores_load | the code register loads at every SCK edge | kirtrim | logic_failures | 24,443 |
| reg_ignores_load_settle | the same patch | kirtrim | settle | 11.8 to 11.9 us |
| feedback_long | both feedback rhigh halves drawn 45.6 um long instead of 45.05 um | kirtrim_feedback | the extraction's match (`make extract`) | does not match the schematic (L 91.2 against 90.1) |

The figures come from the clean-clone CI run that the results name.

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf schematics, drawn in xschem or written by `xschem/generate.py` |
| `layout/` | the leaves' layout scripts, the assembly, its abstract and extraction steps, the project's rule script and the layout picture script |
| `spice/kirtrim.spice` | hand-written top level, and `spice/kirtrim_tile.spice` the copies of the tile |
| `benches/` | ngspice testbenches, one for each figure group |
| `measure/` | Python measurements that the benches' posts run |
| `tests/` | pytest tests and the planted faults |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `crossings/` | the configurations of the crossing runs and the tracking run, outside CI |
| `diagnosis/` | the configuration of the supply path run (`make psrr-paths`), outside CI |
| `model/` | Verilog-A model, its subcircuit and an example deck |
| `doc/` | design review, failure notes, model records and plots |

The irregular leaves (bias, dump, ota and feedback) are drawn in xschem, so you edit them there and then run `make netlist`. The regular leaves (replica, core and drivers) are written by a script. To change one of them, change `xschem/generate.py` and run `make schematics`, then `make netlist`.
