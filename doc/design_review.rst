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
       first OTA at tt, in the whole run of 2026-12-25 18:10 to 18:15 UTC (commit edbb8ae)).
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

Review of the first landed circuit
----------------------------------

The first whole circuit was measured again by decks written apart from the
project's benches. The table keeps what that review found, and what the
crossings, the mismatch runs and the drawn OTA showed afterwards. Figures
without a named run come from the whole run of 2026-12-25 18:10 to 18:15 UTC (commit edbb8ae).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The eight codes spanned 1.83 to 1 in steps of 8.7 to 12 %, wider than
       the kit's RC spread. ss chose code 6 and fell to 1.882 MHz at 85 C,
       and ff already sat on code 0.
     - major
     - Fixed part and unit sized from the kit's corner data, so that ss
       chooses code 7, tt code 4 and ff code 0, each within 1 % of a search
       target of 2.002 MHz at 27 C. The target centres the drift to -40 and
       85 C on 2 MHz.
     - ``bandwidth`` at all three corners, at both temperature ends and both
       supply limits. The worst case at a process point between the corners
       is in the trim note (section Between the corners).
   * - L2
     - Q read 0.748 at tt (0.737 to 0.766 over the codes), because each OTA
       adds phase lag to its integrator.
     - major
     - RQ lowered to 2.659 kOhm (0.665 with ideal amplifiers).
     - ``bandwidth`` fits f0 and Q below three times the band edge and the
       project row ``q`` holds 0.686 to 0.728 at every corner. The fit's
       tests recover Q = 0.6 and 0.9 within 0.5 % and fail without a -3 dB
       point.
   * - L3
     - Three bench operating points converged only through ngspice's
       transient fallback.
     - major
     - Node guides from the sized OTA, guides on the trim network that follow
       the code, and the KLU solver. On the extracted OTA the trim search
       also needed the guides at every code it tries.
     - No log of the whole run holds a transient operating point (bench
       notes, section Operating points without the transient fallback).
   * - L4
     - The sizer's loop model predicted 67.1, 65.5 and 58.6 deg for the
       second OTA at tt, ss and ff where the stability bench measured 89.2,
       93.1 and 70.4 deg (run of 2026-12-25 07:08 UTC, commit f93bec1), so
       its binding phase constraint was spurious and the OTA carried 8.5 pF
       Miller capacitors.
     - major
     - The loop model takes the trim units through their switches, the
       crossed feedback by double injection, the drawn wiring and the
       corners from the bias block (design failures note, section The
       sizer's loop model read the margin 15 deg low). The OTA was resized
       for 60 deg at every corner and a 42 MHz loop at ss_cold, and redrawn
       (commit be5023a). Both OTAs now agree with the bench within 3.2 deg
       and 8 % at all three corners (whole run of 11:28 UTC, commit
       dbc1b14).
     - ``pm_ota1`` and ``pm_ota2``; the comparison table of the sizing report.
   * - L5
     - The start-up helper note gave W/L 20 taking 15 % of the tail, while
       the OTA has W = 90 um, L = 1.8 um.
     - minor
     - The note now states the helpers that the OTA has.
     - ``startup_vcm_last``.
   * - L6
     - Whether the poly resistors make noise in ``.noise`` was confirmed, not
       a fault.
     - none
     - None needed.
     - ``noise`` at 85 C at every corner.
   * - L7
     - At ff, 85 C, 1.62 V, at ss with res and cap low and at ff, -40 C,
       1.62 V, the fold reference cascode XMNFC leaves saturation, because
       its drain pfold hangs one XMPF gate drop below vdd while its source
       follows vbnc.
     - minor
     - The sizer holds that stack at 1.62 V at ss and at ff, and the OTA was
       resized and redrawn (design failures note, section Fold reference
       cascode out of saturation at 1.62 V).
     - ``ota_headroom`` at the three corners, ``ota_headroom_1v62`` at 1.62 V
       and both temperature ends of each, and the six crossings in the run of
       the crossings note, where the least is 25.9 mV.
   * - L8
     - Under mismatch at ss_cold the output common mode moves with a sigma of
       12 to 14 mV, so the stability bench's 10 mV guard stops most samples.
       The resize made it worse: sigmas of 14.6 and 16.4 mV for the two OTAs
       and at most 49.2 mV over 30 samples (mismatch note, run of 11:42 UTC
       on commit 3e4e64b).
     - minor
     - None yet. The guard stays, and the margins are recorded over the
       samples that pass it.
     - ``make mismatch`` (mismatch note).
   * - L9
     - Magic's netlist of one device a finger made the filter benches 10 to
       17 times slower, and the OTA alone found no operating point on it.
     - minor
     - Parallel fingers merged into one device of nf fingers with all of
       Magic's capacitance (``make extracted``). signoff checks that the
       merged netlist matches the schematic.
     - Both configurations simulate it; LVS and DRC run on the GDS.
   * - L10
     - At ss, -40 C and 1.62 V with res and cap low, the band edge sits on
       code 0, the end of the array, at 2.099 MHz against 2.1 MHz.
     - minor
     - None beyond the array's 0.25 % scale. A wider array would span more
       than the kit's RC spread.
     - ``bandwidth`` at the crossing ``ss_rc_low`` (crossings note).
   * - L11
     - The redraw of the resized OTA put via3 cuts 0.195 um wide and 0.195 um
       apart, because each cut edge was rounded to the grid on its own.
     - minor
     - Cut centres and cut rows start on the grid.
     - DRC in ``signoff/gauvra_ota.toml`` (KLayout and Magic).
   * - L12
     - The trim search's ``reset`` for each code brought back the corner's
       temperature, so the codes were tried at -40 C at ss_cold and at 85 C
       at ff_hot instead of 27 C.
     - major
     - ``option temp=27`` after that ``reset``.
     - ``tests/test_trim_search.py``; the trim note's code tables.
   * - L13
     - The OTA model's HD3 in the biquad lay 8.4 dB from the transistors' at
       tt (model bench, 12:48 UTC, commit b8cba0e). Its fit had only
       differential paths, while at full scale the CMFB's sense pairs nearly
       let go at the peaks, the output common mode carries 7.6 mV at twice
       the tone, and that common mode reaches the OTA inputs, where it
       modulates gm1.
     - major
     - The model gained the second stage's drain terms, the sense pairs'
       limit and gm1's rise with the input common mode, each fitted from its
       own block bench (model note, section How the model came to match the
       transistors). 0.70, 1.21 and 1.14 dB at tt, ss_cold and ff_hot.
     - ``model_hd3`` at all three corners; the model's fit tests.
   * - L14
     - gm_match (stretch) read 0.90 % against 0.5 %.
     - minor
     - The fold balance goes onto the grid when the fingers become whole,
       so the sized point is the drawn one (commit dbc1b14). 0.373 % in the
       whole run of 11:28 UTC, met.
     - ``gm_match``.

Review of the specification's landing
-------------------------------------

The landing of commit 46a48d3 was checked again on a clean clone on another
machine of the same kind, with an empty HOME. The figures of the fixes come
from the whole run of 2026-12-25 18:10 to 18:15 UTC (commit edbb8ae).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ``.ci/run`` stopped at the size check after 156 s. The sizer's rerun
       ended after 23 iterations against the committed 24, and five
       instances moved by one grid step, with one BLAS thread as with eight.
       ``make`` also rewrote the committed ``sizing/ota_result.toml``.
     - major
     - The whole-finger phase runs on the snapped sizes and stops when they
       repeat, and a size near a rounding boundary is settled by simulating
       its lower candidate (sizing report, section End game). ``make`` sizes
       into ``build/`` and compares; only ``make resize`` rewrites the result
       and the netlists.
     - The end-game test in ``tests/test_size_check.py`` (1e-4 moves, one and
       eight BLAS threads); ``make size-check``; ``.ci/run`` on a clean clone.
   * - F2
     - At ss_cold the output common mode moved with a sigma of 14.6 and
       16.4 mV over 30 samples, up to 49.2 mV, so the stability bench's
       10 mV guard stopped 27 of them and neither loop's margin under
       mismatch was known.
     - major
     - A sizer row on the error, with the fold reference at 16 reference
       currents and 80 uA DDA tails, met it at 9.55 mV and 5.9 mW on the
       schematic RC network. On the drawn network it costs 6.11 mW against
       the 6 mW row, so it is not in the committed OTA (sizing report, Output
       common mode under mismatch).
     - Row ``cm_error_mismatch``, open in ``signoff/pending``; ``make
       mismatch`` (mismatch note).
   * - F3
     - ``gauvra/noise_check.py`` passed on ngspice's exit status alone.
     - minor
     - It reads the log through the measurement code's batch runner and
       fails on ngspice's error lines, a missing noise analysis or an
       unparsed total.
     - ``tests/test_noise_check.py`` (a truncated log and an erroring log).
   * - F4
     - The drawn OTA's differential nets were loaded unequally: sinkp 84.0
       against sinkn 62.8 fF, firstn 85.5 against firstp 94.4 fF, zp 339.8
       against zn 356.6 fF.
     - major
     - Each pair on neighbouring trunks and tracks between vss shields, a
       bare track for a net whose partner rises alone, the Miller capacitors
       stacked, and the DDA and sink orders balanced at their ends (layout
       note, Balanced pairs).
     - ``python3 -m gauvra.netcaps`` on the extraction; the layout note's
       table.
   * - F5
     - The same clone confirmed that the extracted OTA, the trim codes, Q
       and large-signal recovery held at the three corners.
     - none
     - None needed.
     - The whole run of 2026-12-25 18:10 to 18:15 UTC (commit edbb8ae).
   * - F6
     - The datasheet gave no vcm source resistance, yet the load returns to
       vcm; through a higher one both outputs can start held near ground.
     - major
     - The datasheet sets it at most 1 kOhm.
     - Every bench's 1 kOhm.
