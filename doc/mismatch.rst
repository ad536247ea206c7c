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

The tables below come from ``python3 -m gauvra.mismatch run`` on 2026-12-25
from 09:53 to 09:56 UTC, on the circuits and layout script of commit 4a91954
with the extracted OTA in both positions (``make extracted``).

- The output common mode moves far more under mismatch than between corners.
  At ss_cold the error of the first OTA has a mean of 7.3 mV and a sigma of
  12.0 mV over the 30 samples (5.8 mV in the nominal run), and that of the
  second OTA 7.7 mV and 14.4 mV (5.9 mV). The stability bench stops when
  either error passes 10 mV, so 20 of the 30 samples give no loop figures, and
  its common-mode margins below come from the other 10. The guard stays,
  because the bench holds the common mode to 10 mV. The largest error,
  33.4 mV, is inside the 50 mV that the other benches accept.
- The common-mode margins of the samples that ran stay within 1.1 deg of the
  nominal run (77.3 and 67.0 deg), with sigmas of 0.60 and 0.73 deg.
- Every device keeps its headroom in every sample. The smallest is 55.8 mV in
  sample 23, on the sink XMN10 of the second OTA, against 70.4 mV on the
  sinks in the nominal run, with a mean of 65.4 mV and a sigma of 5.8 mV over
  the samples. The fold reference cascode XMNFC, which left saturation in
  three samples of an earlier run on the sizes before, is no longer the
  smallest.
- The offset sigma is 1.5 to 1.6 mV at the output at every corner, against the
  budget of 3.7 mV, and the largest sample is 3.3 mV against the 15 mV row.

.. Everything below this line is written by python3 -m gauvra.mismatch record.

Worst sample at ss_cold
-----------------------

================  =====  ======  =======  =======================================================================================
Figure            Worst  Sample  Samples  Command
================  =====  ======  =======  =======================================================================================
cm_pm_ota1_deg    76.27  11      10       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_pm_ota2_deg    66.1   11      10       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_error_ota1_mv  33.38  23      30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_error_ota2_mv  31.5   16      30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
min_headroom_mv   55.81  23      30       ``signoff sim build/mismatch/mismatch.toml ota_headroom --corner ss_cold --samples 30``
================  =====  ======  =======  =======================================================================================

Samples of stability stopped by its 10 mV common-mode guard: 20 (1, 2, 3, 4, 5, 7, 8, 14, 16, 17, 19, 20, 21, 22, 23, 24, 25, 26, 27, 30).

Offset over the locked samples
------------------------------

Signed differential output offset in mV. The budget is a sigma of 3.7 mV.

=======  =======  ======  =====  =================  ===========================================================
Corner   Samples  Mean    Sigma  Largest magnitude  Command
=======  =======  ======  =====  =================  ===========================================================
tt       30       -0.244  1.49   3.04               ``signoff sim signoff/gauvra.toml offset --corner tt``
ss_cold  30       -0.267  1.58   3.26               ``signoff sim signoff/gauvra.toml offset --corner ss_cold``
ff_hot   30       -0.224  1.45   2.93               ``signoff sim signoff/gauvra.toml offset --corner ff_hot``
=======  =======  ======  =====  =================  ===========================================================

Operating points from the transient fallback over every run above: 0.
