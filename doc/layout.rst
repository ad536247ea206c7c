Layout of the OTA
=================

The OTA with its CMFB is drawn as one flat cell, ``gauvra_ota``, by
``layout/gauvra_ota.py`` (``make layout``, written to
``build/layout/gauvra_ota.gds``). The script reads every size and finger count
from ``circuits/ota.spice`` and ``circuits/cmfb.spice``, so a resized OTA is
redrawn by the same command. It draws with klayout.db alone, with no PCell
library and no router. ``doc/layout.png`` is drawn from the GDS by
``layout/picture.py`` (``make picture``).

.. image:: layout.png
   :width: 45%

Floorplan
---------

The cell is a stack of device rows with one channel of vertical met3 trunks
along its left side, one trunk per net. A row holds one or more groups of
fingers side by side in one tap ring, with the gate contacts below the
diffusion and a met1 riser on every source and drain strip. The risers end on
met2 tracks above the row, and the gate contacts on met2 tracks below it, one
track per net, and every track runs left to its trunk. From the bottom up the
rows are:

* four NMOS rows of the mirror family on ibias_n (XMT, XMN9 and XMN10, the
  four DDA tails, XMNB and XMNF), all fingers 8 um wide;
* the first half of the input pair, beside the second-stage NMOS devices, the
  NMOS cascodes with XMNC, and the start-up helpers;
* the second half of the input pair, beside the two DDA halves;
* the four res_high_po resistors;
* under one n-well, the PMOS cascodes (XMP5, XMP6, then XMPFC and XMPBC) beside
  the second-stage loads with XMPB and XMPC, and two rows of the fold sources
  with XMPF;
* the two Miller capacitors, XCCN above XCCP, each plate strapped in met4 to
  its trunk.

Balanced pairs
--------------

The two nets of each differential pair (inp and inn, foldp and foldn, firstn
and firstp, sinkp and sinkn, zp and zn, outp and outn, sensep and sensen, and
the DDA's sa1 and sb1, sa2 and sb2) carry the same wiring.

* Their trunks are neighbours, with a vss shield trunk on each side of the
  pair, and both run over the union of the two nets' rows.
* In every row where either net of a pair has a riser, both get a track, next
  to each other between two vss shield tracks. Both run from the nearer of the
  two trunks to the further riser of the pair. A net with no riser in that row
  still gets its bare track, so that a dummy's gate track on one net does not
  leave the other net's neighbour empty.
* The shield trunks join every vss track that crosses them.
* The Miller capacitors sit one above the other, so that the lines from each
  plate to its trunk have one length.

The first drawing, with one trunk per net in alphabetical order and each
track as long as its own risers, left sinkp 29 % above sinkn and firstn, zn
and sa2 5 to 10 % above their partners (design review, finding on the pairs'
wiring). ``python3 -m gauvra.netcaps`` sums Magic's capacitors on each net of
``build/extracted/gauvra_ota.spice``, counting a coupling capacitor on both of
its nets, and fails when a pair differs by more than 3 % of the smaller net.
On the committed OTA (``make extracted`` and ``python3 -m gauvra.netcaps``,
2026-12-25 17:49 UTC, commit ea38466) every pair is within 2 %:

=====================  ===========  ===========  ==========
Pair                   p half (fF)  n half (fF)  Spread (%)
=====================  ===========  ===========  ==========
inp / inn              123.7        125.0        -1.04
foldp / foldn          518.8        528.8        -1.93
firstn / firstp        102.5        103.1        -0.61
sinkp / sinkn          101.1        99.4         +1.67
zp / zn                437.7        437.3        +0.07
outp / outn            726.5        737.7        -1.55
sensep / sensen        46.9         47.1         -0.46
xcmfb_sa1 / xcmfb_sb1  187.5        186.3        +0.68
xcmfb_sa2 / xcmfb_sb2  160.6        160.9        -0.22
=====================  ===========  ===========  ==========

Matching
--------

* The input pair is folded into 40 fingers of 23.17 um each. Each row holds
  20 fingers of each device in two-finger units ordered ABBA, and the second
  row takes the opposite order, so the pair has a common centroid in both
  directions.
* XMP3 and XMP4, XMN9 and XMN10, XMP13 and XMP14, XMN11 and XMN12, and XMP5
  and XMP6 are interdigitated in the same way. The four DDA tails repeat
  ABCDDCBA and run the other way in the next row.
* The DDA is drawn as XMA1, XMB1, XMA2P, XMB2N, XMA2N, XMB2P, XMA1, XMB1.
  Read backwards it is the same row with A and B swapped, so both halves see
  the same neighbours, and each half keeps its sense device and its vcm
  devices on one centroid.
* XMN9 and XMN10 go ABBA BAAB BAAB, which keeps their centroid and puts one
  of them at each end of the group.
* Every group of fingers has one dummy finger at each end. A dummy has its
  gate and both strips on the net of the strip it shares, so that LVS drops
  it as shorted.

A finger is at most 23.17 um wide (XM1 and XM2), with the row's tap ring at
both of its ends, so no diffusion lies more than 15 um from a tap contact (the
latch-up rule in Magic's deck).

Guard rings and taps
--------------------

Every row sits in its own ring of tap, 0.41 um wide, with contacts all round:
p+ taps on vss around the NMOS and resistor rows, and n+ taps on vdd inside
the n-well around the PMOS rows. Each ring joins its supply trunk through one
met2 stub on its left side. vss is the only net that taps the substrate.

Ports
-----

Every port is a met3 trunk in the channel, labelled in the top cell with a
met3 label and pin.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vdd, vss
     - supply and ground, 2 um trunks
   * - inp, inn
     - input pair gates
   * - outp, outn
     - outputs, bottom plates of XCCP and XCCN
   * - sensep, sensen
     - DDA sense gates
   * - vcm
     - DDA reference gates and the start-up helpers
   * - ibias_n
     - gate of the NMOS mirror family, drain of XMNBC
   * - ibias_p
     - gate of the PMOS loads and references, drain of XMPBC

Junction areas
--------------

``ad``, ``as``, ``pd`` and ``ps`` of every MOS device in the netlists are the
drawn ones: each strip is 0.29 um long, a strip between two devices is split
between them, a dummy takes none, and the perimeter includes the gate edges,
as BSIM4 counts it in the kit's models (perMod = 1).
``python layout/gauvra_ota.py --junctions`` prints them.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Cell
     - 228.0 um by 466.1 um, 106,266 um2
   * - DRC, KLayout (one thread) and Magic (full rules)
     - no violation
   * - LVS (Magic and netgen)
     - 43 devices and 11 ports match
   * - Extracted devices
     - 597 MOS fingers with the dummies, 4 res_high_po, 2 cap_mim_m3_1
   * - Extracted wiring capacitance
     - 6,532 fF in 334 capacitors, no resistance
   * - ota_pm at tt, ss_cold, ff_hot
     - 87.7, 90.4 and 84.5 deg (at least 55)
   * - Planted fault (lead resistors drawn shorted)
     - caught by LVS

These come from ``signoff run signoff/gauvra_ota.toml`` in the whole run of
2026-12-25 21:42 to 21:47 UTC (verdict SIGNOFF PASS, commit 38694dd). The
bench closes the OTA's loop in the drawn second integrator network with the
drawn bias block. The balanced pairs cost area: the shields, the bare tracks
and the stacked Miller capacitors, with the OTA as sized now, take the cell
from 194 by 335 um to 228 by 466 um.

Extracted netlist in simulation
-------------------------------

``signoff/gauvra.toml`` runs every filter row on the extracted OTA in both
positions. Magic gives one device a finger, and on the first drawn OTA that
netlist made the filter benches 10 to 17 times slower than the schematic at tt (bandwidth 104 s against
7 s, hd3 139 s against 8 s, function 67 s against 4 s). ``make extracted`` therefore
runs ``signoff extract`` and ``layout/merge_fingers.py``, which joins the
parallel fingers of each device (same nets, length and finger width) into one
device with nf fingers and the sum of their junctions, and keeps every
capacitor. Each merged device takes its schematic name, and the CMFB's devices
sit in a subcircuit instantiated as XCMFB, so that the sizer bench reaches
them as on the schematic. Dummies stay, merged too. With it the same benches
take 1 to 2.5 times their schematic time (bandwidth 11 s, hd3 13 s,
function 10 s). signoff checks
that this netlist matches the schematic and holds Magic's capacitance. The
configuration of the drawn OTA alone simulates the same netlist, because the
OTA bench found no operating point at tt on Magic's netlist of one device a
finger (gmin stepping, source stepping and the transient fallback all failed),
and converges on the merged one at all three corners. LVS and DRC still run on
the GDS.

Layout of the bias block
========================

The bias block is drawn as one flat cell, ``gauvra_bias``, by
``layout/gauvra_bias.py`` (``make layout``, written to
``build/layout/gauvra_bias.gds``) with the same drawing primitives as the OTA.
The script reads every size and finger count from ``circuits/bias.spice``, and
refuses a netlist whose fingers do not fit the arrays below.
``doc/layout_bias.png`` is drawn from the GDS by ``layout/picture.py``
(``make picture``).

.. image:: layout_bias.png
   :width: 45%

Floorplan
---------

The cell follows the OTA's plan: a channel of met3 trunks on the left, one per
net, and rows of devices in their own tap rings with met2 tracks above and
below. From the bottom up the rows are:

* the start-up NMOS devices (xn_start_off, xn_start_inject) next to the
  trunks, then the array of the 1 to 4 pair with the two NMOS output copies;
* the degeneration resistor xr_degen, lying along its own row directly above
  the pair array;
* under one n-well, the start-up pull-up xp_start (L = 20 um) and the PMOS
  mirror with its two output copies.

The resistor is drawn by ``draw_resistor_across``, a primitive added for this
block, which lays res_high_po bodies along the row with a head at each end.
The start-up devices sit at the trunk end of their rows because the start net
is charged by a pull-up of a few nanoamperes at ss_cold, so its wiring is kept
short (see the design failures note, "The drawn bias block started later than
its schematic at ss_cold").

Matching
--------

Every device of the core and the outputs is built from fingers 10 um wide and
2 um long.

* The NMOS array holds 14 fingers in seven islands of two, in the order below
  (N xn_wide, D xn_diode, A xn_out1, B xn_out2). The order is mirrored about
  the centre, so xn_wide, xn_diode and both sinks share one centroid. Every
  finger has a shared strip on one side and an outer strip on the other, so
  the fingers see nearly the same diffusion, and a dummy finger extends each
  end island.

  ``N N A B N N D D N N B A N N``

* xp_mirror, xp_diode, xp_out1 and xp_out2 share one diffusion in units of two
  fingers ordered ABCDDCBA, which puts all four on one centroid, with a dummy
  at each end.
* The start-up devices are in groups of their own, each with its dummies.

Each row sits in its own tap ring, p+ on vss around the NMOS and resistor rows
and n+ on vdd inside the n-well. vss is the only net that taps the substrate.

Netlist changes
---------------

The netlist gives nf on every arrayed device, and ``ad``, ``as``, ``pd`` and
``ps`` of every MOS device are the drawn ones, counted as for the OTA
(``python layout/gauvra_bias.py --junctions`` prints them). xp_start is
0.6 um wide, because at 0.55 um its contact strips broke the li rules. The
bias block's own deck passes at all three corners with these sizes.

Ports
-----

Every port is a met3 trunk in the channel, labelled in the top cell with a met3
label and pin.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vdd, vss
     - supply and ground, 2 um trunks
   * - ibias_n1, ibias_n2
     - drains of xp_out1 and xp_out2, sourcing into each OTA's NMOS diode
   * - ibias_p1, ibias_p2
     - drains of xn_out1 and xn_out2, sinking from each OTA's PMOS diode

Bench
-----

The bias bench (``benches/bias.spice``) runs the drawn block alone after a
supply ramp from 1 us. Each output feeds the devices that take it in an OTA,
as kit transistors with the OTA's sizes: the cascoded NMOS diode XMNB with
XMNBC, whose gate comes from ibias_p through XMPC and XMNC as in the OTA, the
cascoded PMOS diode XMPB with XMPBC, and every other device on those two
gates, with its drain on the far rail, so that the outputs charge the gate
capacitance that they see in the filter (about 4,200 um2 of gate on each
ibias_n and 630 um2 on each ibias_p). Each output current is read in the cascode that takes it,
and ``settle_us`` is the time after the ramp ends until the last of the four
stays within 2% of its final value.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Cell
     - 80.0 um by 64.1 um, 5,127 um2
   * - DRC, KLayout (one thread) and Magic (full rules)
     - no violation
   * - LVS (Magic and netgen)
     - 12 devices and 6 ports match
   * - Extracted devices
     - 41 MOS fingers with the dummies, 1 res_high_po
   * - Extracted wiring capacitance
     - 381.2 fF, no resistance (31 fF on the start net)
   * - bias_startup at tt, ss_cold, ff_hot (worst ramp)
     - 1.86, 4.54 and 1.33 us (at most 10)
   * - Same bench on the schematic
     - 1.47, 2.21 and 1.03 us
   * - Output currents at tt, ss_cold, ff_hot (ibias_n, ibias_p)
     - 9.95 and 10.03, 6.92 and 6.71, 13.89 and 14.27 uA

The drawn figures come from ``signoff run signoff/gauvra_bias.toml`` in the
whole run of 2026-12-25 21:42 to 21:47 UTC (verdict SIGNOFF PASS, commit
38694dd), with the bench loaded by the committed OTA's bias branches. The
schematic figures and the output currents come from ``signoff sim
signoff/gauvra_bias.toml bias --corner CORNER --schematic`` and ``signoff run
signoff/gauvra_bias.toml -j 2`` at 15:31 and 15:35 UTC on commit c0061b8, with
the bias loads of that day's OTA, and were not rerun. The worst case is at
ss_cold after a 1 us ramp (3.47 us after a 30 us ramp), and every corner
settles within the ramp when it takes 1 ms.

Extracted netlist in simulation
-------------------------------

``make extracted`` extracts the bias block with ``signoff extract`` and merges
its fingers with ``layout/merge_fingers.py --cell gauvra_bias``, as for the
OTA, so that every device keeps its schematic name. The filter's startup
bench reads ``xp_out1`` by that name. ``signoff/gauvra.toml`` and
``signoff/gauvra_bias.toml`` both simulate the merged netlist, and every
filter row now runs on the extracted bias block. On it the filter's startup
row at ss_cold reads 2.52 us after a 1 us ramp and 1.44 us after a 30 us ramp
(``signoff sim signoff/gauvra.toml startup --corner ss_cold -j 2``), against
0.52 us in the last whole run on the schematic bias block, for the reason given
in the design failures note. The function row at tt reads -0.0032 dB
(``signoff sim signoff/gauvra.toml function --corner tt -j 2``). Both runs were
made at 15:36 UTC on commit c0061b8, and their ``cells.spice`` holds the merged
extraction of the bias block.

Layout of the RC network
========================

The resistors, capacitor banks, trim switches and trim buffers of both
integrators are drawn as one flat cell, ``gauvra_rc``, by
``layout/gauvra_rc.py`` (``make layout``, written to
``build/layout/gauvra_rc.gds``). The script reads every size from
``circuits/rc.spice`` and draws with the OTA's primitives
(``layout/primitives.py``), so the rows, tap rings, trunks and Magic's view of
the devices are the ones already checked on the OTA. ``doc/layout_rc.png`` is
drawn from the GDS by ``layout/picture.py --gds build/layout/gauvra_rc.gds
--out doc/layout_rc.png --height 900`` (met5 is not shown).

.. image:: layout_rc.png
   :width: 90%

Floorplan
---------

The trunk channel runs along the left side as in the OTA, one met3 trunk per
net, with the two trunks of a differential pair side by side and 3 um to the
next pair. From the bottom up the cell holds:

* one resistor row with the ten resistor pairs (R1, RQ, R2, R3 and the lead
  resistors, each of two series segments, 4 um wide);
* one NMOS row with the trim buffers' NMOS devices and the twelve hold devices;
* one PMOS row with the trim buffers' PMOS devices, n-well on vdd;
* four PMOS switch rows, one per bank side, each in its own n-well tied to
  the side's virtual ground (vg1n for the c1p switches, vg1p for c1n, vg2n for
  c2p, vg2p for c2n);
* the C1 bank array, then the C2 bank array.

The bank arrays are about 1,000 um wide and reach well past the rows, so the
two lead capacitors stand side by side to the right of the rows. Their four
lines to the trunks run just above the top row, each lead line with its own
output line above it and 10 um between the two pairs.

Each switch row sits below its bank and joins it through the trunks. Every
row's tracks are drawn as in the OTA (section Balanced pairs): the two nets
of a pair run on neighbouring met2 tracks between vss shields, from the nearer
of their trunks to the further riser, and a net whose partner has no riser in
the row still has the partner's bare track beside it.

Matching
--------

* Every resistor pair is drawn p1, n1, n2, p2 in one orientation, with a
  dummy of the same length between pairs and at both ends (26 bodies, six of
  them dummies shorted to vss). The segments of one side meet on a met2 track
  below the row.
* Each bank is an array of one MIM unit, a strip 79 um wide and 8.845 um long
  whose shape sets the process spread of C (see the trim note, Sizing of the
  array). The 34 units of a bank sit in 8 columns by 5 rows, columns ordered
  p n p n n p n p. Each unit has its own met3 bottom plate, joined to the
  next in its column by a met3 neck 2.4 um wide, under 3 um so that no wide
  metal3 holds two capacitors (design failures note, Magic crashed in the DRC
  of the blocks with the RC network). Each side
  leaves three slots as dummies, placed so that the p and n sides keep exactly
  one centroid. The trims lie nearest the centre and the fixed units around
  them.
* A ring of dummy units surrounds each array (36 per bank). A dummy has both
  plates on its column's bottom plates, through a via3 row on the neck below
  it, so LVS drops it as shorted.
* Each unit's top plate reaches its net by a met4 tab onto a met5 line in the
  gap beside its column. Every line runs the whole column, and the top bus
  orders the p lines mirrored to the n lines.
* Below each array the two output lines run between two vss lines, so that
  each has vss on one side and the other output on the other.

Ports
-----

Every port is a met3 trunk labelled in the top cell with a met3 label and
pin. Internal nets carry a label only, so the extracted netlist keeps their
names (trim2_b, gate2, c1p_x4 and so on) for the benches' guides.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vdd, vss
     - supply of the trim buffers, ground of every tap ring and dummy
   * - inp, inn
     - filter inputs to R1
   * - vg1p, vg1n, vg2p, vg2n
     - virtual grounds, top plates of the fixed units, switch sources and
       n-wells
   * - out1p, out1n, outp, outn
     - OTA outputs, bottom plates of the banks
   * - trim2, trim1, trim0
     - trim pins into the buffers

Extraction in simulation
------------------------

``make extracted`` runs ``signoff extract`` on the RC network and
``layout/name_rc.py``, which merges the parallel fingers as for the OTA and
gives each merged MOS device its schematic name, so that the bandwidth bench
still reads the switches' on-resistance. Every filter row of
``signoff/gauvra.toml`` runs on this netlist.

Magic puts 64 to 66 fF between the plates of each unit on top of the device
itself (the coupling between a part's two nets over its number of units;
72 fF on the single unit of each x1 trim), which adds about 4.5 % to a unit
of 1.43 pF at tt. It counts the met4 plate over met3 across the capm area,
and the plate's edges add to it. A plate for each unit took 3.3 fF off each
unit (5 fF off an x1 unit) against one plate for a whole column (``make
extracted`` on the redrawn layout at 21:25 UTC, and on the layout of commit
77bec59 in a worktree soon after). We kept the coupling, because signoff
simulates that netlist, and the unit was sized on it.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Cell
     - 1101.5 um by 488.0 um, 537,532 um2
   * - DRC, KLayout (one thread) and Magic (full rules)
     - no violation
   * - LVS (Magic and netgen)
     - matched, 126 schematic devices
   * - Extracted devices
     - 838 MOS fingers with the dummies, 26 res_high_po, 142 cap_mim_m3_1
   * - Extracted wiring capacitance
     - 14,223 fF in 533 capacitors, no resistance
   * - Planted fault (top active row of each bank left unconnected)
     - caught by LVS
   * - rc_bandwidth at tt, ss_cold, ff_hot
     - 1.928, 2.091 and 2.084 MHz (1.9 to 2.1)

These come from ``signoff run signoff/gauvra_rc.toml`` in the whole run of
2026-12-25 21:42 to 21:47 UTC (verdict SIGNOFF PASS, commit 38694dd). Its one
row runs the bandwidth bench itself, trim search included, on the extracted
RC network, OTAs and bias block.

The filter's rows on the drawn network are in the README's table, and the
trim codes on it in the trim note.

Wiring capacitance of each differential pair, from ``python3 -m gauvra.netcaps
--rc`` on Magic's netlist of the committed network (``make extracted``,
2026-12-25 21:25 UTC, the layout of commit 38694dd, each coupling capacitor
counted on both of its nets):

=======================  ===========  ===========  ==========
Pair                     p half (fF)  n half (fF)  Spread (%)
=======================  ===========  ===========  ==========
c1p_x1 / c1n_x1          440.9        428.2        +2.97
c1p_x2 / c1n_x2          543.1        524.5        +3.54
c1p_x4 / c1n_x4          809.0        791.3        +2.23
c2p_x1 / c2n_x1          412.6        399.6        +3.26
c2p_x2 / c2n_x2          540.4        521.8        +3.56
c2p_x4 / c2n_x4          833.9        814.6        +2.37
inp / inn                17.2         17.2         +0.27
lead_p / lead_n          178.5        174.7        +2.21
out1p / out1n            1935.7       1957.9       -1.15
outp / outn              2070.1       2087.0       -0.82
r1p_mid / r1n_mid        17.9         17.5         +1.97
r2p_mid / r2n_mid        22.6         22.2         +1.69
r3p_mid / r3n_mid        27.4         27.0         +1.52
rleadp_mid / rleadn_mid  32.1         31.7         +1.42
rqp_mid / rqn_mid        36.8         36.4         +1.06
vg1p / vg1n              1456.0       1464.4       -0.58
vg2p / vg2n              1446.1       1452.6       -0.45
=======================  ===========  ===========  ==========

The signal nets (inputs, virtual grounds, outputs and the lead branch) and
the resistors' middle nodes keep within 2.3 % of their partners, since the
rows' tracks are drawn as in the OTA. Three switched plates do not keep 3 %:
c1p_x2, c2p_x1 and c2p_x2 differ from their partners by 3.3 to 3.6 % (19 fF at
most), almost all of it inside the bank array, where the p and n columns do
not see the same neighbours (to the other plates, the opposite virtual ground
and the bank's output). A switched plate sits at its virtual ground through
the switch or at vss through the hold device, so its wiring does not reach
the differential response. A column order that reads the same backwards with
p and n swapped, as the OTA's DDA row does, cannot also keep both sides on one
centroid with three spare slots a side, and the array has not been redrawn
for it.
