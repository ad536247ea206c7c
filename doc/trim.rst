Trim array and Q
================

Each of the four integrating capacitors is a fixed MIM part and three binary
units, switched in at the virtual-ground end by PMOS devices. A set bit opens
its switch, so code 7 gives the smallest capacitance and the highest band edge.
One trim code is chosen per process at 27 C and 1.8 V and then held over supply
and temperature.

Array
-----

The array is sized from the kit's own corner data, so that the slow process
with res and cap high lands on code 7, the fast process with res and cap low
lands on code 0 and typical falls in between. It spans the kit's RC spread
and no more. The parts are:

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn (um)
     - Capacitance at tt
     - Switch
   * - fixed
     - 86.79 x 86.79
     - 15.12 pF
     - none
   * - unit 1
     - 26.06 x 26.06
     - 1.374 pF
     - W/L 68/0.15
   * - unit 2
     - 26.06 x 52.27
     - 2.748 pF
     - W/L 136/0.15
   * - unit 4
     - 52.27 x 52.27
     - 5.496 pF
     - W/L 272/0.15

The long side of the larger units is twice the short side plus 0.15 um, the
kit's edge term at tt. The binary ratios are exact at typical, and the
four-unit part is 0.4 % off at the capacitor corners (0.1 % of the total). Code 4 gives 19.24 pF at tt. The switch on
resistance times its unit's capacitance is 0.41 ns at ss, -40 C and 1.62 V
(``tests/cases/rc_block.spice``), under the 0.5 ns that we allow.

The kit's corner data give the RC product of the filter:

.. list-table::
   :header-rows: 1

   * - Process
     - res_high_po sheet
     - MIM
     - RC against tt
   * - tt, res and cap typical
     - 325 Ohm/sq
     - 2.00 fF/um2, edge 0.15 um
     - 1
   * - ss, res and cap high
     - 370 Ohm/sq, head 1.125 of typical
     - 2.23 fF/um2, edge 0.245 um
     - 1.266
   * - ff, res and cap low
     - 277 Ohm/sq, head 0.875 of typical
     - 1.78 fF/um2, edge 0.055 um
     - 0.763

The ratios come from the kit's res_high_po and cap_mim_m3_1 models (body, head
and poly width bias of a w = 2 um resistor, area and edge of the fixed part),
and span 1.66 to 1. The drawn array spans 1.636 to 1 (code 0 against code 7),
because the band edge does not scale exactly with 1/C once the OTAs load the
integrators (the band edge times C rises by 1.9 % from code 0 to code 7).

We sized the array in two passes. The eight codes of the first drawing were
simulated at each corner, and ln(f3) was fitted as a quadratic in ln(C) for
each process (fit error under 0.02 %). The fixed and unit sides were then
swept on a 0.01 um grid, with the kit's area and edge terms giving C at each
corner. The search's nearest-code rule picked the code, and we kept the pair
with ss on code 7, ff on code 0, every chosen code within 1 % of the target,
and the smallest band-edge error over -40 and 85 C. The second pass refitted
on the new array and moved the sides by 0.08 um and 0.02 um. After the OTA
was resized for its fold reference cascode and drawn, the chosen codes sat at
-0.50 % (tt), +1.00 % (ss) and +1.01 % (ff) of the target on the extracted
OTAs. Every side then grew by 0.13 % (0.25 % of capacitance), the common scale
that balances the three errors to first order. The sizer reads its loads from
the RC block, and its committed result was made on the array before this
scale. A rerun of ``python3 -m gauvra.sizer`` on the scaled array (run once,
2026-12-25, not adopted) moves XMP13 and XMP14 from 47 to 48 fingers and
XMP5 and XMP6 by -2.9 %; the same rerun on the array before the scale moved
widths by up to 0.4 % against the committed result, so the sizer does not
quite repeat itself. The OTA's sizes were kept, because they change only where
a corner needs it, and the next sizing run comes with the sizer's loop model.

Target and chosen codes
-----------------------

The resistors' temperature coefficient moves the band edge by +3.1 to +3.3 %
at -40 C and by -3.3 to -3.4 % at 85 C from its value at 27 C. The search's target is
therefore 2.002 MHz at 27 C, which centres that drift about 2 MHz.

Band edge of each code at 27 C and 1.8 V, from the trim search inside
``bandwidth``:

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold process
     - ff_hot process
   * - 0
     - 1.533 MHz
     - 1.210 MHz
     - **2.017 MHz**
   * - 1
     - 1.626 MHz
     - 1.283 MHz
     - 2.139 MHz
   * - 2
     - 1.730 MHz
     - 1.365 MHz
     - 2.277 MHz
   * - 3
     - 1.849 MHz
     - 1.460 MHz
     - 2.433 MHz
   * - 4
     - **1.987 MHz**
     - 1.567 MHz
     - 2.616 MHz
   * - 5
     - 2.146 MHz
     - 1.693 MHz
     - 2.825 MHz
   * - 6
     - 2.333 MHz
     - 1.840 MHz
     - 3.072 MHz
   * - 7
     - 2.557 MHz
     - **2.017 MHz**
     - 3.366 MHz

Steps between codes run from 6.0 % (code 0 to 1) to 9.6 % (code 6 to 7) at
every corner. The chosen codes and the row's figure, the band edge furthest
from 2 MHz over the corner itself and -40 and 85 C at 1.62 and 1.98 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Edge at 27 C against 2.002 MHz
     - Highest edge
     - Lowest edge
     - Row figure
   * - tt
     - 4
     - -0.76 %
     - 2.049 MHz (-40 C, 1.62 V)
     - 1.921 MHz (85 C, 1.98 V)
     - 1.921 MHz
   * - ss_cold
     - 7
     - +0.74 %
     - 2.083 MHz (-40 C, 1.62 V)
     - 1.949 MHz (85 C, 1.98 V)
     - 2.083 MHz
   * - ff_hot
     - 0
     - +0.76 %
     - 2.079 MHz (-40 C, 1.62 V)
     - 1.951 MHz (85 C, 1.98 V)
     - 2.079 MHz

Every corner holds the specification's 5 %. tt and ff_hot keep 1.0 % or more
to spare; ss_cold keeps 0.8 %, because its code sits 0.74 % high at 27 C and
its drift to -40 C is the largest (+3.3 %). The supply moves the edge by 0.4 %
at most.

Between the corners
-------------------

A process that falls between the signoff corners can need a code half a step
away from the nearest one. The search keeps the code nearest to the target in
hertz, so with a step ratio r the code can be off by (r - 1)/(r + 1) at 27 C,
and the temperature drift then adds to it. We took r from the code tables
above and the drift from each corner's own run:

.. list-table::
   :header-rows: 1

   * - Process between
     - Largest step used
     - Code error
     - Band edge, -40 to 85 C
   * - ss and tt (codes 4 to 7)
     - 9.6 % (code 6 to 7)
     - 4.58 %
     - 1.846 to 2.163 MHz
   * - tt and ff (codes 0 to 4)
     - 7.5 % (code 3 to 4)
     - 3.62 %
     - 1.866 to 2.140 MHz

The worst case is therefore -7.7 % and +8.1 % of 2 MHz, for a process just
faster than ss with res and cap high. Three bits cannot hold 5 % there, and the
datasheet must quote this range beside the signoff figures. The band edge range
takes the code error about the 2.002 MHz target and the larger drift of the two
neighbouring corners.

Q
-

The first OTA's integrator is damped by RQ, which sets Q to RQ/R with ideal
amplifiers. Each OTA adds phase lag at 2 MHz, which raised Q to 0.750 at tt
with RQ = R/sqrt(2). RQ is now 2.659 kOhm (Q of 0.665 with ideal amplifiers).
The bandwidth bench fits a second-order low-pass to the magnitude at the
corner with its chosen code, using every point below three times the band
edge, and prints ``q`` and ``f0_mhz``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - q
     - f0_mhz
   * - tt
     - 4
     - 0.705
     - 1.994
   * - ss_cold
     - 7
     - 0.721
     - 2.046
   * - ff_hot
     - 0
     - 0.694
     - 1.990

The project row holds Q within 0.686 to 0.728 at every corner. The spread is
3.7 % of the typical value, above the 3 % we aimed at. It comes from the OTAs'
unity-gain frequency, which is lowest at ss_cold and highest at ff_hot, and RQ
scales Q at every corner alike, so RQ alone cannot narrow it. With the
extracted OTAs in both positions ss_cold keeps 0.007 below 0.728. At 27 C the
same processes give 0.719 (ss, 1.62 V) and 0.695 (ff, 1.98 V).

A lead branch across each R3 (a 1.82 pF MIM in series with 4.0 kOhm of
res_high_po, array and RQ refitted) cancels most of the OTAs' lag and gave a
Q spread of 0.15 % in a trial run of the same bench at the three corners. It
was not adopted, because it adds a branch that the reviewed architecture does
not have and the row holds without it.

Runs
----

Every figure above comes from ``signoff sim signoff/gauvra.toml bandwidth
--corner C`` for tt, ss_cold and ff_hot, plus ``--at temp=27`` at ss_cold and
ff_hot for the Q at 27 C, run on 2026-12-25 at about 10:00 UTC on the circuits
of commit 7ee7310 with the extracted OTAs (``make extracted``). The first two
passes of the sizing ran on the schematic of the OTA before its resize. The
crossings are in the crossings note.
