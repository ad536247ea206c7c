# Gauvra

Gauvra is the channel-select filter of one I or Q baseband channel in a zero-IF
receiver on SKY130. It is a fully differential active-RC Tow-Thomas biquad with
a second-order Butterworth low-pass response, a 2 MHz corner and 0 dB passband
gain, trimmed by three static bits. Both integrators use the same two-stage OTA:
a folded-cascode first stage with an NMOS input pair, an NMOS common-source
second stage, Miller capacitors with lead resistors, and a differential
difference pair for common-mode feedback. The OTA is sized by the project's own
sequential geometric programming sizer (`gauvra/sizer`), and the OTA with its
CMFB, Miller capacitors and lead resistors is drawn by one klayout.db script
(`layout/gauvra_ota.py`), the bias block and the RC network by their own
scripts (`layout/gauvra_bias.py`, `layout/gauvra_rc.py`) with the same
primitives. Every filter row runs on the extracted OTA in both positions, the
extracted bias block and the extracted RC network. Every device is an nfet_01v8, pfet_01v8, res_high_po or
cap_mim_m3_1 of the kit.

```
              C1 bank (trim)                    C2 bank (trim)
           +----||----+                       +----||----+
           +---RQ-----+                       |          |
 inp --R1--+-[-      +]--+--R2----------------+-[-      +]--+-- outp
           |  [ OTA1  ]  |                    |  [ OTA2  ]  |
 inn --R1--+-[+      -]--+--R2----------------+-[+      -]--+-- outn
           |   (CMFB)    |                       (CMFB)     |
           +------------------------ R3 (crossed) ----------+
                bias: constant-gm beta multiplier, start-up branch
```

## Results

Every row of the specification at every signoff corner, from the whole
`signoff run signoff/gauvra.toml` named below the table. Corners are tt (27 C,
1.8 V), ss_cold (-40 C, 1.62 V, res and cap high) and ff_hot (85 C, 1.98 V,
res and cap low); noise is taken at 85 C at each corner, and each cell holds
the worst figure over the mismatch samples, supply ramps and `at` points of
that corner. The last column names the drawn blocks (OTA, bias block, RC
network) that every run of the row simulated from Magic's extraction; the DDA
rows are on the schematic, because their bench drives the CMFB alone, which is
not drawn as a cell of its own.

| Row | Limit | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| function_typical | -0.5 to 0.5 | dB | 0.0003255 | - | - | OTA, bias, RC extracted |
| function | -0.5 to 0.5 | dB | 0.0003255 | 0.02144 | -0.02869 | OTA, bias, RC extracted |
| bandwidth | 1.9 to 2.1 | MHz | 1.928 | 2.091 | 2.084 | OTA, bias, RC extracted |
| pm_ota1 | at least 55 | deg | 83.76 | 97.35 | 67.38 | OTA, bias, RC extracted |
| pm_ota2 | at least 55 | deg | 79.54 | 90.58 | 65.58 | OTA, bias, RC extracted |
| cm_ota1 | at least 45 | deg | 82.13 | 79.47 | 83.87 | OTA, bias, RC extracted |
| cm_ota2 | at least 45 | deg | 70.87 | 68.98 | 72.06 | OTA, bias, RC extracted |
| hd3 | at most -60 | dBc | -86.56 | -78.21 | -108 | OTA, bias, RC extracted |
| noise | at most 70 | uVrms | 61.25 | 64.36 | 57.53 | OTA, bias, RC extracted |
| offset | at most 15 | mV | 2.805 | 3.005 | 2.69 | OTA, bias, RC extracted |
| startup | at most 10 | us | 0.2708 | 2.514 | 0.0253 | OTA, bias, RC extracted |
| power | at most 6 | mW | 5.033 | - | - | OTA, bias, RC extracted |
| model_hd3 | at most 4 | dB | 2.763 | 1.618 | 5.277 | model against OTA extracted |
| dynamic_range stretch | at least 74 | dB | 81.53 | 76.91 | 85.85 | model against OTA extracted |
| gm_match stretch | at most 0.5 | % | 0.0004499 | - | - | OTA extracted |
| q | 0.7 to 0.714 |  | 0.7066 | 0.7104 | 0.7047 | OTA, bias, RC extracted |
| startup_vcm_last | 1.05 to 1.15 | V | 1.102 | 1.106 | 1.096 | OTA, bias, RC extracted |
| dda_headroom | at least 0 | mV | 272.8 | 247 | 295.6 | schematic |
| dda_cm_error | at most 10 | mV | 2.229 | 1.277 | 3.104 | schematic |
| cm_error_mismatch | at most 10 | mV | - | 38.22 | - | OTA, bias, RC extracted |
| ota_headroom | at least 0 | mV | 93.53 | 70.03 | 57.47 | OTA extracted |
| ota_headroom_1v62 | at least 0 | mV | 68.61 | 70.03 | 69.34 | OTA extracted |
| ota_noise_model | -10 to 10 | % | 1.728 | - | - | OTA extracted |

Run: `make signoff` (`signoff run` on every configuration) in the working
tree, 2026-12-25 21:42 to 21:47 UTC, commit 38694dd. The table is written by
`python3 -m gauvra.results signoff/gauvra.toml
build/signoff/gauvra/spec/values.csv` from that run. "model against OTA
extracted" marks the two rows of the model bench, which compares the fitted
Verilog-A model with the extracted OTA in the same biquad; the dynamic range is
taken on the model. `signoff/gauvra.toml` gives SIGNOFF OPEN: every row is met
at all three corners except two, which stand in `signoff/pending` with their
reasons. `cm_error_mismatch` reads 38.2 mV, because the repair that met it
costs more than the 6 mW power row on the drawn network (sizing report, Output
common mode under mismatch), and `model_hd3` reads 5.28 dB at ff_hot, where the
transistors' HD3 sits at -108 dBc (design failures note). Both stretch rows are
met. No log of the run holds an operating point from ngspice's transient
fallback. The last whole run, `.ci/run` on a clean clone of commit d988f3c
with an empty HOME (whole run stamped 2026-12-26 07:21 UTC), wrote this table
again row for row from its own `values.csv`.

The notes in `doc/` quote the whole run of 18:10 to 18:15 UTC on commit
edbb8ae, the last before each MIM unit of the RC network got its own bottom
plate (design failures note, Magic crashed in the DRC of the blocks with the
RC network). Against that run the bandwidth in this table rose by 0.19 to
0.24 %, the phase margins moved by 0.07 deg at most and the other rows by
less, and no row changed its verdict.

The drawn blocks' own configurations in the same run give SIGNOFF PASS:
`signoff/gauvra_ota.toml` (the OTA's loop alone in the drawn second integrator
network), `signoff/gauvra_bias.toml` (start-up of the drawn bias block) and
`signoff/gauvra_rc.toml` (the bandwidth on the drawn network), each with DRC
clean in KLayout and Magic, LVS matched by netgen and capacitance-only
extraction. Each configuration's planted faults are caught: R1 drawn at half
its width (`function`), the bias block's output mirrors drawn ten times too
long (`q`), the lead resistors drawn shorted (LVS) and the top row of each
bank left unconnected (LVS).

The OTA model, its fit and the steps that brought it within 1.3 dB of the
transistors are in the model note; the long records on the model (`make dr`,
`make twotone`) are in the datasheet, and the sizer's loop model against the
stability bench is in the sizing report.

The crossings, the mismatch record and the trim array's figures are in
`doc/`, each with the run that made it.

## Commands

| Command | What it does |
|---|---|
| `make` | sizes the OTA again into `build/size_check`, compares with the committed result, then runs the typical-corner benches, printing each results table; it rewrites no tracked file, and exits non-zero when a bench does not pass, as the noise bench does while `cm_error_mismatch` stands in `signoff/pending` |
| `make resize` | the only target that rewrites `sizing/ota_result.toml` and the sizes and junctions in `circuits/ota.spice`, `circuits/cmfb.spice` and the bias bench's copies |
| `make wiring` | rewrites the sizer's wiring estimates `sizing/ota_wiring.toml` and `sizing/rc_wiring.toml` from the drawn OTA and RC network; run it before `make resize` when a drawing has changed |
| `make test` | runs the Python tests and `signoff run` on every configuration in `signoff/` |
| `make signoff` | the whole `signoff run` of every configuration, with its start time and commit in `build/whole_run.txt`; prints `signoff/pending` |
| `make sim BENCH=hd3 CORNER=ss_cold` | one bench at one corner while designing |
| `make layout` | draws the OTA, the bias block and the RC network into `build/layout/` from the sizes in `circuits/` |
| `make extracted` | draws and extracts the three blocks with Magic, merges the parallel fingers and names the devices as in the schematics (`build/extracted/gauvra_ota_merged.spice`, `gauvra_bias_merged.spice`, `gauvra_rc_named.spice`), which every configuration simulates |
| `make picture` | redraws `doc/layout.png`, `doc/layout_bias.png` and `doc/layout_rc.png` from the GDS |
| `make crossings` | runs each block's shortest bench at the crossings, outside CI, and rewrites the crossings note's tables |
| `make model` | compiles the Verilog-A OTA model `model/gauvra_ota.va` with OpenVAF into `build/model/gauvra_ota.osdi` |
| `make size-check` | sizes the OTA again into `build/size_check` (about 90 s, part of `make test`) and fails when a size differs from `sizing/ota_result.toml` or the netlists |
| `make twotone` | fits the model at each corner and runs two tones at 450 and 550 kHz on it (IM3), outside CI, into `build/model/records` |
| `make dr` | fits the model at each corner and sweeps one tone from -60 to +3 dB of full scale on it (HD3, SNDR, dynamic range), outside CI |
| `make datasheet` | runs the response bench at each corner and draws the datasheet's tables and curves from it, the last whole run (`make signoff`) and the records of `make dr` and `make twotone` |
| `make sizing-report` | sizes the OTA again with each kit effect left out of its fits, outside CI, and rewrites the sizing report's tables and convergence plot |
| `make mismatch` | runs the stability and OTA headroom benches over 30 mismatch samples at ss_cold and the offset at every corner, outside CI, and rewrites the mismatch note's tables |

## Tools

The project needs `signoff`, the sign-off command installed on these machines,
which runs the benches at every corner and judges each figure against the
specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list. It also needs ngspice
(with the kit's models under `$PDK_ROOT`, sky130A), Magic and netgen for the
extraction and LVS that signoff runs, KLayout's Python module for the layout
scripts (`$PYTHON_EXE`, or the `klayout` package in `requirements.txt`) and
Python 3.11 with the packages in `requirements.txt`, which `.ci/run` installs
into a virtual environment. All of them are served as named.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one block a file: `bias.spice`, `ota.spice`, `cmfb.spice`, `rc.spice`, and the top level `biquad.spice` |
| `benches/` | one ngspice deck a figure, with the shared trim-code search and operating-point guides |
| `gauvra/` | the sizer (`gauvra/sizer`) and the measurement code that the benches' post scripts call |
| `sizing/` | the sizer's generated result and the wiring estimates that it reads |
| `layout/` | the layout scripts of the OTA, the bias block and the RC network, their shared drawing primitives, the finger merge and naming of their extractions and the layout picture's script |
| `signoff/` | the filter's configuration (`gauvra.toml`), those of the drawn OTA (`gauvra_ota.toml`), bias block (`gauvra_bias.toml`) and RC network (`gauvra_rc.toml`), the locked limits and the pending list |
| `model/` | the Verilog-A OTA model, fitted at each corner by the model bench (`gauvra/model`) |
| `doc/` | the datasheet, the sizing report, the model note, design review, design failures and the notes behind the figures |
| `tests/` | Python tests; `tests/cases/` holds test inputs written here, `tests/faults/` the planted faults that the configurations' fault checks apply to a copy |
