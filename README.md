# kirtrim

kirtrim is an 8-bit threshold-trim DAC for the column discriminators of a pixel-detector readout chip, in IHP SG13G2 with sg13_lv devices. It adds code x 2.0 mV to a 0.40 V reference, so the output spans 0.40 V to 0.91 V into a 10 pF load, from a 1.08 V to 1.32 V supply and 0 C to 70 C.

An NMOS M-2M ladder divides a copy of the 8 uA reference current into binary-weighted branch currents. A common-gate cascode on every branch holds its drain at the same voltage whatever the code, and each cascode drain is steered either to the summing node or to a dump line that a follower holds at the summing node's voltage. A two-stage Miller OTA holds the summing node at VREF, so the steered current flows through a 64 kOhm rhigh feedback resistor and sets OUT = VREF + code x IREF / 256 x R_fb. The amplifier is outside the division path, so its offset moves the output but not the branch ratios.

```
  VDD --> dump follower --DUMP (follows SUM)---------------.
                                                            | dump switches (DN[k])
  IREF --> bias --VG--> core: ladder -> cascodes -> switches --SUM--+-- feedback (64k rhigh || Cf) --.
             |   --VC-->          ^                                  |                               |
             |   --VD-->          |  DP[k], DN[k]                    '--> ota INN            OUT <---+--> OUT (10 pF)
             |             drivers <-- D[7:0]                VREF --> ota INP
             '--IBP--------------------------------------------------------> ota bias
```

## Results

Every figure below comes from transistor-level simulation of the schematics, with the kit's junction areas and estimated wire loads. None comes from an extracted layout yet, and rows of the specification that name the extracted ladder are held to the schematic until the core is drawn.

<!-- results: written by scripts/results.py, do not edit -->

Figures from `signoff run signoff/kirtrim.toml, from .ci/run on a clean clone` on 2026-12-23, on the tree after commit 9d0f660.

| Row | Limit | Unit | tt | slow | fast | rhigh | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| dnl | ≤ 0.5 | LSB | 0.2102 | 0.1473 | 0.3421 | 0.2103 | schematic | met |
| inl | ≤ 0.75 | LSB | 0.1598 | 0.1332 | 0.2467 | 0.1656 | schematic | met |
| dnl_mismatch | ≤ 0.9 | LSB | 0.5109 (20 seeds) |  |  |  | schematic | met |
| dnl_mismatch_stretch | ≤ 0.5 | LSB | 0.5109 (20 seeds) |  |  |  | schematic | stretch, missed |
| lsb_typ | ≥ 1.94 and ≤ 2.06 | mV | 1.985 |  |  |  | schematic | met |
| gain_error | ≤ 3 | % | 0.7373 | 0.5896 | 1.302 | 0.7038 | schematic | met |
| noise | ≤ 120 | uVrms | 33.83 | 33.89 | 31.57 | 36.95 | schematic | met |
| noise_stretch | ≤ 60 | uVrms | 33.83 | 33.89 | 31.57 | 36.95 | schematic | stretch, met |
| settle | ≤ 10 | us | 0.3018 | 0.2955 | 0.3185 | 0.3441 | schematic | met |
| phase_margin | ≥ 55 | deg | 67.68 | 70.51 | 61.97 | 71.1 | schematic | met |
| startup | ≤ 100 | us | 38.91 | 40.38 | 35.28 | 38.77 | schematic | met |
| supply_current | ≤ 80 | uA | 38.07 |  |  |  | schematic | met |
| model_agreement | ≤ 0.2 | LSB | not run |  |  |  |  | not run |
| logic_failures | ≤ 0 |  | not run |  |  |  |  | not run |
| logic_unknowns | ≤ 0 |  | not run |  |  |  |  | not run |
| flow_violations | ≤ 0 |  | not run |  |  |  |  | not run |
| flow_setup_slack | ≥ 0 | ns | not run |  |  |  |  | not run |
| flow_hold_slack | ≥ 0 | ns | not run |  |  |  |  | not run |
| flow_period | ≤ 25 | ns | not run |  |  |  |  | not run |
| flow_derate | ≥ 5 | % | not run |  |  |  |  | not run |
| vg_loop_margin | ≥ 55 | deg | 88.87 | 88.63 | 83.19 | 89.21 | schematic | met |

<!-- end of results -->

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`.

![Transfer curve, DNL and INL at tt](doc/transfer.png)

![Code 127 to 128 step at tt](doc/settling.png)

The plots come from `signoff sim signoff/kirtrim.toml linearity --corner tt` and `signoff sim signoff/kirtrim.toml settling --corner tt` on the schematic netlists, and `scripts/plot.py` draws them.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with the kit's OSDI models, xschem, Python 3.11 with pytest, and `signoff`, the project's sign-off tool, which is installed on the development machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the transfer curve and DNL at the typical corner:

    make main

It simulates all 256 codes, prints the linearity figures and writes `doc/transfer.png`.

Run the tests, which build every netlist from its schematic, run the measurement tests, run `signoff run` on each configuration in `signoff/` and print the pending list:

    make test

Run the crossings of supply, temperature, resistor and MOS corners that CI leaves out, three simulations at a time, and rewrite `doc/crossings.rst` with their figures and the operating limit at res wcs:

    make crossings

They take about half an hour and are never part of `make test`. `python3 scripts/crossings.py --report` rewrites the page from the existing runs.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 V to 1.32 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| IREF | input | 8 uA sunk, about 0.65 V | reference current |
| VREF | input | 0.40 V | output reference, drives a MOS gate only |
| D7 to D0 | input | 0 or VDD | code, D7 is the MSB |
| OUT | output | VREF + code x LSB | up to 10 pF |

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf schematics, written by `xschem/generate.py` |
| `spice/kirtrim.spice` | hand-written top level |
| `benches/` | ngspice testbenches, one for each figure group |
| `measure/` | Python measurements that the benches' posts run |
| `tests/` | pytest tests and the planted faults |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `doc/` | design review, failure notes and plots |

The schematics are regular enough that a script writes them. Change `xschem/generate.py` and run `make schematics`, then `make netlist`.
