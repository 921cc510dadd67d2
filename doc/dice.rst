DICE flip-flop core ``swb_dice_1``
==================================

``swb_dice_1`` is the storage bit of the register bank. It is a master-slave
flip-flop whose two latches are dual-interlocked storage cells (DICE), so a
charge collected on any one storage node cannot flip the bit. It captures D when
CKP rises and CKN falls, and both clock phases come from the shared clock driver
``swb_ckdrv_1``. The core has 44 devices, all ``sky130_fd_pr__nfet_01v8`` or
``sky130_fd_pr__pfet_01v8_hvt`` with L = 0.15 um. The 16 writers and
transmission gates are 0.65 um wide and the rest 0.42 um. The
hand-written schematic ``cells/swb_dice_1.spice`` is the source of truth, and
this note follows its device names.

The core is a tapless row cell on the ``unithd`` site. The end caps of each row
tie the N-well and the substrate.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - data, captured when CKP rises and CKN falls
   * - CKN
     - input
     - clock phase, high while the master is transparent
   * - CKP
     - input
     - clock phase, the complement of CKN, high while the slave is transparent
   * - Q
     - output
     - the captured bit, from a C-element on slave nodes b and d
   * - VPWR
     - supply
     - power, 1.80 V at tt
   * - VGND
     - supply
     - ground

Normal operation
----------------

The master is transparent while CKN is high and CKP is low. It then follows D,
and the slave holds the previous bit. When CKP rises and CKN falls, the master
closes on the value of D and the slave opens and passes it to Q. When CKN rises
again, the slave closes and the master opens for the next bit. The master is
fully closed only when both devices of its transmission gates are off, that is
at the later of CKN falling and CKP rising. In the bank CKP trails CKN by one
inverter of the driver, so the CKP edge sets the closing time.

As an example we follow D = 1 through the core. The master's write drivers give
wmb = wmd = 0, which sets master b and d to 0, and the ring then sets master a
and c to 1. The slave's write drivers invert master c and a, so slave b and d
become 0 and slave a and c become 1. The C-element inverts slave b and d, and Q
is 1.

Storage nodes and write-driver outputs
--------------------------------------

Benches, the layout labels and the separation report use the net names below.
The last column gives each net's level while the core holds a 1.

.. list-table::
   :header-rows: 1

   * - Net
     - Latch
     - Role
     - Driven by
     - Holding 1
   * - ``ma``
     - master
     - storage node a
     - ring (XMAP, XMAN)
     - 1
   * - ``mb``
     - master
     - storage node b, written
     - ``wmb`` through XTMBN and XTMBP, ring and keeper
     - 0
   * - ``mc``
     - master
     - storage node c
     - ring (XMCP, XMCN)
     - 1
   * - ``md``
     - master
     - storage node d, written
     - ``wmd`` through XTMDN and XTMDP, ring and keeper
     - 0
   * - ``sa``
     - slave
     - storage node a
     - ring (XSAP, XSAN)
     - 1
   * - ``sb``
     - slave
     - storage node b, written
     - ``wsb`` through XTSBN and XTSBP, ring and keeper
     - 0
   * - ``sc``
     - slave
     - storage node c
     - ring (XSCP, XSCN)
     - 1
   * - ``sd``
     - slave
     - storage node d, written
     - ``wsd`` through XTSDN and XTSDP, ring and keeper
     - 0
   * - ``wmb``
     - master
     - writer of master b
     - inverter XWMBN, XWMBP on D
     - 0
   * - ``wmd``
     - master
     - writer of master d
     - inverter XWMDN, XWMDP on D
     - 0
   * - ``wsb``
     - slave
     - writer of slave b
     - inverter XWSBN, XWSBP on ``mc``
     - 0
   * - ``wsd``
     - slave
     - writer of slave d
     - inverter XWSDN, XWSDP on ``ma``
     - 0

The nodes between two series devices are ``mbp``, ``mbn``, ``mdp`` and ``mdn``
in the master keepers, ``sbp``, ``sbn``, ``sdp`` and ``sdn`` in the slave
keepers, and ``qp`` and ``qn`` in the C-element.

The DICE ring
-------------

Each latch is a ring of the four storage nodes a, b, c and d. Every node has one
pull-up pfet and one pull-down nfet, each gated by a neighbour.

.. list-table::
   :header-rows: 1

   * - Node
     - Pull-up pfet gated by
     - Pull-down nfet gated by
     - Master devices
     - Slave devices
   * - a
     - d
     - b
     - XMAP, XMAN
     - XSAP, XSAN
   * - b
     - a
     - c
     - XMBP1, XMBN1
     - XSBP1, XSBN1
   * - c
     - b
     - d
     - XMCP, XMCN
     - XSCP, XSCN
   * - d
     - c
     - a
     - XMDP1, XMDN1
     - XSDP1, XSDN1

A stored 1 is a = c = 1 and b = d = 0. Each node is then held by two others. For
example a is pulled up because d is low, and b is pulled down because c is high.

Suppose a strike pulls master a of a stored 1 down to 0. The pfet of b, gated by
a, turns on and fights the nfet of b, which c still holds on. The nfet of d,
gated by a, turns off and leaves d floating at 0. Node c is gated by b and d
only, so it stays at 1, at worst floating for a moment if b rises. Since d is
still 0, the pull-up of a stays on and restores a when the strike's current
stops, and b is pulled back to 0 by the nfet that c keeps on. A strike that
lifts b to 1 works the same way. It turns on the pull-down of a against its
pull-up and leaves c floating at 1, while d keeps a's pull-up on and c pulls b
back down.

One disturbed node therefore leaves its two neighbours in contention or floating
but never flipped, and the two undisturbed nodes of the same value restore it. A
DICE latch flips only when two nodes of the same value (a and c, or b and d) are
disturbed together. Most of what follows is about never letting one device or
one net reach such a pair.

Two-node write
--------------

Each latch is written on its two non-adjacent nodes b and d, as in the original
DICE latch (Calin, Nicolaidis and Velazco, "Upset hardened memory design for
submicron CMOS technology", IEEE Transactions on Nuclear Science, 1996). Nodes a
and c follow through the ring.

Each written node has its own write driver and its own transmission gate, so no
single device or net can write two storage nodes. The master's writers are two
separate inverters on D, and the slave's writers are an inverter on master c for
slave b and an inverter on master a for slave d. If one driver fed both b and d,
a strike on its output while the latch is transparent would write the
same-valued pair and the latch would close flipped (design review R1). Because
the slave is written from two different master nodes, a strike on one master node
reaches only one slave node.

The master's transmission gates (XTMBN, XTMBP, XTMDN, XTMDP) have their nfet on
CKN and their pfet on CKP, so they conduct while CKN is high. The slave's
(XTSBN, XTSBP, XTSDN, XTSDP) have their nfet on CKP and their pfet on CKN and
conduct while CKP is high.

Clocked keepers
---------------

The pull-up and pull-down of b and d pass through a clocked series device, next
to the storage node, that is off while its latch is transparent. In the master
these are the pfets XMBP2 and XMDP2 on CKN and the nfets XMBN2 and XMDN2 on CKP.
In the slave the clocks are swapped (XSBP2 and XSDP2 on CKP, XSBN2 and XSDN2 on
CKN). While the latch is transparent, b and d therefore have no ring path at all.
The writer only charges or discharges the node through its transmission gate and
never fights the ring, and a and c follow through their plain ring devices,
which are gated by b and d. When the latch closes, the transmission gates turn
off and the keepers turn on at the same edge, and the ring holds the new value.

Without the keepers, a two-node write at minimum sizes cannot overpower the ring.
The other schemes we studied (a contention write on all eight nodes, and clocked
keepers on all eight nodes) are compared in the section "Write scheme and clock
load" of the architecture. The two-node write has the fewest transistors, no
more clocked gates than the contention write, and the lowest energy of the three,
because it has no write fight.

Output C-element
----------------

Q comes from a C-element on slave b and d. Its pull-up is the series pfets XQP1
(gated by ``sb``) and XQP2 (gated by ``sd``), and its pull-down the series nfets
XQN2 (``sd``) and XQN1 (``sb``). Q is driven high only when both nodes are 0 and
low only when both are 1. When they disagree, Q is not driven and keeps its value
on its load.

A strike on one slave node therefore leaves Q at its value. A plain buffer on one
slave node would pass the disturbance on for as long as the ring takes to
recover, and a read inside that window would count an upset on a sound DICE
(design review R4). We take b and d because they are the same-valued pair that
the slave's transmission gates write directly, so Q follows a new bit without
waiting for the ring to turn a and c.

Clock load
----------

The core has 16 clocked gates, eight on each phase, and each phase carries four
nfet and four hvt pfet gates.

.. list-table::
   :header-rows: 1

   * - Phase
     - nfet gates
     - hvt pfet gates
   * - CKN
     - XTMBN, XTMDN (master gates), XSBN2, XSDN2 (slave keepers)
     - XMBP2, XMDP2 (master keepers), XTSBP, XTSDP (slave gates)
   * - CKP
     - XMBN2, XMDN2 (master keepers), XTSBN, XTSDN (slave gates)
     - XTMBP, XTMDP (master gates), XSBP2, XSDP2 (slave keepers)

For a hand estimate we take the oxide from the kit's model bins for W = 0.42 um
and L = 0.15 um, ``nshort_model.48`` and ``phighvt_model.48`` in
``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice``. With
epsrox = 3.9 and toxe = 4.148 nm (nfet) and 4.23 nm (hvt pfet), Cox is 8.33 and
8.16 fF/um2, so W L Cox is 0.524 and 0.514 fF per gate. The overlap cgso + cgdo
is 0.490 and 0.119 fF/um, or 0.206 and 0.050 fF per gate. With every channel
formed, eight gates would give 5.18 fF per phase.

Only half of these channels form. Every clocked device conducts between a written
node and its writer or keeper stack, and all of these sit at one level while the
data is held. A device forms its channel only if it passes that level in full,
so the nfets do while b and d are low (a stored 1) and the pfets while they are
high (a stored 0). The other four gates of the phase swing with their channel
near the level that keeps them off, and they see little more than their
overlap.
The estimate is then 1.02 fF of overlap plus four channels, 3.12 fF per phase
with a 1 stored and 3.08 fF with a 0 stored.

``benches/dice_clock_load.py`` measures the load. It drives CKN and CKP of one
core as ideal complements with 50 ps ramps at tt (1.80 V, 25 C), with D held at
0 and then at 1, on the schematic with the drain and source junctions of the
layout. Each load is the clock source's charge from 0.1 ns before to 0.8 ns
after an edge of the second cycle, divided by VDD.
``tests/test_dice_clock_load.py`` checks the method on a stand-in core of fixed
capacitors on CKN and CKP, within 2 %. The figures below were made at the commit
that adds this file by

.. code-block:: sh

   build/venv/bin/python benches/dice_clock_load.py

.. list-table::
   :header-rows: 1

   * - D
     - Pin
     - Rising (fF)
     - Falling (fF)
     - Hand estimate (fF)
   * - 0
     - CKN
     - 2.98
     - 2.99
     - 3.08
   * - 0
     - CKP
     - 2.98
     - 2.99
     - 3.08
   * - 1
     - CKN
     - 2.92
     - 2.92
     - 3.12
   * - 1
     - CKP
     - 2.91
     - 2.91
     - 3.12

The gate load of one core is 2.99 fF on CKN and 2.99 fF on CKP, the larger of
the rising and falling figures over both data states. This is 3 to 7 % under the
hand estimate, which is within what the model's own corrections move. The nfet's
capacitive length, for example, is about 20 nm shorter than drawn (dlc), and the
gates that stay off still carry some depletion charge. The measured load is 0.58
of the estimate with every channel formed, so counting every clocked gate in full
overstates the clock load by more than half.

Six cores put about 18 fF of gate on each phase of the driver, and the spine
wiring adds to it. Each phase rises once per cycle, so at 3.24 fJ per fF the
clock gates of one core cost the driver about 19 fJ per cycle.

The drawn core adds wiring of its own. ``make lag-range`` at commit ``ea963a8``
sums the capacitors of the extracted core on each clock pin, 4.20 fF on CKN and
6.91 fF on CKP. CKP runs on a met2 trunk over most of the cell's width, above the
strips' met1, which is why it carries more. With the gates one core loads CKN
with about 7.2 fF and CKP with about 9.9 fF, so the wiring more than doubles the
clock load and its energy. The storage nodes are wired in the same way, and
``doc/results.rst`` shows what this costs the bank.

Transistor count
----------------

.. list-table::
   :header-rows: 1

   * - Function
     - nfet
     - hvt pfet
     - Total
   * - write drivers, four inverters
     - 4
     - 4
     - 8
   * - transmission gates
     - 4
     - 4
     - 8
   * - ring devices, two latches of four nodes
     - 8
     - 8
     - 16
   * - clocked keeper devices on b and d
     - 4
     - 4
     - 8
   * - output C-element
     - 2
     - 2
     - 4
   * - total
     - 22
     - 22
     - 44

Layout
------

The layout is planned, not searched. ``swathbank/cells/dice.py`` places the
devices and writes every route as a track and a layer, so the same source always
gives the same core. It is 37 sites (17.02 um) wide, 46.29 um2.

Each half-latch is one strip of shared diffusion in the order of an Euler path.
From the a column, the n row runs a, VGND, W, b, bn, VGND and the p row a, VPWR,
bp, b, W, VPWR, where W is the write-driver output. The gates between them are
(b | d), (in | a), clock A, clock B and (c | in), n row first. Clock A gates the
n transmission gate and the p keeper, and clock B the n keeper and the p
transmission gate, so both clocks sit on shared poly columns (design review
R20). A gate is 0.25 um from its columns and 0.34 um from the b column.

The writers and transmission gates are the n devices on either side of W and the
p devices on either side of it in the other row, so each strip's diffusion is
0.65 um wide under those four gates and 0.42 um elsewhere. The n diffusion grows
upward from after the a-ring gate to the b column, and the p diffusion downward
from the b column to the strip's end. The width changes on the source and drain
columns. The n writer's gate sits 0.35 um from its rail column instead of 0.25
um, so that its wide diffusion reaches 0.25 um past the gate (poly.7) and still
keeps 0.19 um from the a-ring gate's n contact (licon.14).

The strips are placed master b, master d, slave d and slave b, with the slave
halves mirrored so that master d's last rail column is also slave d's first.
Slave d's writer gate sits 0.51 um from that shared column, which leaves room
for the c link from master d to climb between the two writer gates.
The master's halves are 1.43 um apart and the slave's 1.36 um, which keeps every
same-valued pair of a latch at least 2.5 um apart (review R19). The C-element
follows after a diffusion break, with its two gates 0.42 um apart so that one
can be contacted low and the other high.

Inside a strip two nets cross the band between the rows. W runs in li1 from its
n drain on one side of b to its p drain on the other, and b joins its own drains
with a met1 strap over it. Only met2 crosses a b column. The other links are

.. list-table::
   :header-rows: 1

   * - Link
     - Layer
     - Route
   * - b to its own a-ring n gate
     - met1
     - along the bottom track (y = 0.51 um) from the strap
   * - a to its own writer-side p gate
     - li1
     - at y = 1.90 um over the a-ring gate, whose p contact sits at 1.47 um
   * - mc to master b, sc to slave b
     - li1
     - at y = 1.095 um, under the p writers' contacts
   * - ma from master d to slave d
     - li1
     - at y = 1.095 um to 0.34 um past master d's writer gate, then at 1.27 um
   * - mb to master d, sb to slave d
     - met1
     - along the top track (y = 2.21 um) from the strap
   * - sb and sd to the C-element
     - met1
     - along the bottom and top tracks

The nets that cross b columns run on six met2 tracks 0.34 um apart.

.. list-table::
   :header-rows: 1

   * - Track (y)
     - Nets, left to right
   * - 2.21 um
     - md from its strap to master b, sd from its strap to slave b
   * - 1.87 um
     - ma from master b to slave d, sa from the slave's gap to slave b
   * - 1.53 um
     - CKN, on to its pin
   * - 1.19 um
     - CKP, down to its met1 pin past slave b
   * - 0.85 um
     - D over the master, sa from slave d to the slave's gap, mc over slave b
   * - 0.51 um
     - mc from the master's gap to the slave's gap

A net reaches a gate contact through a via and a short met1 drop at the gate's
own x. Split gates are contacted at 0.93 um in the n row and 1.745 um in the p
row, the limits of licon.14 and licon.9 beside 0.42 um diffusion. Over the wide
diffusion the n writer's gate is contacted at 1.16 um (licon.14) and the p
writer's at 1.515 um, where Magic's rule on a poly contact's spacing to p
diffusion (licon.9 with psdm.5a) asks for 0.235 um. The clocks' contacts sit on
or next to their tracks. No metal other than the rails lies over the rails, so a kit power
grid can drop via stacks onto them anywhere.

The pins are

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Where
   * - D
     - met2
     - on its track in the master's gap
   * - CKN
     - met2
     - end of its track, x = 15.41 um
   * - CKP
     - met1
     - pad at x = 15.87 um, y = 1.355 um
   * - Q
     - met1
     - strap of the output column

The bank's CKN and CKP lines cross the output stage at the pins' x, where no
other met2 of the core comes within 0.14 um of a 0.14 um line. Both pins lie on
the platform's met2 tracks, 0.23 um plus a multiple of the 0.46 um site, which
is why the devices start 0.4 um further in from the left edge than the
diffusion spacing asks. A router then drops its via onto the CKP pad at the pad's
own x, clear of the CKN pin.

.. figure:: swb_dice_1.png

   The core as drawn by ``swathbank/cells/dice.py``, master on the left, drawn
   by ``make picture``. Diffusion is green, poly red, li1 light blue, met1 dark
   blue and met2 purple.

Node separation
---------------

A particle track can deposit charge on two nearby drains, and a DICE latch flips
when two nodes of the same value collect charge together. The layout therefore
keeps the drains of every same-valued pair apart, with a and c, b and d, the two
writers and the two keeper stacks each one half apart. The writers and the
keeper stacks count as pairs because they carry the value of b and d just before
the latch closes (design review R17). ``swathbank/separation.py`` measures the
smallest drain-to-drain distance of each pair in a layout, and its results are
in ``doc/results.rst``.

Benches
-------

Two lessons from the design review apply to every bench of this core. The
drain and source junctions change both energy and timing, so our benches give
each device the areas and perimeters of the layout generator
(``swathbank.cells.dice.junction_table``) instead of none (design review R15).
Because the kit sets ``.option scale=1.0u``, these are written as bare um2 and
um numbers. When a bench strikes a node, it holds the clock with the struck
latch opaque until the state is read, CKN low for a master strike and CKP low
for a slave strike. A running clock would rewrite a flipped latch from its input
before the read and hide the upset (design review R14). The state is Q and the
struck latch's four storage nodes. A DICE latch with one coupling cut keeps Q
after a strike on one node while that node stays wrong, so reading Q alone
would miss the lost hardening.
