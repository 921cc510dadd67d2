Results
=======

Shared clock driver ``swb_ckdrv_1``
-----------------------------------

The driver is two inverters. The first makes CKN from CLK and the second makes
CKP from CKN. Both carry the clock load of six cores, taken as 38.5 fF on each
phase. Every finger is L = 0.15 um, 0.65 um wide in the nfets and 1.0 um wide in
the hvt pfets.

.. list-table::
   :header-rows: 1

   * - Inverter
     - nfet fingers
     - nfet W (um)
     - pfet fingers
     - pfet W (um)
   * - CLK to CKN
     - 8
     - 5.2
     - 14
     - 14.0
   * - CKN to CKP
     - 6
     - 3.9
     - 14
     - 14.0

The cell is 14.26 um wide on the ``unithd`` site (31 sites), 38.79 um2 in all.

The figures below were made at commit ``bd9c0b0`` by

.. code-block:: sh

   make all
   signoff sim signoff/swathbank.toml ckdrv --corner tt
   signoff sim signoff/swathbank.toml ckdrv --corner ss

which runs ``benches/ckdrv.sp`` on the netlist that signoff extracts from our
layout (C only). The bench drives CLK from the reference tree inverter (W_N =
1 um, W_P = 2 um) at 1 GHz and loads CKN and CKP with 38.5 fF each. Delays are
50 % to 50 % from CLK, edges are 10 % to 90 %, and everything is read in the
third cycle. The driver's energy is the charge from its own supply over two
cycles, so it includes charging the two 38.5 fF loads. The tree inverter has a
supply of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (1.80 V, 25 C)
     - ss (1.60 V, 100 C)
   * - CLK rising to CKN falling (ps)
     - 80.0
     - 126.1
   * - CLK falling to CKN rising (ps)
     - 81.5
     - 122.8
   * - CLK rising to CKP rising (ps)
     - 140.6
     - 217.4
   * - CLK falling to CKP falling (ps)
     - 140.2
     - 216.1
   * - CKN rise / fall (ps)
     - 95.1 / 90.4
     - 135.1 / 130.6
   * - CKP rise / fall (ps)
     - 65.2 / 61.5
     - 92.3 / 94.0
   * - CLK rise / fall at the driver input (ps)
     - 218.1 / 88.4
     - 281.5 / 134.1
   * - CKN balance (%)
     - 5.1
     - 3.4
   * - CKP balance (%)
     - 5.8
     - 1.8
   * - CKN swing (mV)
     - -41 to 1850
     - -41 to 1651
   * - CKP swing (mV)
     - -44 to 1884
     - -47 to 1680
   * - Driver energy per cycle, with its loads (fJ)
     - 424.3
     - 338.2
   * - Tree inverter energy per cycle (fJ)
     - 91.4
     - 70.5

Both phases swing rail to rail at 1 GHz at both corners, and CKN and CKP are
balanced well inside the 15 % that the bank's ``balance_pct`` row allows.

CLK to CKN is 126 ps at ss, well inside the 200 ps that the design review
(finding R11) gives the closing edge. CLK to CKP is 217 ps at ss and misses that
budget by 17 ps. The same bench on the schematic gives 193 ps, so about 25 ps
come from the drain junctions and wiring of the layout. A larger driver barely
helps, because its input slows the CLK edge from the tree inverter (already
282 ps at ss) as much as its output speeds CKN and CKP (see the sizing study
below). The row ``ckdrv_clk_to_ckp`` therefore stays on ``signoff/pending``.
The DICE core drawn since then closes its master only when CKP rises as well as
CKN falling (its transmission gates have pfets on CKP), so the CKP delay stays
in the closing budget, and issue 11 replaces this driver.

The energy is the larger concern. Charging the two loads costs 2 x 38.5 fF x
(1.8 V)^2 = 249.5 fJ, so the driver spends about 175 fJ on its own gates and
junctions and the tree inverter another 91 fJ. The plan budgets 65 fJ for both.
Together the clock costs about 515 fJ per cycle at tt against a bound of 560 fJ
for the whole bank. Once the core's real clock load and closing edge are known,
the driver should be sized down for energy.

Sizing study
~~~~~~~~~~~~

``benches/ckdrv_sizing.py`` sweeps the four finger counts on the schematic with
the layout's junction areas and the extracted wiring as fixed loads, in one
ngspice process per corner. It is about 5 ps optimistic against the extracted
bench, since it gives 212.1 ps from CLK to CKP at ss for today's sizing. At
commit ``4b4b13f``

.. code-block:: sh

   build/venv/bin/python benches/ckdrv_sizing.py --max-delay-ps 210

ran 576 combinations (inverter 1 with 6 to 12 n and 10 to 20 p fingers,
inverter 2 with 4 to 10 n and 10 to 20 p fingers). Five keep both phases within
10 % balance at tt and ss and CLK to CKP within 210 ps at ss.

.. list-table::
   :header-rows: 1

   * - Fingers (n, p, n, p)
     - CLK to CKN at ss (ps)
     - CLK to CKP at ss (ps)
     - Worst balance tt / ss (%)
     - Energy at tt with the tree (fJ)
   * - 12, 20, 6, 14
     - 123.2
     - 209.4
     - 8.4 / 3.6
     - 556.4
   * - 10, 16, 8, 18
     - 126.2
     - 207.1
     - 8.0 / 6.1
     - 558.4
   * - 12, 18, 8, 18
     - 128.1
     - 207.5
     - 8.7 / 4.7
     - 577.1
   * - 10, 18, 8, 20
     - 129.3
     - 208.7
     - 4.5 / 3.2
     - 578.6
   * - 12, 20, 8, 20
     - 128.2
     - 207.5
     - 4.9 / 4.0
     - 597.2

The fastest combination of all reaches 201.5 ps, at 27 % imbalance. No balanced
size reaches 200 ps, and the best balanced ones buy 5 ps with about 40 fJ more
per cycle than today's 8, 14, 6, 14. We keep today's size.

Bench check
~~~~~~~~~~~

The bench's measurements were checked against a hand calculation.
``tests/test_ckdrv_bench.py`` runs the same deck on an ideal driver made of
switches (2 kohm up, 1 kohm down) and compares each delay with ln 2 RC, each
edge with ln 9 RC and the energy with 2 C V^2, within 3 %.
``tests/test_ckdrv_sizing.py`` runs the sizing study and the bench deck on the
same circuit at tt and compares their delays and energies within 2 %.

DICE flip-flop core ``swb_dice_1``
----------------------------------

The core is described in ``doc/dice.rst``. Its 44 devices are all W = 0.42 um
and L = 0.15 um. The layout is five strips side by side: the b half and the d
half of the master, the b half and the d half of the slave, and the output
C-element. Each half-latch strip holds ring node a or c, its writer, its
transmission gate and its keeper, so every same-valued pair lies one strip or
more apart. A drain shared by the n and p rows is joined by met1 through the
band between them. CKN runs on an li1 track between the two rows of gate
contacts, CKP on a met2 trunk, and the other nets are placed by our own
negotiated router (``swathbank/cells/router.py``) on met1 and met2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Area (um2)
     - Devices
   * - ``swb_dice_1``
     - 17.94 (39 sites)
     - 48.80
     - 44
   * - kit ``dfxtp_1``
     - 7.36 (16 sites)
     - 20.02
     - 24

The core is 2.4 times the area of a ``dfxtp_1``, more than the two widths that
the plan aims for. The half-latch strips with free columns between them are what
the router needed to close the cross-coupling, and a tighter placement is left
as an open aim on ``signoff/pending``. CKN and CKP are met1 pin pads at x =
16.49 um and 16.99 um, where the bank's met2 lines will cross the core.

At commit ``b6c8d20``, ``make all`` and ``signoff run signoff/swathbank.toml``
pass drc, abutment, lvs, pex, lef, original and logic for ``swb_dice_1``, with
``swb_dice_1.area_um2`` = 48.797.

Node separation
~~~~~~~~~~~~~~~

``make separation`` at commit ``b6c8d20`` measures the smallest distance between
the drain diffusions of each same-valued pair in the drawn core. A keeper stack
is the uncontacted diffusion between the keeper's two series devices.

.. list-table::
   :header-rows: 1

   * - Pair
     - Master (um)
     - Slave (um)
   * - storage nodes a and c
     - 6.530
     - 6.530
   * - storage nodes b and d
     - 2.870
     - 2.870
   * - write drivers of b and d
     - 2.870
     - 2.870
   * - keeper stacks of b and d
     - 3.090
     - 3.090

This is a study figure and gates nothing.

Six cores on the drawn driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make dice-bench`` at commit ``b6c8d20`` runs ``benches/dice_bank.py``: six
cores on today's ``swb_ckdrv_1`` at 1 GHz, schematic level, with the drain and
source areas and perimeters of every core and driver device taken from the
layout generators. There is no wiring capacitance. CLK comes from the reference
tree inverter on a supply of its own. The tree inverter inverts, so CLK rises on
the source's falling edge. Data changes 0.3 ns after each source edge that makes
CLK rise, which is how review R11 and R16 read the reference bench, and each Q
(2 fF) is read 20 ps before the next such edge, in six cycles for each bit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (1.80 V, 25 C)
     - ss (1.60 V, 100 C)
   * - wrong samples
     - 0 of 36
     - 0 of 36
   * - bank energy per cycle, data toggling (fJ)
     - 466.4
     - 374.1
   * - tree inverter energy per cycle (fJ)
     - 81.2
     - 63.0
   * - bank energy per cycle, data held (fJ)
     - 256.7
     - 203.5
   * - source edge to CLK rising, tree inverter (ps)
     - 101.8
     - 129.8
   * - CLK rising to the masters closed, 50 % (ps)
     - 98.6
     - 153.8
   * - CLK rising to the masters closed, in full (ps)
     - 119.5
     - 182.4
   * - CKP after CKN at 50 %, CLK rising / falling (ps)
     - 40.4 / 37.2
     - 60.2 / 58.8

The bank energy counts the driver and the six cores, and data toggles four bits
a cycle. With the tree inverter the bank spends 547.7 fJ per cycle at tt, under
the 560 fJ bound but far from the 448 fJ aim. Most of it is the driver, which was
sized for 38.5 fF on each phase while six cores load each phase with about
18 fF of gate (below). Issue 11 resizes it.

"Closed at 50 %" is the later of CKN falling and CKP rising through half the
supply, and "in full" is CKN below 10 % and CKP above 90 %. The master is fully
closed only when CKP rises, so the CKP lag of the driver counts in the R16
budget. At ss the tree inverter and the closing at 50 % already take 283.6 ps of
the 300 ps, which leaves 16 ps for the core's hold time. The hold time is not
measured yet (issue 11 and the characteriser).

``tests/test_dice_bank.py`` checks the bench's energy once against a hand
calculation. With the cores replaced by fixed capacitors on CKN and CKP and the
driver by ideal switches, the bank energy per cycle must equal C V^2 of the two
phases within a few per cent.

Clock load of one core
~~~~~~~~~~~~~~~~~~~~~~

``make dice-clock-load`` at commit ``b6c8d20`` drives CKN and CKP of one core
(with its layout junctions) as ideal complements with 50 ps ramps at tt, D held,
and takes each pin's charge over a swing.

.. list-table::
   :header-rows: 1

   * - Pin
     - Clocked gates
     - Load (fF)
     - Hand estimate (fF)
   * - CKN
     - 4 nfet, 4 hvt pfet
     - 2.99
     - 3.12
   * - CKP
     - 4 nfet, 4 hvt pfet
     - 2.99
     - 3.12

The hand estimate counts W L Cox only for the four devices whose channel forms
with D held, and the overlap capacitance of all eight. Six cores therefore load
each phase with about 18 fF of gate before the spine wiring.
