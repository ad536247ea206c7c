Mismatch
========

The locked rows take mismatch only on the offset. We also run the stability
and OTA headroom benches over 30 mismatch samples at ss_cold, once, outside
CI, and read the offset of every locked sample at each corner.

signoff draws sample N with the kit's mismatch models switched on
(``MC_MM_SWITCH=1``) and ngspice's ``seed`` set to N, so sample N is the same
draw in every bench and every run. ``--seed`` gives another draw. A bench
takes samples only for a row that asks for them, so ``make mismatch`` writes
``build/mismatch/mismatch.toml``, which includes ``signoff/gauvra.toml`` and
adds stretch rows with ``samples = 30`` on the figures below. It then runs the
benches two at a time into ``build/mismatch`` and rewrites the tables from
``build/mismatch/results.json``. ``python3 -m gauvra.mismatch record``
rewrites the tables alone. Worst means the smallest margin or headroom and the
largest common-mode error in magnitude, over the drawn samples (the nominal
run is left out).

Findings
--------

The runs below are on the circuits of the commit that holds this file.

- The output common mode moves far more under mismatch than between corners.
  At ss_cold the error of the first OTA has a mean of 8.4 mV and a sigma of
  10.9 mV over the 30 samples, and that of the second OTA 7.0 mV and 10.2 mV.
  The stability bench stops when either error passes 10 mV, so 19 of the 30
  samples give no loop figures, and its common-mode margins below come from
  the other 11. The guard stays, because the bench holds the common mode to
  10 mV. The largest error, 34.1 mV, is inside the 50 mV that the other
  benches accept.
- The common-mode margins of the samples that ran stay within 1.2 deg of the
  nominal run (81.7 and 71.1 deg).
- The fold reference cascode XMNFC of the first OTA leaves saturation in three
  samples (-3.0 mV in sample 30, -2.7 mV in sample 18, -0.1 mV in sample 6).
  At ss_cold the nominal margin is 18.7 mV and its sigma over the samples is
  9.7 mV. This is the same device that fails at the crossings.
- The offset sigma is 1.3 to 1.5 mV at the output at every corner, against the
  budget of 3.7 mV, and the largest sample is 3.2 mV against the 15 mV row.
- No operating point in these runs came from the transient fallback.

.. Everything below this line is written by python3 -m gauvra.mismatch record.

Worst sample at ss_cold
-----------------------

================  ======  ======  =======  =======================================================================================
Figure            Worst   Sample  Samples  Command
================  ======  ======  =======  =======================================================================================
cm_pm_ota1_deg    80.52   21      11       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_pm_ota2_deg    70.89   2       11       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_error_ota1_mv  34.11   15      30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_error_ota2_mv  28.55   22      30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
min_headroom_mv   -3.011  30      30       ``signoff sim build/mismatch/mismatch.toml ota_headroom --corner ss_cold --samples 30``
================  ======  ======  =======  =======================================================================================

Samples of stability stopped by its 10 mV common-mode guard: 19 (1, 3, 7, 8, 10, 11, 12, 15, 16, 17, 19, 20, 22, 23, 24, 25, 27, 29, 30).

Offset over the locked samples
------------------------------

Signed differential output offset in mV. The budget is a sigma of 3.7 mV.

=======  =======  ======  =====  =================  ===========================================================
Corner   Samples  Mean    Sigma  Largest magnitude  Command
=======  =======  ======  =====  =================  ===========================================================
tt       30       -0.291  1.39   3.03               ``signoff sim signoff/gauvra.toml offset --corner tt``
ss_cold  30       -0.312  1.47   3.2                ``signoff sim signoff/gauvra.toml offset --corner ss_cold``
ff_hot   30       -0.279  1.34   2.88               ``signoff sim signoff/gauvra.toml offset --corner ff_hot``
=======  =======  ======  =====  =================  ===========================================================

Operating points from the transient fallback over every run above: 0.
