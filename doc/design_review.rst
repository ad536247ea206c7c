Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed again later
from the plan and the specification alone. Each entry below is a failing case
that held for the plan, what was done about it, and the bench or test that
shows it now. Figures come from the benches named in the last column, at the
signoff corners tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, res and cap high)
and ff_hot (85 C, 1.98 V, res and cap low). The whole-run figures are in the
README table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS trim switch at 1.1 V with its n-well on vdd is barely on at ss,
       -40 C, 1.62 V, so its on-resistance moves the band edge with supply
       and temperature at a fixed code.
     - major
     - Each switch has its n-well on its virtual-ground terminal and W/L of
       560 for a 1.7 pF unit, scaled with the unit (0.41 ns with its unit at
       ss, -40 C, 1.62 V). An open plate is held at vss by an NMOS switch.
     - ``bandwidth`` prints the on-resistance of each switch at each corner.
       The crossings runs are not built yet.
   * - R2
     - A single voltage injection reads the differential phase margin high,
       because the large input pair loads the break point.
     - major
     - Middlebrook's double injection, differential, at the OTA inputs.
     - ``stability`` prints the single-injection margin beside the double
       one at every corner (95.9 deg double against 120.9 deg single for the
       first OTA at tt, in the run named in the README).
   * - R3
     - Opening the sense pins at DC leaves the common mode uncontrolled, so
       its margin is taken at a dead point.
     - major
     - AC sources in series between each output and its sense pin, DC
       closed.
     - ``stability`` stops when either output common mode is more than
       10 mV from vcm, and prints both errors.
   * - R4
     - The DDA drains have no room for a PMOS diode load at ss, -40 C,
       1.62 V.
     - major
     - The DDA drains go straight to the folding nodes.
     - ``cmfb_headroom`` sweeps each output over plus and minus 0.25 V at
       fixed common mode and holds every DDA device above vdsat (project
       rows ``dda_headroom`` and ``dda_cm_error``).
   * - R5
     - A PMOS cascode bias branch does not fit in 1.62 V at ss, -40 C.
     - major
     - PMOS cascode gates at vss, cascodes near 0.6 uA per square.
     - ``ota_headroom`` lists vds minus vdsat of every device of both OTAs
       in the biquad (project row ``ota_headroom``).
   * - R6
     - The noise budget ignored the kit's NMOS flicker and the res-high
       corner.
     - major
     - The sizer fits a flicker coefficient per device type at 85 C and holds
       the OTA's integrated input noise to 11.5 uVrms. It chose a wide, short
       input pair (950/0.54 um, 4 fingers) over the plan's 1,000 um2 device,
       because the longer device's transcapacitance cost phase margin.
     - ``noise`` at every corner at 85 C (64.8 uVrms at ss_cold), and
       ``ota_noise``, the OTA alone against the sizer's prediction (1.9 %
       apart, project row ``ota_noise_model``).
   * - R7
     - The phase-margin budget was set at typical alone, while at ff the
       unity-gain frequency rises faster than the output pole.
     - major
     - The sizer applies the corner ratios and sizes for 67 deg in its own
       bench. In the biquad the unity loop-gain frequency rises from 87 MHz
       at tt to 166 MHz at ff_hot, a ratio of 1.9 rather than 1.31, because
       the bias current rises by 39 % there, and the margin falls from 96 to
       74 deg.
     - ``stability`` at ff_hot, and a sizer test that moves the ff ratio.
   * - R8
     - CPU time depends on the start-up step and on extraction.
     - minor
     - Maximum step of 20 ns during the supply ramp (the 1 ms ramp takes
       30 s at tt).
     - ``.ci/run`` prints its run time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With vcm and the inputs arriving after the supply, both OTAs can
       latch with their outputs at ground, because the input pairs are off
       and the fold current drives the first-stage outputs high. Seen in
       simulation: the operating point at tt landed there, and with the
       first helper size (W/L 8) the start-up transient at ff_hot ended with
       the outputs at 26 mV.
     - major
     - A small NMOS beside each input device, gate at vcm, drain on its
       folding node, carries the tail current when the inputs are low.
       W/L 50 (90/1.8 um) leaves margin at all three corners with the
       sized OTA's 400 uA tail.
     - ``startup`` brings vcm and the inputs up 2 us after the supply, and
       the project row ``startup_vcm_last`` holds the output common mode
       between 1.05 and 1.15 V at every ramp.
   * - C2
     - Cross-coupled DDA drains on the two folding nodes give no
       common-mode loop gain, and a single ctrl port cannot serve both
       folding nodes.
     - major
     - Built that way from the first circuit: sense-side drains to vdd, each
       vcm-side device split into halves, one drain to each folding node,
       and the ports ctrlp and ctrln.
     - ``stability`` common-mode margins and errors; ``cmfb_headroom``
       transconductance and sensed error.
   * - C3
     - The bandwidth was judged only at each corner's own temperature, while
       the code must hold over the whole range. ss landing low at 27 C ends
       below 1.9 MHz at 85 C.
     - major
     - The bench takes the band edge at the corner and at -40 and 85 C at
       both supply limits, and reports the one furthest from 2 MHz. Three
       bits with steps of about 8 % cannot hold 5 % everywhere, so the row
       stays open.
     - ``bandwidth``; the row stands in the pending list with its figure.
   * - C4
     - The phase margin can be judged at the typical code with too little
       load, while the product uses another code at the corner.
     - major
     - Every filter bench runs the same trim search at 27 C and 1.8 V on the
       corner's process first and keeps that code. The sizer's load counts
       the units switched off at the ss code.
     - ``benches/trim_search.inc``, included by every filter bench, which
       prints ``trim_code``.
