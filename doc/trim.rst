Trim array and Q
================

Each of the four integrating capacitors is a fixed MIM part and three binary
units, switched in at the virtual-ground end by PMOS devices. A set bit opens
its switch, so code 7 gives the smallest capacitance and the highest band edge.
One trim code is chosen per process at 27 C and 1.8 V and then held over supply
and temperature.

Array
-----

Every part of a bank is a whole number of one MIM unit, so the kit's edge term
keeps the binary ratios exactly. The array spans the kit's RC spread and no
more: the slow process with res and cap high lands on code 7, the fast process
with res and cap low on code 0, and typical falls in between. The unit is a
strip, 79 um wide and 8.845 um long, and the parts of each bank side are:

.. list-table::
   :header-rows: 1

   * - Part
     - Units of 79 x 8.845 um
     - Capacitance at tt, kit model
     - Switch
   * - fixed
     - 10
     - 14.24 pF
     - none
   * - trim 1
     - 1
     - 1.424 pF
     - W/L 112/0.2
   * - trim 2
     - 2
     - 2.848 pF
     - W/L 224/0.2
   * - trim 4
     - 4
     - 5.696 pF
     - W/L 448/0.2

Magic's netlist of the drawn array adds 69 to 70 fF between the plates of
each unit (about 4.9 %, see the layout note, Extraction in simulation). Code 4
gives 18.5 pF at tt from the model. The switch on-resistance times its unit's
capacitance is 0.44 ns at ss, -40 C and 1.62 V (``tests/cases/rc_block.spice``),
under the 0.5 ns that we allow. The switches are 0.2 um long, because the drawn
gate contacts of shorter fingers break poly spacing.

The kit's corner data give the RC product of the filter:

.. list-table::
   :header-rows: 1

   * - Process
     - res_high_po
     - MIM
     - RC against tt
   * - tt, res and cap typical
     - 325 Ohm/sq
     - 2.00 fF/um2, edge 0.15 um
     - 1
   * - ss, res and cap high
     - 370 Ohm/sq, head 1.125 of typical, width +11 nm
     - 2.23 fF/um2, edge 0.245 um
     - 1.280
   * - ff, res and cap low
     - 277 Ohm/sq, head 0.875 of typical, width -11 nm
     - 1.78 fF/um2, edge 0.055 um
     - 0.753

The ratios come from the kit's res_high_po and cap_mim_m3_1 models for the
drawn sizes (body, head and poly width bias of a 4 um resistor segment, area
and edge of the unit) and span 1.70 to 1. Magic's 70 fF per unit does not
follow the process and brings them to 1.273 and 0.757. The drawn array spans
1.7 to 1 (code 0 against code 7 in units), and the band edge of code 7 is
1.686 to 1.693 times that of code 0 once the OTAs load the integrators.

Sizing of the array
-------------------

The array was sized on the simulated codes. With the lead branch in place we
ran the eight codes at each corner, fitted ln(f3) as a quadratic in the log of
the number of units for each process, and swept the fixed count and a common
scale of a square unit, picking each code by the search's nearest-code rule.
Eleven fixed units span too little (the best pair leaves ss_cold and ff_hot
2 % off) and nine too much, so the fixed part is ten units. With ten fixed
units tt lands on 13 units and ss on 10, a ratio of 1.300 against the kit's
1.27, so with 2 um resistors and a square unit the drawn network could not
bring tt and ss_cold within 1 % together (the failures note, Codes of the drawn network
fell 1.1 % from the target).

Two effects of the kit move the slow and fast processes against tt without
breaking the whole units:

* The poly width bias of res_high_po (+11 nm at ss, -11 nm at ff) lowers R at
  ss and raises it at ff against the sheet spread. At 4 um it costs half what
  it does at 2 um, which lowers the ss band edge and raises the ff band edge
  by about 0.3 % each against tt.
* The MIM edge term adds to every side of a unit, more at ss and less at ff.
  A strip has more edge for its area than a square, so C rises at ss and falls
  at ff against tt. The 79 x 8.845 um unit moves each by 1.2 % against tt,
  where a square of the same area moves them 0.7 %.

Both shift ss and ff in opposite directions by about the same amount, so the
sum of the ss and ff errors, each taken against tt, stays near 3 %, and the
best we can reach is about 0.75 % either way with the two balanced. We took
the steps on the extracted network, each run with ``signoff sim signoff/gauvra.toml bandwidth --corner
tt,ss_cold,ff_hot -j 2``:

.. list-table::
   :header-rows: 1

   * - Network
     - tt
     - ss_cold
     - ff_hot
   * - drawn, 2 um resistors, 26.795 um square unit
     - -1.08 %
     - +1.17 %
     - -0.34 %
   * - same, 4 um resistors
     - -1.05 %
     - +0.88 %
     - +0.02 %
   * - 4 um resistors, unit 53.6 x 13.4 um
     - -1.34 %
     - +0.42 %
     - -0.11 %
   * - 4 um resistors, unit 79.8 x 9 um
     - -1.75 %
     - -0.25 %
     - -0.26 %
   * - drawn, 4 um resistors, unit 79 x 9 um
     - -1.06 %
     - +0.43 %
     - +0.37 %
   * - drawn, 4 um resistors, unit 79 x 8.97 um
     - -0.78 %
     - +0.69 %
     - +0.66 %
   * - same, OTA resized on the drawn network
     - -1.95 %
     - not run
     - not run
   * - drawn, unit 79 x 8.905 um, same OTA
     - -1.27 %
     - +0.20 %
     - +0.12 %
   * - drawn, unit 79 x 8.845 um, same OTA
     - -0.63 %
     - +0.84 %
     - +0.77 %

The first row is the drawn network of commit 833176e. The next three are its
extracted netlist with the resistor and unit sizes edited in both netlists
and the plate coupling of each unit scaled with its area, not a drawing. These
four were run at 15:52 to 15:54 UTC on 2026-12-25. The 79 x 9 um unit was then
drawn and extracted (15:56 UTC, uncommitted), and the 0.3 % that it left was
taken off its length, which gave the 8.97 um row (16:05 UTC, commit 55a9885).
The OTA was then sized on the drawn network, which moved every code down by
about 1.3 %, and the unit's length came down to 8.845 um (17:59 to 18:02 UTC,
the last row on commit 76ecbb3). The tables below come from the whole run
of 2026-12-25 18:10 to 18:15 UTC (commit edbb8ae), on the drawing of that commit.

Target and chosen codes
-----------------------

The resistors' temperature coefficient moves the band edge by +2.8 to +3.4 %
at -40 C and by -3.1 to -3.4 % at 85 C from its value at 27 C. The search's
target is therefore 2.002 MHz at 27 C, which centres that drift about 2 MHz.

Band edge of each code at 27 C and 1.8 V, from the trim search inside
``bandwidth`` on the drawn network, in the whole run of 2026-12-25 18:10 to 18:15 UTC (commit edbb8ae):

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold process
     - ff_hot process
   * - 0
     - 1.525 MHz
     - 1.196 MHz
     - **2.017 MHz**
   * - 1
     - 1.619 MHz
     - 1.269 MHz
     - 2.142 MHz
   * - 2
     - 1.725 MHz
     - 1.353 MHz
     - 2.283 MHz
   * - 3
     - 1.846 MHz
     - 1.447 MHz
     - 2.444 MHz
   * - 4
     - **1.989 MHz**
     - 1.559 MHz
     - 2.635 MHz
   * - 5
     - 2.154 MHz
     - 1.687 MHz
     - 2.854 MHz
   * - 6
     - 2.348 MHz
     - 1.838 MHz
     - 3.112 MHz
   * - 7
     - 2.580 MHz
     - **2.019 MHz**
     - 3.423 MHz

Steps between codes run from 6.1 % (code 0 to 1) to 10.0 % (code 6 to 7) at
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
     - -0.63 %
     - 2.052 MHz (-40 C, 1.62 V)
     - 1.924 MHz (85 C, 1.98 V)
     - 1.924 MHz
   * - ss_cold
     - 7
     - +0.84 %
     - 2.087 MHz (-40 C, 1.62 V)
     - 1.951 MHz (85 C, 1.98 V)
     - 2.087 MHz
   * - ff_hot
     - 0
     - +0.77 %
     - 2.079 MHz (-40 C, 1.62 V)
     - 1.952 MHz (85 C, 1.98 V)
     - 2.079 MHz

Every code is within 0.9 % of the target and every corner holds the
specification's 5 %. tt keeps 1.2 % to spare, ff_hot 1.0 % and ss_cold 0.6 %,
because ss_cold's drift to -40 C is the largest (+3.4 %). The supply moves the
edge by 0.5 % at most.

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
     - 4.76 %
     - 1.842 to 2.169 MHz
   * - tt and ff (codes 0 to 4)
     - 7.8 % (code 3 to 4)
     - 3.73 %
     - 1.864 to 2.141 MHz

The worst case is therefore -7.9 % and +8.4 % of 2 MHz, for a process just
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
feedback at 2 MHz and cancels most of that lag. RQ is now 2.84 kOhm, which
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
     - 0.707
     - 1.994
   * - ss_cold
     - 7
     - 0.710
     - 2.080
   * - ff_hot
     - 0
     - 0.705
     - 1.961

These come from the whole run of 2026-12-25 18:10 to 18:15 UTC (commit edbb8ae). The project row holds Q
within 0.700 to 0.714 at every corner. The spread is 0.81 % of the typical
value. The earlier trial of the same branch gave 0.15 % on the array of its
day. RQ moves every corner alike (Q follows RQ within 0.1 % over 2.78 to
3.14 kOhm), so the remaining spread is the branch's and the codes', not RQ's.
The OTA sized on the drawn network raised Q by about 1 % at every corner, and
RQ came down from 2.89 to 2.84 kOhm to centre it again (design failures note,
The resized OTA moved Q and the typical code).

Runs
----

The code table, the chosen codes and Q come from the bandwidth bench in the
whole run of 2026-12-25 18:10 to 18:15 UTC (``make signoff``) on the drawn
network of commit edbb8ae. The steps of the sizing table are named beside it.
The schematic figures of the earlier sizing, with the unit at 27.31 um, come
from the same bench on the circuits of commit 7e7654d at about 15:18 UTC. Q at
27 C on the slow and fast processes was not rerun. The crossings are in the
crossings note, and were not rerun on this array.
