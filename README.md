# Gauvra

Gauvra is the channel-select filter of one I or Q baseband channel in a zero-IF
receiver on SKY130. It is a fully differential active-RC Tow-Thomas biquad with
a second-order Butterworth low-pass response, a 2 MHz corner and 0 dB passband
gain, trimmed by three static bits. Both integrators use the same two-stage OTA:
a folded-cascode first stage with an NMOS input pair, an NMOS common-source
second stage, Miller capacitors with lead resistors, and a differential
difference pair for common-mode feedback. The OTA is sized by the project's own
sequential geometric programming sizer (`gauvra/sizer`). Every device is an
nfet_01v8, pfet_01v8, res_high_po or cap_mim_m3_1 of the kit.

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

Every row of the specification at every signoff corner, all figures on the
schematic (no block is drawn yet), from the whole `signoff run` named below the
table. Corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, res and cap high)
and ff_hot (85 C, 1.98 V, res and cap low); noise is taken at 85 C at each
corner, and each cell holds the worst figure over the mismatch samples and
supply ramps of that corner.

RESULTS TABLE

The table is written by `python3 -m gauvra.results signoff/gauvra.toml
build/signoff/gauvra/spec/values.csv` from that run. Rows that are not met stand
in `signoff/pending` with their figures.

## Commands

| Command | What it does |
|---|---|
| `make` | sizes the OTA from scratch and runs the typical-corner benches, printing each results table |
| `make test` | runs the Python tests and `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=hd3 CORNER=ss_cold` | one bench at one corner while designing |

## Tools

The project needs `signoff`, the sign-off command installed on these machines,
which runs the benches at every corner and judges each figure against the
specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list. It also needs ngspice
(with the kit's models under `$PDK_ROOT`, sky130A) and Python 3.11 with the
packages in `requirements.txt`, which `.ci/run` installs into a virtual
environment. All of them are served as named.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one block a file: `bias.spice`, `ota.spice`, `cmfb.spice`, `rc.spice`, and the top level `biquad.spice` |
| `benches/` | one ngspice deck a figure, with the shared trim-code search and operating-point guides |
| `gauvra/` | the sizer (`gauvra/sizer`) and the measurement code that the benches' post scripts call |
| `sizing/` | the sizer's generated result |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and the notes behind the figures |
| `tests/` | Python tests; `tests/cases/` holds test inputs written here |
