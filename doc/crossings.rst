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

The runs below are on the circuits of the commit that holds this file.

- The bias block starts and sets the output common mode within 7 mV of vcm at
  every crossing, and the DDA keeps at least 202 mV of headroom with at most
  2.6 mV of common-mode error.
- The OTA misses ``ota_headroom`` at three crossings, always on the fold
  reference cascode XMNFC: -87.4 mV at ``ff_85_1v62``, -60.5 mV at
  ``ss_rc_low`` and -2.7 mV at ``ff_m40_1v62``. Its drain pfold hangs one
  XMPF gate-source drop below vdd, which leaves 0.48 V at ff, 85 C and
  1.62 V, while nfold (0.40 V) plus the vdsat of XMNFC (0.17 V) needs
  0.57 V. Low passives raise the bias current and with it the drop. This is a
  circuit change (the stack under pfold or the level of vbnc) and is not made
  here.
- The RC network misses the bandwidth row at ``ss_m40_1v62`` (1.882 MHz, the
  same point as ss_cold) and at ``ff_rc_high`` (1.861 MHz at 85 C, code 6).
- At ``ff_rc_high`` the band-edge points at -40 C come from the transient
  fallback. The trim search leaves the trim guides of the node set at code 0
  while the pins carry code 6, and on ff at -40 C Newton's method then fails.
  Setting ``guide_trim2`` to ``guide_trim0`` to the chosen code with
  ``alterparam`` before the search's final ``reset`` removes the fallback, as
  the bench notes explain under "Operating points without the transient
  fallback".

.. Everything below this line is written by python3 -m gauvra.crossings record.

Bias
----

Each row comes from ``signoff sim build/crossings/crossings.toml startup --corner CROSSING --at ramp=1m``.

===========  =========  ========  ====  ============
Crossing     settle_us  out_cm_v  Rows  Transient op
===========  =========  ========  ====  ============
ss_m40_1v62  0          1.106     met   0
ff_85_1v62   0          1.0959    met   0
tt_m40_1v62  0          1.1044    met   0
ff_m40_1v62  0          1.1023    met   0
ss_rc_low    0          1.104     met   0
ff_rc_high   0          1.0991    met   0
===========  =========  ========  ====  ============

OTA
---

Each row comes from ``signoff sim build/crossings/crossings.toml ota_headroom --corner CROSSING``.

===========  ===============  ===================  ============
Crossing     min_headroom_mv  Rows                 Transient op
===========  ===============  ===================  ============
ss_m40_1v62  18.721           met                  0
ff_85_1v62   -87.365          missed ota_headroom  0
tt_m40_1v62  13.136           met                  0
ff_m40_1v62  -2.7133          missed ota_headroom  0
ss_rc_low    -60.489          missed ota_headroom  0
ff_rc_high   25.889           met                  0
===========  ===============  ===================  ============

CMFB
----

Each row comes from ``signoff sim build/crossings/crossings.toml cmfb_headroom --corner CROSSING``.

===========  ===============  ===========  ====  ============
Crossing     min_headroom_mv  cm_error_mv  Rows  Transient op
===========  ===============  ===========  ====  ============
ss_m40_1v62  202.67           1.2484       met   0
ff_85_1v62   239.25           1.5434       met   0
tt_m40_1v62  216.71           1.2192       met   0
ff_m40_1v62  230.72           1.1889       met   0
ss_rc_low    202.97           1.2519       met   0
ff_rc_high   239.26           2.6061       met   0
===========  ===============  ===========  ====  ============

RC network
----------

Each row comes from ``signoff sim build/crossings/crossings.toml bandwidth --corner CROSSING``.

===========  =========  ===============  ========  ================  ============
Crossing     trim_code  f3db_corner_mhz  f3db_mhz  Rows              Transient op
===========  =========  ===============  ========  ================  ============
ss_m40_1v62  6          2.0068           1.8821    missed bandwidth  0
ff_85_1v62   0          1.9239           1.9223    met               0
tt_m40_1v62  4          2.0979           2.0979    met               0
ff_m40_1v62  0          2.0454           1.9223    met               0
ss_rc_low    0          2.0657           2.0657    met               0
ff_rc_high   6          1.8606           1.8606    missed bandwidth  4
===========  =========  ===============  ========  ================  ============
