Trim array and Q
================

Each of the four integrating capacitors is a fixed MIM part and three binary
units, switched in at the virtual-ground end by PMOS devices. A set bit opens
its switch, so code 7 gives the smallest capacitance and the highest band edge.
One trim code is chosen per process at 27 C and 1.8 V and then held over supply
and temperature.

Array
-----

Every part of a bank is a whole number of one square MIM unit, so the kit's
edge term keeps the binary ratios exactly. The array spans the kit's RC
spread and no more: the slow process with res and cap high lands on code 7,
the fast process with res and cap low on code 0, and typical falls in
between. The parts of each bank side are:

.. list-table::
   :header-rows: 1

   * - Part
     - Units of 26.795 x 26.795 um
     - Capacitance at tt, drawn
     - Switch
   * - fixed
     - 10
     - 14.52 pF
     - none
   * - trim 1
     - 1
     - 1.452 pF
     - W/L 112/0.2
   * - trim 2
     - 2
     - 2.904 pF
     - W/L 224/0.2
   * - trim 4
     - 4
     - 5.808 pF
     - W/L 448/0.2

The capacitances are those of the extracted cell, which adds 63 fF (4.4 %) to
each unit beside the kit's model (see the layout note, Extraction in
simulation). Code 4 gives 18.9 pF at tt. The switch on-resistance times its
unit's capacitance is 0.44 ns at ss, -40 C and 1.62 V
(``tests/cases/rc_block.spice``), under the 0.5 ns that we allow. The
switches are 0.2 um long, because the drawn gate contacts of shorter fingers
break poly spacing.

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
and poly width bias of a w = 2 um resistor, area and edge of a unit), and
span 1.66 to 1. The drawn array spans 1.7 to 1 (code 0 against code 7 in
units), and the band edge of code 7 is 1.685 times that of code 0 once the
OTAs load the integrators.

The array was sized on the simulated codes. With the lead branch in place we
ran the eight codes at each corner, fitted ln(f3) as a quadratic in the log of
the number of units for each process, and swept the fixed count and a common
scale of the unit, picking each code by the search's nearest-code rule. Eleven
fixed units span too little (the best pair leaves ss_cold and ff_hot 2 % off)
and nine too much, so the fixed part is ten units. On the schematic a unit of
27.31 um put the codes at -0.73 % (tt), +0.81 % (ss_cold) and +0.87 % (ff_hot)
of the target. The same fit on the extracted network moved the unit to
26.795 um. The codes then sit at -1.10 %, +1.12 % and -0.35 %, the smallest
largest error that whole units allow there (the failures note, Codes of the
drawn network fall 1.1 % from the target).

Target and chosen codes
-----------------------

The resistors' temperature coefficient moves the band edge by +2.9 to +3.2 %
at -40 C and by -3.2 to -3.3 % at 85 C from its value at 27 C. The search's target is
therefore 2.002 MHz at 27 C, which centres that drift about 2 MHz.

Band edge of each code at 27 C and 1.8 V, from the trim search inside
``bandwidth`` on the drawn network:

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold process
     - ff_hot process
   * - 0
     - 1.520 MHz
     - 1.201 MHz
     - **1.995 MHz**
   * - 1
     - 1.614 MHz
     - 1.275 MHz
     - 2.119 MHz
   * - 2
     - 1.719 MHz
     - 1.357 MHz
     - 2.257 MHz
   * - 3
     - 1.840 MHz
     - 1.453 MHz
     - 2.416 MHz
   * - 4
     - **1.980 MHz**
     - 1.563 MHz
     - 2.601 MHz
   * - 5
     - 2.144 MHz
     - 1.692 MHz
     - 2.819 MHz
   * - 6
     - 2.335 MHz
     - 1.842 MHz
     - 3.069 MHz
   * - 7
     - 2.567 MHz
     - **2.024 MHz**
     - 3.377 MHz

Steps between codes run from 6.2 % (code 0 to 1) to 10.0 % (code 6 to 7) at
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
     - -1.10 %
     - 2.039 MHz (-40 C, 1.62 V)
     - 1.917 MHz (85 C, 1.98 V)
     - 1.917 MHz
   * - ss_cold
     - 7
     - +1.12 %
     - 2.089 MHz (-40 C, 1.62 V)
     - 1.958 MHz (85 C, 1.98 V)
     - 2.089 MHz
   * - ff_hot
     - 0
     - -0.35 %
     - 2.053 MHz (-40 C, 1.62 V)
     - 1.932 MHz (85 C, 1.98 V)
     - 1.932 MHz

Every corner holds the specification's 5 %. ff_hot keeps 1.6 % to spare, tt
0.8 % and ss_cold 0.5 %, because ss_cold's code sits 1.12 % high at 27 C and
its drift to -40 C is the largest (+3.2 %). The supply moves the edge by 0.4 %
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
     - 10.0 % (code 6 to 7)
     - 4.74 %
     - 1.846 to 2.164 MHz
   * - tt and ff (codes 0 to 4)
     - 7.7 % (code 3 to 4)
     - 3.70 %
     - 1.866 to 2.138 MHz

The worst case is therefore -7.7 % and +8.2 % of 2 MHz, for a process just
faster than ss with res and cap high. Three bits cannot hold 5 % there, and the
datasheet must quote this range beside the signoff figures. The band edge range
takes the code error about the 2.002 MHz target and the larger drift of the two
neighbouring corners.

Q
-

The first OTA's integrator is damped by RQ, which sets Q to RQ/R with ideal
amplifiers. Each OTA adds phase lag at 2 MHz, which raised Q to 0.750 at tt
with RQ = R/sqrt(2), and the lag grows as the OTAs' unity-gain frequency
falls, which spread Q by 3.7 % over the corners with RQ alone. A lead branch
across each R3 (``xclead_p`` and ``xrlead_p``, 1.82 pF of MIM in series with
4.0 kOhm of res_high_po, a zero at 22 MHz) adds about 5 deg of lead to the R3
feedback at 2 MHz and cancels most of that lag. RQ is now 2.89 kOhm, which
puts Q at 0.707 at tt. The bandwidth bench fits a second-order low-pass to the
magnitude at the corner with its chosen code, using every point below three
times the band edge, and prints ``q`` and ``f0_mhz``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - q
     - f0_mhz
   * - tt
     - 4
     - 0.706
     - 1.984
   * - ss_cold
     - 7
     - 0.704
     - 2.100
   * - ff_hot
     - 0
     - 0.708
     - 1.931

The project row holds Q within 0.700 to 0.714 at every corner. The spread is
0.57 % of the typical value. The earlier trial of the same branch gave 0.15 %
on the array of its day. Here RQ moves every corner alike (Q follows RQ within
0.1 % over 2.78 to 3.14 kOhm), so the remaining spread is the branch's and the
codes', not RQ's.

Runs
----

The code table, the chosen codes and Q come from ``signoff sim
signoff/gauvra.toml bandwidth --corner C`` for tt, ss_cold and ff_hot, run on
2026-12-25 at 15:37 to 15:38 UTC on the drawn network of commit 8b1f982
(``make extracted`` first). The schematic figures in the sizing paragraph come
from the same bench on the circuits of commit 7e7654d with the unit at
27.31 um, at about 15:18 UTC. Q at 27 C on the slow and fast processes was not
rerun. The crossings are in the crossings note, and were not rerun on this
array.
