Bench notes
===========

Notes behind the figures that the benches print besides their rows, all from
the whole signoff run of 2026-12-25 18:10 to 18:15 UTC (commit edbb8ae) unless another run is named.

Trim code at each corner
------------------------

Every filter bench first runs ``benches/trim_search.inc``: eight AC runs at
27 C and 1.8 V on the corner's process, and the code whose band edge is nearest
to 2.002 MHz is kept. In single-bench runs (``signoff sim``) with the array
described in Trim array and Q, the codes are 4 at tt, 7 at ss_cold and 0 at
ff_hot. The on resistance of the switches of the C1 bank at the corner is
printed by ``bandwidth`` (unit 1: 132 Ohm at tt, 93 Ohm at ff_hot). At ss_cold
code 7 opens every switch, so the figures printed there are leakage only.

Single against double injection
-------------------------------

The stability bench breaks each OTA's loop at its inputs and prints the margin
of the voltage injection alone beside Middlebrook's combination. At tt the
first OTA reads 120.9 deg from the voltage injection and 95.9 deg from both,
the second 111.0 and 89.2 deg. The single injection reads 20 to 25 deg high at
every corner, as the design review expected, so the rows use the double
injection.

Common mode at the operating point and at full swing
----------------------------------------------------

The stability bench prints the output common-mode error of each OTA before it
runs: -6.4 mV at ff_hot, +6.0 mV at ss_cold and +0.8 mV at tt. At the full
0.8 Vpp swing of the HD3 bench the output common mode is 1.092 V at tt,
1.132 V at ss_cold and 1.106 V at ff_hot.

Poly resistors in .noise
------------------------

A noise run at ss_cold, 85 C with the per-device summary (``noise ... 1``) was
read once, on the hand-sized OTA: each res_high_po body appears with its
thermal contribution (R2 about 19 uVrms input-referred each side), so the kit's
resistors do make noise in this simulator.

DDA headroom over a full swing
------------------------------

``cmfb_headroom`` sweeps each output over plus and minus 0.25 V at fixed
common mode, with the DDA drains held at the folding-node level. Every DDA
device stays above vdsat by at least 203 mV at ss_cold, 222 mV at tt and
240 mV at ff_hot, and the common mode that the DDA senses moves by at most
2.6 mV. The same bench at tt and 1.62 V (``signoff sim ... --at vdd=1.62``, run
once on the hand-sized OTA) gave 281 mV and 1.6 mV.

OTA operating point
-------------------

``ota_headroom`` lists vds minus vdsat of every device of both OTAs at rest in
the biquad. It is a command bench (``python3 -m gauvra.headroom``) around the
deck ``benches/ota_headroom.spice``, because the devices of an extracted OTA
carry other names than the schematic's. It takes the device list from
ngspice's own vectors after the operating point, so every MOS device of both
OTAs is read whatever the netlist calls it, and a drawn dummy (gate, drain
and source on one net) is left out. On the OTA as resized for the fold
reference cascode, the smallest margin is on the sink XMN10 at tt and
ss_cold and on the reference cascode XMPBC at ff_hot (94.2, 70.4 and
57.8 mV in ``signoff sim signoff/gauvra.toml ota_headroom --corner
tt,ss_cold,ff_hot``, run on 2026-12-25 at 10:00 UTC on commit 63b5228). The
project row ``ota_headroom_1v62`` takes the same bench to 1.62 V at -40 and
85 C on each corner (``at`` in the row), where the least is 69.0 mV, on XMN10
at tt and -40 C.

OTA alone
---------

``ota`` is the one bench of the drawn OTA's own configuration. It closes one
OTA with the second integrator's network (R2, the C2 bank at code 7, R3 and
the next stage's 2 pF and 10 kOhm) and the real bias block, and reads its
differential loop gain by Middlebrook's double injection at the inputs, as
``stability`` does in the biquad. The first OTA's outputs and virtual grounds
are held at vcm. With them held the integrator has no DC feedback, so an
inductor of 1 GH from each output to the opposite input node closes the loop
at DC only, and the sweep starts at 100 kHz, where the loop gain is flat and
the inductors are open. Code 7 is the code that ss_cold chooses, with the
smallest C2 and therefore the largest feedback factor.

Operating points without the transient fallback
-----------------------------------------------

Every bench now reaches each of its operating points by Newton's method, at
tt, ss_cold and ff_hot and at every temperature, supply and trim code that it
visits. We read the logs of ``signoff sim signoff/gauvra.toml BENCH --corner
C`` for every bench at the three corners (offset with ``--samples 0``) and
found no transient operating point. Three changes were needed:

- The guides in ``benches/nodeset.inc`` and ``benches/nodeset_open.inc`` hold
  the operating point of the OTA as sized, at tt, 27 C and 1.8 V.
- The trim network is guided too (inverter outputs, switch gates and switched
  plates), from the parameters ``guide_trim2`` to ``guide_trim0``, which
  default to code 0. At -40 C on ff, Newton's method fails at every code but
  0 unless the guide holds the code on the pins, so a control block that
  changes the code sets these parameters with ``alterparam`` before its
  ``reset``. ``trim_search.inc`` does so for every code it tries and for the
  code it keeps, and ``ota_headroom`` holds its pins at code 0.
- The KLU solver, set in the ``[spice]`` options. With SPARSE 1.3, Newton's
  method still failed at scattered points of the open biquad (27 C on ff,
  85 C and 1.98 V on ss) with guides that match the code. With KLU, every
  point of a grid of -40, 27 and 85 C, 1.62, 1.8 and 1.98 V and all eight
  codes converged directly at all three corners, for the closed and the open
  biquad. The noise decks keep ``.option sparse``, which overrides it,
  because KLU breaks ``.noise``.

The DDA nets inside each OTA are not guided, because the extracted OTA names
them differently (``xcmfb_sa1`` for ``xcmfb.sa1``). A guide on a net that is
missing gives an ngspice warning, and signoff accepts the run.

On the extracted OTA the trim search of ``function`` first fell back on a
transient operating point at codes 4 to 7 at all three corners with KLU, and
kept code 3 at tt. The search now sets the trim guides for every code it
tries, and the whole run on the extracted OTA has no transient operating
point (``grep -r "Transient op started" build/signoff/gauvra/spec`` finds
nothing).

The command benches build their own decks. The sizer still needs dynamic gmin
stepping at ss_cold and ff_hot, and ``ota_noise`` at tt and ss_cold. Gmin
stepping completes in each case, so the transient fallback is never reached.
