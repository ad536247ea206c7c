Bench notes
===========

Notes behind the figures that the benches print besides their rows, all from
the whole signoff run named in the README unless another run is named.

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
the biquad. The smallest margins are 18.7 mV (the fold reference cascode at
ss_cold), 57.8 mV at ff_hot and 95.0 mV at tt. At tt and 1.62 V, run once on
the hand-sized OTA, the smallest was 55 mV.

Operating points from the transient fallback
--------------------------------------------

Newton's method still fails on a few operating points after a change of
temperature or supply inside a bench (in the run named in the README: one
band-edge point of ``bandwidth`` at -40 C at tt and at ff_hot, and the trim search's 27 C point
of ``stability`` at ff_hot), and ngspice then takes its transient operating
point. Every such bench checks the output common mode of that point before it
uses it; signoff prints a note for each.
