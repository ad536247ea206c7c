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
from 11:42 to 11:52 UTC, on the circuits and layout script of commit 3e4e64b
(the OTA resized on the sizer's mended loop model) with the extracted OTA in
both positions (``make extracted``).

- The output common mode moves far more under mismatch than between corners.
  At ss_cold the error of the first OTA has a mean of 8.5 mV and a sigma of
  14.6 mV over the 30 samples (8.0 mV in the nominal run), and that of the
  second OTA 10.6 mV and 16.4 mV (8.0 mV). The stability bench stops when
  either error passes 10 mV, so 27 of the 30 samples give no loop figures, and
  its common-mode margins below come from the other 3. The guard stays,
  because the bench holds the common mode to 10 mV. The largest error,
  49.2 mV in sample 5, is just inside the 50 mV that the other benches accept.
  The resize made this worse: the run before, on commit 4a91954, gave sigmas
  of 12.0 and 14.4 mV, a largest error of 33.4 mV and 20 samples stopped, and
  the nominal ss_cold error rose from 5.9 to 8.0 mV. Its cause has not been
  traced to a device yet (design review, L8).
- The common-mode margins of the samples that ran stay within 0.4 deg of the
  nominal run (76.5 and 65.6 deg).
- Every device keeps its headroom in every sample. The smallest is 51.0 mV in
  sample 22, on the sink XMN9 of the first OTA, against 69.4 mV on the sinks
  in the nominal run, with a mean of 63.0 mV and a sigma of 5.5 mV over the
  samples.
- The offset sigma is 1.3 to 1.4 mV at the output at every corner, against the
  budget of 3.7 mV, and the largest sample is 2.6 mV against the 15 mV row.

.. Everything below this line is written by python3 -m gauvra.mismatch record.

Worst sample at ss_cold
-----------------------

================  =====  ======  =======  =======================================================================================
Figure            Worst  Sample  Samples  Command
================  =====  ======  =======  =======================================================================================
cm_pm_ota1_deg    76.33  26      3        ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_pm_ota2_deg    65.85  30      3        ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_error_ota1_mv  34.86  22      30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_error_ota2_mv  49.23  5       30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
min_headroom_mv   50.99  22      30       ``signoff sim build/mismatch/mismatch.toml ota_headroom --corner ss_cold --samples 30``
================  =====  ======  =======  =======================================================================================

Samples of stability stopped by its 10 mV common-mode guard: 27 (1, 2, 3, 4, 5, 6, 7, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 27, 28, 29).

Offset over the locked samples
------------------------------

Signed differential output offset in mV. The budget is a sigma of 3.7 mV.

=======  =======  =====  =====  =================  ===========================================================
Corner   Samples  Mean   Sigma  Largest magnitude  Command
=======  =======  =====  =====  =================  ===========================================================
tt       30       0.117  1.29   2.4                ``signoff sim signoff/gauvra.toml offset --corner tt``
ss_cold  30       0.139  1.37   2.57               ``signoff sim signoff/gauvra.toml offset --corner ss_cold``
ff_hot   30       0.101  1.25   2.3                ``signoff sim signoff/gauvra.toml offset --corner ff_hot``
=======  =======  =====  =====  =================  ===========================================================

Operating points from the transient fallback over every run above: 0.
