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

Matching
--------

* The input pair is folded into 40 fingers of 23.95 um each. Each row holds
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

A finger is at most 29.6 um wide (XMP5 and XMP6), with the row's tap ring at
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
     - 201.4 um by 358.4 um, 72,163 um2
   * - DRC, KLayout (one thread) and Magic (full rules)
     - no violation
   * - LVS (Magic and netgen)
     - 43 devices and 11 ports match
   * - Extracted devices
     - 553 MOS fingers with the dummies, 4 res_high_po, 2 cap_mim_m3_1
   * - Extracted wiring capacitance
     - 5,203 fF in 339 capacitors, no resistance
   * - ota_pm at tt, ss_cold, ff_hot
     - 83.4, 82.4 and 82.7 deg (at least 55)
   * - Planted fault (lead resistors drawn shorted)
     - caught by LVS

These come from ``signoff run signoff/gauvra_ota.toml`` (verdict SIGNOFF PASS,
2026-12-25 09:35 UTC) on the OTA resized for the fold reference cascode and
the layout script of commit f878d36. On the schematic the same bench gives
92.0 deg at tt (``signoff sim signoff/gauvra_ota.toml ota --corner
tt --schematic``).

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
     - 1.59, 4.21 and 1.11 us (at most 10)
   * - Same bench on the schematic
     - 1.47, 2.21 and 1.03 us
   * - Output currents at tt, ss_cold, ff_hot (ibias_n, ibias_p)
     - 9.95 and 10.03, 6.92 and 6.71, 13.89 and 14.27 uA

These come from ``signoff run signoff/gauvra_bias.toml -j 2`` (verdict SIGNOFF
PASS, 2026-12-25 15:35 UTC, commit c0061b8). The schematic figures come from
``signoff sim signoff/gauvra_bias.toml bias --corner CORNER --schematic`` at
15:31 UTC on the same netlist. The worst case is at ss_cold after a 1 us ramp
(3.13 us after a 30 us ramp), and every corner settles within the ramp when it
takes 1 ms.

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
   :width: 45%

Floorplan
---------

The trunk channel runs along the left side as in the OTA, one met3 trunk per
net, with the two trunks of a differential pair side by side and 3 um to the
next pair. From the bottom up the cell holds:

* one resistor row with the ten resistor pairs (R1, RQ, R2, R3 and the lead
  resistors, each of two series segments);
* one NMOS row with the trim buffers' NMOS devices and the twelve hold devices;
* one PMOS row with the trim buffers' PMOS devices, n-well on vdd;
* four PMOS switch rows, one per bank side, each in its own n-well tied to
  the side's virtual ground (vg1n for the c1p switches, vg1p for c1n, vg2n for
  c2p, vg2p for c2n);
* the C1 bank array, then the C2 bank array;
* the two lead capacitors, one above the other.

Each switch row sits below its bank and joins it through the trunks. Every
row's tracks use the paired-track primitive: the two nets of a pair run on
neighbouring met2 tracks between vss shields, both as long as the longer.

Matching
--------

* Every resistor pair is drawn p1, n1, n2, p2 in one orientation, with a
  dummy of the same length between pairs and at both ends (26 bodies, six of
  them dummies shorted to vss). The segments of one side meet on a met2 track
  below the row.
* Each bank is an array of one MIM unit, 26.795 um square. The 34 units of a
  bank sit in 8 columns by 5 rows, columns ordered p n p n n p n p, with one
  met3 bottom-plate strip per column. Each side leaves three slots as dummies,
  placed so that the p and n sides keep exactly one centroid. The trims lie
  nearest the centre and the fixed units around them.
* A ring of dummy units surrounds each array (36 per bank). A dummy has both
  plates on its column's strip, so LVS drops it as shorted.
* Each unit's top plate reaches its net by a met4 tab onto a met5 line in the
  gap beside its column. Every line runs the whole column, and the top bus
  orders the p lines mirrored to the n lines.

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

Magic puts 63.4 fF between the plates of one unit on top of the device
itself (``signoff extract`` of a single unit cell), which adds 4.4 % to
every unit. It counts the met4 plate over met3 across the capm area. We kept
it, because signoff simulates that netlist, and the unit side was refitted
on it.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Cell
     - 579.5 um by 752.7 um, 436,190 um2
   * - DRC, KLayout (one thread) and Magic (full rules)
     - no violation
   * - LVS (Magic and netgen)
     - matched, 126 schematic devices
   * - Extracted devices
     - 838 MOS fingers with the dummies, 26 res_high_po, 142 cap_mim_m3_1
   * - Extracted wiring capacitance
     - 12,060 fF in 536 capacitors, no resistance
   * - Planted fault (top active row of each bank left unconnected)
     - caught by LVS
   * - rc_bandwidth at tt, ss_cold, ff_hot
     - 1.917, 2.089 and 1.932 MHz (1.9 to 2.1), open until the bias block
       is drawn

These come from ``signoff run signoff/gauvra_rc.toml -j 2`` (verdict SIGNOFF
OPEN, 2026-12-25 15:41 UTC, commit 8b1f982). Its one row runs the bandwidth
bench itself, trim search included, and signoff holds it on the schematic
until every cell it simulates is drawn, which leaves it open on the bias
block alone.

The filter's rows of ``signoff/gauvra.toml`` on the drawn network and the
extracted OTAs (``signoff sim signoff/gauvra.toml BENCH --corner C -j 2``,
15:38 to 15:41 UTC on the same commit):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - bandwidth (MHz)
     - 1.917
     - 2.089
     - 1.932
   * - q
     - 0.706
     - 0.704
     - 0.708
   * - pm_ota1, pm_ota2 (deg)
     - 82.7, 76.0
     - 89.6, 82.1
     - 67.5, 63.0
   * - cm_ota1, cm_ota2 (deg)
     - 77.8, 65.7
     - 75.4, 64.2
     - 79.1, 66.4
   * - function (dB)
     - 0.001
     - 0.021
     - -0.027
   * - hd3 (dBc)
     - -103.4
     - -83.7
     - -102.3
   * - noise at 85 C (uVrms)
     - 60.8
     - 63.8
     - 57.1

Wiring capacitance of each differential pair, from
``python -m gauvra.wiring`` on Magic's netlist of the same commit (each
coupling capacitor counted on both of its nets):

.. list-table::
   :header-rows: 1

   * - p net
     - fF
     - n net
     - fF
     - p over n
   * - c1p_x1
     - 363.2
     - c1n_x1
     - 380.5
     - -4.55 %
   * - c1p_x2
     - 467.1
     - c1n_x2
     - 467.0
     - +0.02 %
   * - c1p_x4
     - 671.7
     - c1n_x4
     - 675.0
     - -0.49 %
   * - c2p_x1
     - 375.8
     - c2n_x1
     - 374.8
     - +0.27 %
   * - c2p_x2
     - 479.1
     - c2n_x2
     - 478.6
     - +0.09 %
   * - c2p_x4
     - 708.5
     - c2n_x4
     - 687.9
     - +2.99 %
   * - inp
     - 15.6
     - inn
     - 15.8
     - -1.56 %
   * - lead_p
     - 210.0
     - lead_n
     - 210.8
     - -0.39 %
   * - out1p
     - 1667.7
     - out1n
     - 1698.4
     - -1.81 %
   * - outp
     - 1839.6
     - outn
     - 1863.4
     - -1.28 %
   * - r1p_mid
     - 15.1
     - r1n_mid
     - 15.2
     - -0.56 %
   * - r2p_mid
     - 17.0
     - r2n_mid
     - 17.9
     - -5.03 %
   * - r3p_mid
     - 20.0
     - r3n_mid
     - 20.8
     - -3.92 %
   * - rleadp_mid
     - 23.0
     - rleadn_mid
     - 23.7
     - -3.20 %
   * - rqp_mid
     - 25.9
     - rqn_mid
     - 26.6
     - -2.67 %
   * - vg1p
     - 1280.1
     - vg1n
     - 1280.3
     - -0.01 %
   * - vg2p
     - 1296.2
     - vg2n
     - 1293.3
     - +0.22 %

The signal nets (inputs, virtual grounds, outputs and the lead branch) keep
within 1.9 % of their partners. Three pairs do not keep 3 %: c1p_x1 against
c1n_x1 (-4.6 %, 17 fF, most of it to vss) and the middle nodes of R2 and R3
(-5.0 % and -3.9 %, under 1 fF). A switched plate sits at its virtual ground
through the switch or at vss through the hold device, so its wiring does not
reach the differential response. The path of the 17 fF has not been found
yet.
