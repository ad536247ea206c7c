OTA sizing
==========

The OTA and its CMFB are sized by sequential geometric programming
(``make resize``). Each iteration runs one ngspice operating point of the OTA
in an inverting unity-gain stage at its in-place bias, fits k_p, k_v,
lambda_d, the body factor alpha, the mirror ratios and the capacitance factors
of every device at that point (Yu, Sections III.3 to III.6), and solves the
log-convex program again with cvxpy and a damped update (Maghami and others,
Section IV.B). The objective is the supply current. A first phase has every
size free. A second phase holds whole finger counts and keeps every size on
the kit's grid, and it stops when the grid sizes of one iteration repeat those
of the last and the loop budgets are met. The result, with the constraint that
binds each size, is ``sizing/ota_result.toml``, and ``circuits/ota.spice`` and
``circuits/cmfb.spice`` carry the same W, L and nf with the drawn junctions.
The loop model loads each OTA with the drawn OTA's own wiring
(``sizing/ota_wiring.toml``) and with the drawn RC network's wiring to AC
ground on the virtual grounds and outputs (``sizing/rc_wiring.toml``), both
written from Magic's extraction by ``make wiring``, and with the wires between
blocks that ``circuits/biquad.spice`` holds.

CI sizes the OTA again (``make size-check``, about 90 s) and fails when any
W, L, nf, Rz or Cc that it writes differs from the committed result or from
the netlists. The Python packages are pinned in ``requirements.txt`` for this
reason, and the sizer holds numpy and OpenBLAS to their AVX2 and FMA paths on
every host, because their AVX-512 paths led the rerun to other snapped sizes
(design failures note, section The size check hung on the host's vector
units). ``make`` sizes into ``build/`` as well, and only ``make resize``
rewrites the result and the netlists.

End game
~~~~~~~~

Every width per finger, length, lead-resistor length and Miller capacitor side
is drawn on a grid of 0.01 um (XMPF's trimmed length on 0.005 um). Two answers that differ in their last floating-point digits
can snap to neighbouring grid points when the size lies near the middle of
two of them, so the second phase runs on the snapped sizes themselves. Each
iteration solves the program from the grid point, snaps the answer, and
stops only when the snapped sizes come back unchanged. A size that lands
within 5 % of a step of the boundary between two grid points is not decided
by its last digits. The sizer simulates the lower of the two, solves the program again
around it with a trust region of 1e-4, and keeps it when no design row of the
devices that own the size has to be relaxed, else it takes the upper one. A length at the edge of its BSIM4 bin is
rounded into the bin. The result also keeps the final point (``[point]``) and
trust, so that ``python3 -m gauvra.sizer --end-game sizing/ota_result.toml
--perturb=REL`` reruns the second phase alone from that point with every free
size moved by REL, up and down in turn. The test of the size check does so at
+1e-4 with one BLAS thread and at -1e-4 with eight, and must get the committed
sizes back.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Constraint
     - Budget
   * - Phase margin of each OTA in the biquad, tt, ss_cold and ff_hot
     - 60 deg
   * - Unity-gain frequency of the differential loop at ss_cold
     - 42 MHz
   * - DC gain in place
     - 70 dB
   * - OTA noise, 1 kHz to 2 MHz at 85 C
     - 11.5 uVrms differential
   * - Slew rate
     - twice the steepest slope of a 0.5 Vpp tone at 2 MHz per side
   * - Headroom
     - every device saturated at ss (1.62 V) and ff with fixed threshold shifts and margins

Output common mode under mismatch
---------------------------------

The fold sources copy the fold reference (XMNF into the diode XMPF) into both
folding nodes, and the pair, the sink and the DDA's vcm-side halves draw the
current out again. Whatever mismatch leaves over is taken up by the halves, at
the cost of an input difference on the DDA, so the output common mode moves by
about the current error over gm of one half. We tried a design row that held
one sigma of that error at 2.0 mV. It took each device's threshold sigma from
the kit's vth0 matching (3.356 mV um for nfet_01v8 and 5.856 mV um for
pfet_01v8) over the root of its area, turned it into a current with the
device's gm, and summed in quadrature over gm of one half: XMPF and XMNF times
the fold gain, on both nodes at once; XMT, half of its error on each node; and
XMP3 and XMN9, of which half the variance is common mode. Against 30 samples
at ss_cold the estimate read about 15 % under the simulated sigma.

The row was met most cheaply with the fold reference at 16 reference currents
on 32 fingers and each DDA tail at 80 uA in the 1 to 2 um length bin. On the
schematic RC network with the wire estimates of its day (commit b2bd297) that
OTA drew 1.632 mA in the sizer's stage against 1.320 mA, the whole run of
16:50 UTC gave every row met, with cm_error_mismatch at 9.55 mV (sample 17)
and power at 5.899 mW. On the drawn RC network and the balanced OTA, with
their wiring in the loop model, the same rows sized the OTA at 1.692 mA and
the power bench read 6.113 mW against the 6 mW row (``make resize`` and
``signoff sim signoff/gauvra.toml power --corner tt``, 2026-12-25 17:23 UTC,
commit ceae25a). Cheaper variants (the sigma at 2.3 and 2.6 mV, 60 uA DDA
tails, the fold reference at 10 or 12 reference currents, or 58 deg at ff)
either stayed above 1.66 mA or left the program infeasible on the total-width
bound of a bin. The power row is locked and the common-mode row is the
project's own, so the OTA is sized without the row. The mismatch note gives
the record of the design as committed, and ``signoff/pending`` holds
cm_error_mismatch with its best figure.

The sizer's loop model against the stability bench
---------------------------------------------------

The sizer predicts each OTA's phase margin and unity-gain frequency in the
biquad from its own loop model: the crossed half circuit broken by double
injection at the OTA inputs, the trim units of the working code held on the
output through their switches, the drawn wiring, and ss and ff taken from the
bias block at each corner (the mend is described in the design failures note,
"The sizer's loop model read the margin 15 deg low"). The predictions are the
``[prediction]`` table of the sizing result. The measured figures are the
stability bench's, on the extracted OTA, bias block and RC network, from the
whole run of 2026-12-25 18:10 UTC (commit edbb8ae). The
budget for the match is 5 deg and 10 %.

.. list-table::
   :header-rows: 1

   * - OTA
     - Corner
     - PM, sizer (deg)
     - PM, bench (deg)
     - Bench less sizer
     - UGF, sizer (MHz)
     - UGF, bench (MHz)
     - Sizer less bench
   * - OTA1
     - tt
     - 82.35
     - 83.73
     - +1.38
     - 93.9
     - 81.31
     - +15.5 %
   * - OTA1
     - ss_cold
     - 95.57
     - 97.37
     - +1.80
     - 45.6
     - 41.78
     - +9.1 %
   * - OTA1
     - ff_hot
     - 62.12
     - 67.31
     - +5.19
     - 146.9
     - 121.69
     - +20.7 %
   * - OTA2
     - tt
     - 78.84
     - 79.51
     - +0.67
     - 84.1
     - 74.07
     - +13.6 %
   * - OTA2
     - ss_cold
     - 90.46
     - 90.60
     - +0.14
     - 43.6
     - 40.87
     - +6.8 %
   * - OTA2
     - ff_hot
     - 61.15
     - 65.52
     - +4.37
     - 127.4
     - 107.51
     - +18.5 %

Every margin agrees within 5.2 deg, and the sizer's margins are the lower
ones. The unity-gain frequencies run 7 to 21 % high, over the budget at tt and
ff_hot. The loop model leaves out the lead branch across R3, which loads the
second OTA's output with 4.0 kOhm to the first virtual ground above 22 MHz,
and takes the drawn network's wiring as capacitance to ground. Neither has been
checked as the cause. On the sizes of the specification's landing (whole run
of 13:08 UTC on commit a322d10, schematic RC network) every margin agreed
within 3.2 deg and every unity-gain frequency within 8 %.
Before the mend the sizer gave the second OTA 67.1, 65.5 and 58.6 deg at tt,
ss and ff, where the bench measured 89.2, 93.1 and 70.4 deg (run of
2026-12-25 07:08 UTC, commit f93bec1). The mended model, run on those older
sizes, agreed with the bench within 2.2 deg and 4.3 %.

The recovered margin went into the budgets: the OTA was sized again for 60 deg
at every corner, where the old budget asked 67 deg at tt from the pessimistic
model, and for a 42 MHz loop at ss_cold (45 MHz before). The resized OTA
(commit be5023a) draws a filter supply of 4.802 mW, holds Q at 0.6972,
0.7097 and 0.6886 at tt, ss_cold and ff_hot, and its layout covers
64,996 um2; its largest gm error between the sizer's fit and the simulation
is 0.373 % (the gm_match row, met), all from the same whole run.

Why the kit's effects changed the sizes
---------------------------------------

We sized the OTA four more times, each time with one effect left out of the
fits (``make sizing-report``, ``python3 -m gauvra.sizer.effects EFFECT``), and
compared the sizes with the committed result. A variant that leaves out only
the MIM side offset returns every transistor exactly as committed, so any
difference in the other tables comes from the effect and not from the sizer's
own run-to-run scatter.

- **BSIM4 bins.** The kit's models change their parameter set at fixed
  lengths and widths (for example L = 0.25, 0.5 and 1 um), so a fit taken in
  one bin does not carry across an edge. The sizer holds every length and
  width inside its start bin with a 5 % margin. XMP5 and XMN11 end on the
  lower edge of the 0.25 to 0.5 um bin. With the bins left free, the first
  phase took XMP5 to L = 0.159 um, where the device that its fit promised
  was not there: the simulated gds/id came out at 2.07 /V and the run stopped
  at iteration 3. Its last point is far from an answer, and is shown only to
  say where the fit was heading.
- **Body effect.** At the sizer's final operating point gmbs is 18 to 27 %
  of gm in every device. The fit carries it as alpha = 1 + gmbs/gm, which
  enters k_p and the overdrive (Yu, eqs. 5 and 6), and the loop model uses
  gmbs wherever a source moves with the signal (the cascodes, the input pair
  and the CMFB pairs). With alpha held at 1, the variant widens the fold
  sources XMP3/XMP4 by 15 % and XMN11 by 20 %, shortens the CMFB pairs, and
  needs 11 % more Miller capacitance for the same margins.
- **MIM capacitors.** The kit's cap_mim_m3_1 adds a fringe term, which the
  sizer fits as a side offset of 0.15 um on each side. At the chosen 7.12 pF
  the side is 59.53 um against 59.62 um without it. The difference is
  0.2 %, well below what the loop needs, so the MIM model changed no
  transistor.
- **Lead resistor.** Each res_high_po carries about 200 Ohm of head and
  contact resistance at zero length, a third of the 712 Ohm lead resistor.
  A fit without it draws the resistor 2.69 um long for 437 Ohm, which
  actually measures about 640 Ohm, so the lead zero it plans for is not the
  one drawn. That variant moves the zero far enough that XMN11 grows by
  132 %, Cc by 8 % and the supply current by 2.2 %.

.. include:: sizing_tables.rst

Convergence
-----------

.. image:: sizing_history.png

The objective is the supply current that the program predicts, and the gm
error is the largest difference, over every device, between the previous
program's model and the operating point simulated at its answer. The jump
marks the start of the whole-finger phase, when finger counts are rounded up
and the fold balance goes onto its grid. The plot is of the run that ``make
sizing-report`` made last, on the sizes before this issue's resize, and was
not redrawn. The committed run took 28 iterations, the whole-finger phase from
iteration 20; its history is in the ``[[iteration]]`` tables of the result and
in ``build/sizer/history.csv`` after ``make resize``.
