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

The tables below come from ``python3 -m gauvra.mismatch run`` and ``record``
on 2026-12-25 from 17:49 to 17:52 UTC, on the circuits and layout scripts of
commit ea38466 (the OTA sized without the common-mode mismatch row, the drawn
bias block and RC network) with every block extracted (``make extracted`` just
before).

- The output common mode still moves far more under mismatch than between
  corners. At ss_cold the error of the first OTA has a mean of 8.4 mV and a
  sigma of 10.8 mV over the 30 samples (6.6 mV in the nominal run), and that
  of the second OTA 4.3 mV and 13.6 mV (6.6 mV). The largest is 43.5 mV, in
  sample 22. The stability bench stops 22 of the 30 samples at its 10 mV
  guard, so the loop margins below come from the other 8. Row
  ``cm_error_mismatch`` stands in ``signoff/pending``.
- A sizer row on this error, with the fold reference at 16 reference currents
  and 80 uA DDA tails, kept every sample within the guard on the schematic RC
  network of its day (run of 17:00 to 17:04 UTC on commit b2bd297: sigmas of
  2.3 and 2.2 mV, largest 9.55 mV, every margin recorded, power 5.9 mW). On
  the drawn network it costs 6.11 mW against the 6 mW row, and it is not in
  the committed OTA (sizing note, "Output common mode under mismatch").
- The common-mode margins of the samples that ran stay within 0.8 deg of the
  nominal run (77.3 and 66.7 deg), with 76.9 and 66.7 deg the smallest.
- Every device keeps its headroom in every sample. The smallest is 52.9 mV in
  sample 16, against 69.4 mV in the nominal run, with a mean of 64.2 mV and a
  sigma of 7.1 mV over the samples.
- The offset sigma is 1.4 to 1.5 mV at the output at every corner, against the
  budget of 3.7 mV, and the largest sample is 4.0 mV against the 15 mV row.

.. Everything below this line is written by python3 -m gauvra.mismatch record.

Worst sample at ss_cold
-----------------------

================  =====  ======  =======  =======================================================================================
Figure            Worst  Sample  Samples  Command
================  =====  ======  =======  =======================================================================================
cm_pm_ota1_deg    76.93  25      8        ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_pm_ota2_deg    66.7   1       8        ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_error_ota1_mv  28.61  22      30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
cm_error_ota2_mv  43.52  22      30       ``signoff sim build/mismatch/mismatch.toml stability --corner ss_cold --samples 30``
min_headroom_mv   52.9   16      30       ``signoff sim build/mismatch/mismatch.toml ota_headroom --corner ss_cold --samples 30``
================  =====  ======  =======  =======================================================================================

Samples of stability stopped by its 10 mV common-mode guard: 22 (2, 4, 5, 8, 9, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 22, 23, 24, 26, 28, 29, 30).

Offset over the locked samples
------------------------------

Signed differential output offset in mV. The budget is a sigma of 3.7 mV.

=======  =======  ======  =====  =================  ===========================================================
Corner   Samples  Mean    Sigma  Largest magnitude  Command
=======  =======  ======  =====  =================  ===========================================================
tt       30       -0.181  1.47   3.84               ``signoff sim signoff/gauvra.toml offset --corner tt``
ss_cold  30       -0.178  1.54   4.02               ``signoff sim signoff/gauvra.toml offset --corner ss_cold``
ff_hot   30       -0.182  1.44   3.75               ``signoff sim signoff/gauvra.toml offset --corner ff_hot``
=======  =======  ======  =====  =================  ===========================================================

Operating points from the transient fallback over every run above: 0.
