Mismatch
========

The locked rows take mismatch only on the offset, and the project row
``cm_error_mismatch`` takes it on the output common mode at ss_cold, on the
noise bench. We also run the stability and OTA headroom benches over 30
mismatch samples at ss_cold, once, outside CI, and read the offset of every
locked sample at each corner.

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

The tables below come from ``make mismatch`` (``python3 -m gauvra.mismatch
run``, then ``record``) on 2026-12-25 from 17:00 to 17:04 UTC, on the circuits
and layout script of commit b2bd297 (the OTA resized with the sizer's row for
the common mode under mismatch) with the extracted OTA in both positions.

- Every one of the 30 samples stays within the stability bench's 10 mV
  common-mode guard, so both loops' margins are recorded for every sample. At
  ss_cold the error of the first OTA has a mean of 3.8 mV and a sigma of
  2.3 mV (3.5 mV in the nominal run), and that of the second OTA 2.6 mV and
  2.2 mV (3.6 mV). The largest, 9.55 mV in sample 17, leaves 0.45 mV to the
  guard, and the next largest is 7.4 mV. The noise bench draws the same
  samples and gives the same 9.55 mV for row ``cm_error_mismatch``.
- Before the resize (run of 11:42 UTC on commit 3e4e64b) the sigmas were 14.6
  and 16.4 mV, the largest error 49.2 mV and 27 samples were stopped. The fold
  reference (XMNF and XMPF) carried nearly all of that variance, and now
  carries 16 reference currents on 16 times the area, with more transconductance
  in the DDA's vcm-side halves (sizing note, "Output common mode under
  mismatch").
- The common-mode margins stay within 1.5 deg of the nominal run (72.7 and
  62.8 deg), with 71.2 and 61.6 deg the smallest. The differential margins
  have a sigma of about 1.1 deg.
- Every device keeps its headroom in every sample. The smallest is 54.4 mV in
  sample 3, against 69.6 mV in the nominal run, with a mean of 65.2 mV and a
  sigma of 6.6 mV over the samples.
- The offset sigma is 1.3 to 1.4 mV at the output at every corner, against the
  budget of 3.7 mV, and the largest sample is 3.1 mV against the 15 mV row.

.. Everything below this line is written by python3 -m gauvra.mismatch record.

Worst sample at ss_cold
-----------------------

================  =====  ======  =======  =======================================================================================
Figure            Worst  Sample  Samples  Command
================  =====  ======  =======  =======================================================================================
cm_pm_ota1_deg    71.21  2       30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_pm_ota2_deg    61.62  4       30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_error_ota1_mv  9.55   17      30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_error_ota2_mv  6.372  25      30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
min_headroom_mv   54.44  3       30       ``signoff sim build/mismatch/mismatch.toml ota_headroom --corner ss_cold --samples 30``
================  =====  ======  =======  =======================================================================================

Samples of stability stopped by its 10 mV common-mode guard: 0 (none).

Offset over the locked samples
------------------------------

Signed differential output offset in mV. The budget is a sigma of 3.7 mV.

=======  =======  ======  =====  =================  ===========================================================
Corner   Samples  Mean    Sigma  Largest magnitude  Command
=======  =======  ======  =====  =================  ===========================================================
tt       30       -0.217  1.28   2.82               ``signoff sim signoff/gauvra.toml offset --corner tt``
ss_cold  30       -0.236  1.35   3.06               ``signoff sim signoff/gauvra.toml offset --corner ss_cold``
ff_hot   30       -0.209  1.25   2.69               ``signoff sim signoff/gauvra.toml offset --corner ff_hot``
=======  =======  ======  =====  =================  ===========================================================

Operating points from the transient fallback over every run above: 0.
