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
The DICE core should close its master on CKN, which leaves the CKP delay out of
the closing budget.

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
