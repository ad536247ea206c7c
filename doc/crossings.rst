Crossings
=========

The signoff corners pair each process with one temperature, one supply and one
set of passives. We also run each block's shortest bench at the pairings that
the corners leave out, once, outside CI. The runs use a configuration written
to ``build/crossings/crossings.toml`` that includes ``signoff/gauvra.toml`` and
adds the crossings below as corners. It is kept out of ``signoff/`` because CI
runs every configuration there.

======================  =======  ======  ======  ==============
Crossing                Process  Temp    Supply  Res and cap
======================  =======  ======  ======  ==============
``ss_m40_1v62``         ss       -40 C   1.62 V  high
``ff_85_1v62``          ff       85 C    1.62 V  low
``tt_m40_1v62``         tt       -40 C   1.62 V  typical
``ff_m40_1v62``         ff       -40 C   1.62 V  low
``ss_rc_low``           ss       -40 C   1.62 V  low
``ff_rc_high``          ff       85 C    1.98 V  high
======================  =======  ======  ======  ==============

The transistor crossings keep the passives of their process's signoff corner.
The last two set the passives against the transistors at the temperature and
supply of ss_cold and ff_hot.

Each block is judged by one bench:

- Bias by ``startup`` at the 1 ms ramp.
- OTA by ``ota_headroom``.
- CMFB by ``cmfb_headroom``.
- RC network by ``bandwidth``, which runs the trim search on the crossing's
  process and reads the band edge at -40 and 85 C and at 1.62 and 1.98 V
  besides the crossing itself.

``make crossings`` runs the 24 benches, two at a time, into
``build/crossings``, and then rewrites the tables below from
``build/crossings/results.json``. ``python3 -m gauvra.crossings record``
rewrites the tables alone. The Rows column gives the verdict of the project's
rows on the bench at that crossing, and the last column counts the operating
points that ngspice took from its transient fallback.

Findings
--------

The tables below come from ``python3 -m gauvra.crossings run`` on
2026-12-25 from 11:38 to 11:42 UTC, on the circuits and layout script of
commit 3e4e64b (the OTA resized on the sizer's mended loop model, drawn and
extracted by ``make extracted``).

- The bias block starts and sets the output common mode within 9 mV of vcm at
  every crossing, and the DDA keeps at least 205 mV of headroom with at most
  2.3 mV of common-mode error.
- The OTA holds ``ota_headroom`` at every crossing, with 25.9 mV at
  ``ff_rc_high`` the least, the same device and margin as before the resize
  because the sizer holds the fold reference cascode to one margin. An
  earlier run, on the sizes before that constraint, missed it at three
  crossings on the fold reference cascode XMNFC (-87.4 mV at
  ``ff_85_1v62``, -60.5 mV at ``ss_rc_low``, -2.7 mV at ``ff_m40_1v62``),
  because the sizer held XMNFC at typical and 1.8 V only. The design failures
  note, section Fold reference cascode out of saturation at 1.62 V, gives the
  cause and the fix. The project row ``ota_headroom_1v62`` keeps four of the
  crossings in every whole run: ``ota_headroom`` at 1.62 V and at -40 and
  85 C on each corner's process and passives, which gives ``ff_85_1v62``,
  ``ff_m40_1v62``, ``tt_m40_1v62`` and ``ss_m40_1v62`` (ss_cold). The two
  crossings that set the passives against the transistors stay in this run
  only, because a row's ``at`` cannot change the passives of a corner.
- The RC network holds the bandwidth row at every crossing. ``ss_rc_low`` is
  the closest: 2.092 MHz at -40 C and 1.62 V on code 0, the end of the array,
  against 2.1 MHz. With res and cap low the search sits on code 0, and the
  slow transistors put the edge 1.0 % above that of ``ff_m40_1v62`` at the
  same passives, temperature and supply (2.072 MHz), because their lower
  unity-gain frequency raises Q. No lower code exists, and a wider array would
  span more than the kit's RC spread, against the rule of the trim note
  (section Array). The resize raised the loop gain at 2 MHz and took 7 kHz off
  this edge (2.099 MHz in the run before, on commit 4a91954). A run of the
  same crossing before the array was scaled by 0.25 % (with the trim search
  at the corner's temperature, design failures note, section Trim search at
  the corner's temperature) gave 2.105 MHz and missed the row.
- No operating point of any run came from the transient fallback.

.. Everything below this line is written by python3 -m gauvra.crossings record.

Bias
----

Each row comes from ``signoff sim build/crossings/crossings.toml startup --corner CROSSING --at ramp=1m``.

===========  =========  ========  ====  ============
Crossing     settle_us  out_cm_v  Rows  Transient op
===========  =========  ========  ====  ============
ss_m40_1v62  0          1.108     met   0
ff_85_1v62   0          1.0945    met   0
tt_m40_1v62  0          1.1064    met   0
ff_m40_1v62  0          1.1043    met   0
ss_rc_low    0          1.1039    met   0
ff_rc_high   0          1.1005    met   0
===========  =========  ========  ====  ============

OTA
---

Each row comes from ``signoff sim build/crossings/crossings.toml ota_headroom --corner CROSSING``.

===========  ===============  ====  ============
Crossing     min_headroom_mv  Rows  Transient op
===========  ===============  ====  ============
ss_m40_1v62  69.428           met   0
ff_85_1v62   71.495           met   0
tt_m40_1v62  68.335           met   0
ff_m40_1v62  69.39            met   0
ss_rc_low    50.257           met   0
ff_rc_high   25.889           met   0
===========  ===============  ====  ============

CMFB
----

Each row comes from ``signoff sim build/crossings/crossings.toml cmfb_headroom --corner CROSSING``.

===========  ===============  ===========  ====  ============
Crossing     min_headroom_mv  cm_error_mv  Rows  Transient op
===========  ===============  ===========  ====  ============
ss_m40_1v62  205.12           0.94108      met   0
ff_85_1v62   240.47           1.2943       met   0
tt_m40_1v62  219.15           0.96046      met   0
ff_m40_1v62  233.16           0.97803      met   0
ss_rc_low    205.43           0.94488      met   0
ff_rc_high   240.44           2.2814       met   0
===========  ===============  ===========  ====  ============

RC network
----------

Each row comes from ``signoff sim build/crossings/crossings.toml bandwidth --corner CROSSING``.

===========  =========  ===============  ========  ====  ============
Crossing     trim_code  f3db_corner_mhz  f3db_mhz  Rows  Transient op
===========  =========  ===============  ========  ====  ============
ss_m40_1v62  7          2.0717           2.0717    met   0
ff_85_1v62   0          1.9473           2.0716    met   0
tt_m40_1v62  4          2.04             1.9137    met   0
ff_m40_1v62  0          2.0716           2.0716    met   0
ss_rc_low    0          2.0922           2.0922    met   0
ff_rc_high   7          1.9175           1.9175    met   0
===========  =========  ===============  ========  ====  ============
