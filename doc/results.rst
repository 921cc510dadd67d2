Results
=======

Shared clock driver ``swb_ckdrv_1``
-----------------------------------

The driver is three inverters. The first makes CKN from CLK. The second is a
small pre-driver on CLK that makes CLKB, and the third makes CKP from CLKB. CKN
therefore carries only the cores, and CLK sees the inputs of the first two. The
first inverter's poly bar runs on under the li1 between the rows to the gates of
the pre-driver, so CLK needs one contact. Every finger is L = 0.15 um, 0.65 um
wide in the nfets and 1.0 um wide in the hvt pfets. The fingers below are those
of the resize on the redrawn core (commit ``2d761c1``).

.. list-table::
   :header-rows: 1

   * - Inverter
     - nfet fingers
     - nfet W (um)
     - pfet fingers
     - pfet W (um)
   * - CLK to CKN
     - 6
     - 3.9
     - 12
     - 12.0
   * - CLK to CLKB
     - 2
     - 1.3
     - 4
     - 4.0
   * - CLKB to CKP
     - 6
     - 3.9
     - 14
     - 14.0

The cell is 15.64 um wide on the ``unithd`` site (34 sites), 42.54 um2 in all.
At commit ``5ece9bf``, ``signoff run signoff/swathbank.toml`` passes drc,
abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt, routed, lock
and faults, and ends SIGNOFF OPEN on the rows of ``signoff/pending``.

The sizes come from the sizing study below, which loads the driver with six
extracted cores. Every figure in this section is taken on those netlists, as
``signoff extract`` writes them. The bench drives CLK from the reference tree
inverter (W_N = 1 um, hvt W_P = 2 um) at 1 GHz and changes the data 0.3 ns
after each source edge that makes CLK rise. Delays are 50 % to 50 % and edges
10 % to 90 %. The driver and the tree inverter have supplies of their own, so
the driver's energy is the clock energy of the six cores together with its own.

Resize on the redrawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make ckdrv-sizing`` at commit ``2d761c1`` runs the sizing study (described
below) on six extracted redrawn cores. Their clock pins carry about 49 fF on
each phase with the gates, as the first cores did on average, so the grid stays
around the drawn sizes:

.. list-table::
   :header-rows: 1

   * - Stage
     - (n, p) fingers
   * - CLK to CKN
     - (4, 8), (4, 10), (6, 12)
   * - CLK to CLKB
     - (2, 2), (2, 4)
   * - CLKB to CKP
     - (6, 12), (6, 14)

Every size is also run with the cores' writers and transmission gates one and
two width steps wider, 0.55 um and 0.65 um, which the study does by widening
those 16 devices of the extracted core with their junctions and keeping its
wiring. The 36 combinations a corner ran as six parts on seven processes in
16 minutes. The pick at each width, with the limits of the study (every
sample right, both phases within 15 % at both corners, an R16 sum of at most
300 ps):

.. list-table::
   :header-rows: 1

   * - Writers and transmission gates (um)
     - Fingers (n, p) of CKN, CLKB, CKP
     - Wrong at ss
     - Bank energy at tt (fJ)
     - Cost of the step (fJ)
   * - 0.42, as drawn
     - 6, 12 / 2, 4 / 6, 14
     - 23 of 36
     - 1024.9
     -
   * - 0.55
     - 6, 12 / 2, 2 / 6, 12
     - 13 of 36
     - 1059.7
     - 34.7
   * - 0.65
     - 6, 12 / 2, 4 / 6, 14
     - 0 of 36
     - 1093.1
     - 33.5

Only one combination passes every limit: 6, 12 / 2, 4 / 6, 14 with the writers
and transmission gates 0.65 um wide. It is also the pick at the drawn width,
where every size reads 23 of 36 samples wrong at ss, so it is the size drawn at
commit ``2d761c1``. Without the balance limit the study would take
4, 8 / 2, 4 / 6, 12 at 0.65 um for 1045.0 fJ, 48.2 fJ less. The drawn first
driver, 4, 8 / 2, 2 / 6, 12, misses the balance at ss with CKN 16.1 % apart. No
size comes under the specification's 560 fJ, nor under 980 fJ at the drawn
width.

The cores' writers and transmission gates are therefore drawn 0.65 um wide at
commit ``b233dd3`` (``doc/dice.rst``). On six extracted cores of that layout,
``benches/ckdrv_sizing.py --parts 3 --jobs 3 --out build/ckdrv_sizing_wide`` at
the same commit runs the 12 combinations at the drawn width, with the grid
above, in 19 minutes on three processes:

.. list-table::
   :header-rows: 1

   * - Fingers (n, p) of CKN, CLKB, CKP
     - Wrong at tt, ss
     - Balance of CKN, CKP at tt (%)
     - Balance of CKN, CKP at ss (%)
     - R16 sum at ss (ps)
     - Bank energy at tt (fJ)
   * - 6, 12 / 2, 4 / 6, 14, chosen
     - 0, 0
     - 13.3, 10.7
     - 10.4, 1.2
     - 150.0
     - 1093.8
   * - 4, 8 / 2, 4 / 6, 12, least energy
     - 0, 0
     - 20.7, 29.9
     - 12.5, 18.2
     - 131.2
     - 1045.6

Every combination keeps all 36 samples at both corners but one, which reads one
wrong at ss, and only the drawn driver keeps both phases within 15 % at both
corners. The drawn layout thus confirms the study's pick on the widened
netlist to within 0.7 fJ, and the driver stays as drawn.

The first and the resized driver side by side, with the signoff bench
``benches/ckdrv.sp`` on six extracted cores. The first column is the first core
and driver at commit ``ea963a8``, the second the redrawn core on the first
driver at ``5f02203``, the third the redrawn core on the resized driver at
``0d82a62`` and the fourth the wide core on the resized driver at ``5ece9bf``,
each from ``signoff run signoff/swathbank.toml`` (the second
column's energies and balances from ``make dice-bench-extracted`` at the same
commit, whose bank energy agrees with the bench's to 0.1 fJ). Setup and hold
are the published Liberty figures at ss at the first constraint entry, from
the Liberty of the same commits (the first core's from ``71ed4cc`` and the wide
core's from ``5d04ac8``), beside the kit's ``dfxtp_1`` from ``make compare``.

.. list-table::
   :header-rows: 1

   * - Figure
     - first core, first driver
     - redrawn core, first driver
     - redrawn core, resized driver
     - wide core, resized driver
     - kit ``dfxtp_1``
   * - driver area (um2)
     - 32.53
     - 32.53
     - 42.54
     - 42.54
     -
   * - core area (um2)
     - 48.80
     - 42.54
     - 42.54
     - 46.29
     - 20.02
   * - driver energy per cycle at tt (fJ)
     - 495.1
     - 499.6
     - 525.2
     - 559.3
     -
   * - bank energy per cycle at tt, with the tree inverter (fJ)
     - 1048.1
     - 989.6
     - 1038.6
     - 1107.7
     -
   * - tree inverter energy at tt (fJ)
     - 68.6
     - 68.5
     - 99.8
     - 99.9
     -
   * - balance of CKN, CKP at tt (%)
     - 3.0, 7.1
     - 2.7, 9.8
     - 2.0, 11.9
     - 10.7, 10.2
     -
   * - balance of CKN, CKP at ss (%)
     - 3.1, 6.6
     - 16.6, 7.5
     - 7.3, 4.1
     - 11.7, 1.4
     -
   * - R16 sum at ss (ps)
     - 46.9
     - 60.9
     - 103.1
     - 145.3
     -
   * - wrong samples at tt, ss
     - 0, 24 of 36
     - 0, 23 of 36
     - 0, 23 of 36
     - 0, 0 of 36
     -
   * - setup at ss, D rising, D falling (ps)
     - 637.4, 792.3
     - 593.7, 700.9
     - 601.7, 730.7
     - 542.1, 623.5
     - 122.8, 260.2
   * - hold at ss, D rising, D falling (ps)
     - -170.8, -430.9
     - -158.9, -345.5
     - -158.9, -345.5
     - -114.2, -257.1
     - -67.6, -96.9

The resized driver brings CKN back within 15 % at ss and keeps the R16 sum at a
third of its budget, at 49 fJ more per bank cycle, 31 fJ of it in the tree
inverter, whose load is the larger CLK pin. The wide core's writers capture
every sample at ss, so the row ``ckdrv_wrong`` passes at both corners, for
69 fJ more per bank cycle than the redrawn core, 34 fJ of it in the driver,
whose phases now carry the wider transmission gates. Both phases stay within
15 % and the R16 sum within half its budget. The core's published setup at ss
is still longer than a clock phase, and its row ``dice_setup_ss`` (at most
400 ps, from the figure that ``benches/setup_at_lag.py`` reads from the
published Liberty) is on ``signoff/pending`` with ``ckdrv_energy``.

The first driver's figures below were taken on the first core.

Old and new driver
~~~~~~~~~~~~~~~~~~

Both columns come from the same run at commit ``ea963a8``,
``benches/ckdrv_sizing.py --driver NETLIST``, which takes one fixed driver
netlist instead of the grid. The old driver's netlist is ``signoff extract`` of
its layout at commit ``bb0e2dd``. Balance is the rise and fall mismatch of one
phase within a cycle, in the worst of six cycles. The sum is searched at ss to
18.8 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - old (``bb0e2dd``)
     - new (``ea963a8``)
   * - stages
     - CKN on CLK, CKP on CKN
     - CKN on CLK, CLKB on CLK, CKP on CLKB
   * - area (um2)
     - 38.79
     - 32.53
   * - driver energy per cycle at tt, six cores (fJ)
     - 523.7
     - 495.1
   * - bank energy per cycle at tt, with the tree inverter (fJ)
     - 1078.9
     - 1048.1
   * - balance of CKN, CKP at tt (%)
     - 11.0, 10.6
     - 3.0, 7.1
   * - balance of CKN, CKP at ss (%)
     - 15.3, 6.5
     - 3.1, 6.6
   * - tree inverter at ss (ps)
     - 142.1
     - 108.1
   * - CLK to masters closed at ss, 50 % (ps)
     - 241.8
     - 234.9
   * - R16 sum at ss (ps)
     - 75.0
     - 56.2
   * - wrong samples at tt, ss
     - 0, 24 of 36
     - 0, 24 of 36

The split driver takes 34 ps off the tree inverter at ss and brings both phases
well inside 15 % balance, but it saves only 31 fJ of the bank's energy. Most of
the energy is the cores' own wiring, which no driver size changes (below).

Sizing study
~~~~~~~~~~~~

``make ckdrv-sizing`` at commit ``ea963a8`` ran ``benches/ckdrv_sizing.py`` on the
first core, before the study took parts and writer widths. It
loads the driver's schematic with six extracted cores, gives every finger its
drain and source junctions and every driver net the wiring of the drawn layout,
and runs one ngspice process per corner. For each size it reads six cycles of
each bit at 1 GHz at tt and ss, and at ss it searches the R16 sum in the same
process, in a bisection of five steps below 600 ps (to 18.8 ps). The grid puts
2 to 3 p fingers on each n finger, which is what the weak hvt pfets need for
balanced edges on this load, and tries the pre-driver at 1 to 1 as well:

.. list-table::
   :header-rows: 1

   * - Stage
     - (n, p) fingers
   * - CLK to CKN
     - (2, 6), (4, 8), (4, 10)
   * - CLK to CLKB
     - (2, 2), (2, 4)
   * - CLKB to CKP
     - (4, 10), (6, 12), (6, 14)

A size passes with no wrong sample at tt and ss, both phases within 15 %
balance at both corners and an R16 sum of at most 300 ps, and the passing size
of least bank energy at tt is chosen. tt took 509 s and ss 1866 s.

No size is right at ss: all 18 read 23 to 25 of 36 samples wrong there, which
the section on extracted cores below explains. The study therefore chooses the
least energy among the sizes that meet every other limit, and only one does.

.. list-table::
   :header-rows: 1

   * - Fingers (n, p) of CKN, CLKB, CKP
     - Balance CKN, CKP at tt (%)
     - Balance CKN, CKP at ss (%)
     - Tree / closed / sum at ss (ps)
     - Driver / bank energy at tt (fJ)
   * - **4, 8 / 2, 2 / 6, 12 (chosen)**
     - 3.8, 7.7
     - 2.0, 6.0
     - 108.7 / 232.2 / 56.2
     - 492.3 / 1043.7
   * - 2, 6 / 2, 2 / 6, 12
     - 20.7, 8.7
     - 36.6, 5.1
     - 91.0 / 215.4 / 56.2
     - 489.4 / 1017.1
   * - 4, 10 / 2, 2 / 6, 12
     - 19.8, 9.1
     - 23.8, 7.4
     - 120.5 / 238.1 / 75.0
     - 494.1 / 1058.5
   * - 4, 8 / 2, 4 / 6, 12
     - 15.1, 26.1
     - 22.6, 23.4
     - 121.8 / 244.4 / 56.2
     - 501.5 / 1035.8
   * - 4, 8 / 2, 2 / 4, 10
     - 4.8, 12.5
     - 2.0, 18.3
     - 108.9 / 226.6 / 56.2
     - 475.2 / 1024.2
   * - 4, 8 / 2, 2 / 6, 14
     - 2.5, 20.2
     - 2.6, 19.7
     - 108.3 / 229.7 / 56.2
     - 500.5 / 1056.8

The rows below the chosen size are its five neighbours, one grid step away in
one stage. Each of them misses the balance limit, by 3 to 22 points. Without
the balance limit the study would choose (2, 6 / 2, 4 / 4, 10) at 993.0 fJ, so
the balance row costs 50.7 fJ per bank cycle, about 5 %. The schematic driver
with the estimated wiring reads 1043.7 fJ for the chosen size, and the drawn
and extracted one 1048.1 fJ.

Driver bench on six extracted cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/ckdrv.sp`` is the bench that signoff runs for the driver's rows. It
reads six cycles of each bit at 1 GHz, then searches the R16 sum directly: at a
2 ns period, so that the master is written in full, it moves the data back to
its old value a little after the source edge, and a bisection of seven steps
below 600 ps (to 4.7 ps) finds the earliest return at which every bit keeps the
value written at that edge. The sum therefore holds the tree delay, CLK to the
masters closed and the hold time together, and the hold time is the sum less
the other two. ``signoff run signoff/swathbank.toml`` at commit ``ea963a8``
gives

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (1.80 V, 25 C)
     - ss (1.60 V, 100 C)
   * - wrong samples of 36
     - 0
     - 24
   * - source edge to CLK rising, tree inverter (ps)
     - 85.0
     - 108.0
   * - CLK rising to masters closed, 50 % (ps)
     - 154.2
     - 232.1
   * - hold time after the masters closed (ps)
     - -197.0
     - -293.2
   * - R16 sum (ps)
     - 42.2
     - 46.9
   * - CKN balance (%)
     - 3.0
     - 3.1
   * - CKP balance (%)
     - 7.1
     - 6.6
   * - CKP after CKN at 50 %, CLK rising / falling (ps)
     - 67.5 / 138.9
     - 97.0 / 206.3
   * - driver energy per cycle (fJ)
     - 495.1
     - 384.8
   * - cores' energy per cycle (fJ)
     - 484.4
     - 291.2
   * - tree inverter energy per cycle (fJ)
     - 68.6
     - 52.9
   * - bank energy per cycle with the tree inverter (fJ)
     - 1048.1
     - 728.9

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - ``ckdrv_sum``, at ss
     - 300 ps
     - 46.9 ps, met
   * - ``ckdrv_ckn_balance``, tt and ss
     - 15 %
     - 3.1 %, met
   * - ``ckdrv_ckp_balance``, tt and ss
     - 15 %
     - 7.1 %, met
   * - ``ckdrv_energy``, at tt
     - 448 fJ
     - 1048.1 fJ, on ``signoff/pending``

The hold time is strongly negative, because D reaches the master's nodes
through a write inverter and a transmission gate into well-loaded nodes, so the
R16 sum is met with a wide margin. The energy row is missed by more than a
factor of two.

Extracted cores at ss
~~~~~~~~~~~~~~~~~~~~~

No driver size keeps every bit at ss at 1 GHz, and the driver is not the cause.
The evidence, all at commit ``ea963a8``:

- Every one of the study's 18 sizes reads 23 to 25 of 36 samples wrong at ss,
  with closing times from 209 to 249 ps and balances from 2 to 38 %.
- The same six cores keep every bit at ss in the hold search, whose clock runs
  at a 2 ns period.
- ``make lag-range`` runs the driver with a single core, whose clock edges are
  under 75 ps at ss, and still reads 3 of 6 samples wrong at ss.
- ``make dice-bench`` runs the schematic cores, with the layout's junctions but
  no wiring, on the same driver and reads 0 of 36 wrong at ss.

So the drawn core is not written within a 500 ps clock phase at ss. The
writers, transmission gates and keepers are minimum devices (W = 0.42 um), and
the extracted wiring puts 3 to 6 fF on each storage node. The same wiring sets
the energy. On the same driver at tt the schematic bank spends 535.5 fJ per
cycle with the tree inverter (``make dice-bench``), and the extracted bank
1048.1 fJ. Both points belong to the core's layout, not to the driver. The
wide core of commit ``b233dd3`` is written at ss (above), while the energy row
``ckdrv_energy`` stays on ``signoff/pending``.

CKP lag range and the largest load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make lag-range`` at commit ``ea963a8`` runs the extracted driver with the
smallest load it serves, one core, and with the largest, six cores and the
spine's estimated wiring on each phase. The lag is CKP after CKN at 50 %, the
worst of six cycles.

.. list-table::
   :header-rows: 1

   * - Load
     - CLK rising, tt (ps)
     - CLK rising, ss (ps)
     - CLK falling, tt (ps)
     - CLK falling, ss (ps)
   * - one core
     - 76.9
     - 113.5
     - 133.7
     - 199.4
   * - six cores and 6 fF of spine
     - 65.8
     - 99.6
     - 137.3
     - 204.0

CKP rises 66 to 114 ps after CKN falls, and falls 134 to 204 ps after CKN
rises. The lag hardly depends on the load, because the load slows both phases
alike. The falling edge's lag is the larger one, since the pre-driver's two pfet
fingers raise CLKB slowly. These are the lags that the core's
characterisation must cover (review R13).

The spine estimate is a hand calculation from the plan's row pitch. Each phase
is a met2 line 0.14 um wide through seven rows of 2.72 um, 19.04 um long, with
the other phase 0.36 um beside it. Over met1 all the way, Magic's sky130A
rules give 133.86 aF/um2 and 67.05 aF/um on each edge, or 2.91 fF. The side
coupling to the other phase is 50 aF/um over (0.36 + 0.30) um, 1.44 fF, which
counts twice because the two phases switch in opposite directions. Together
this is 5.8 fF, taken as 6 fF.

The largest allowed load on each phase is then six core pins and the spine. A
core's pin is its gates, 2.99 fF on each phase (``make dice-clock-load``), and
its extracted wiring, 4.20 fF on CKN and 6.91 fF on CKP:

.. list-table::
   :header-rows: 1

   * - Pin of ``swb_ckdrv_1``
     - One core (fF)
     - Six cores and spine (fF)
   * - CKN
     - 7.19
     - 49.1
   * - CKP
     - 9.90
     - 65.2

The Liberty work gives these as ``max_capacitance`` on CKN and CKP.

On the redrawn core with the resized driver, ``make lag-range`` at commit
``2d761c1`` gives

.. list-table::
   :header-rows: 1

   * - Load
     - CLK rising, tt (ps)
     - CLK rising, ss (ps)
     - CLK falling, tt (ps)
     - CLK falling, ss (ps)
   * - one core
     - 100.0
     - 147.5
     - 95.3
     - 144.5
   * - six cores and 6 fF of spine
     - 88.3
     - 130.7
     - 94.1
     - 140.1

The pre-driver's four pfet fingers raise CLKB faster, so the two edges' lags
are now alike, 88 to 148 ps. The heavier load gives the smaller lag on the
rising edge, since the larger CKP stage now drives it. The characteriser's
lags (``swathbank/liberty/grids.py``) are the smallest and largest of each
column. A core's clock pin is its gates, 2.99 fF, and 5.10 fF of wiring on CKN
or 5.13 fF on CKP, so six cores and the spine give 54.5 fF on CKN and 54.7 fF
on CKP as ``max_capacitance``. The spine estimate above is kept; the bank's two
lines will be 0.46 um apart, a little more than it assumed.

With the writers and transmission gates 0.65 um wide, ``make lag-range`` at
commit ``b233dd3`` gives

.. list-table::
   :header-rows: 1

   * - Load
     - CLK rising, tt (ps)
     - CLK rising, ss (ps)
     - CLK falling, tt (ps)
     - CLK falling, ss (ps)
   * - one core
     - 99.2
     - 145.1
     - 95.4
     - 145.4
   * - six cores and 6 fF of spine
     - 87.7
     - 129.9
     - 94.9
     - 141.9

The lags move by less than 3 ps, and the characteriser takes these. The wider
transmission gates raise a core's gate load to 3.81 fF on each phase
(``make dice-clock-load`` at ``b233dd3``), with 5.10 fF of wiring on CKN and
5.17 fF on CKP, so ``max_capacitance`` is 59.5 fF on CKN and 59.9 fF on CKP.

Checks of the bench and the study
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_ckdrv_bench.py`` runs ``benches/ckdrv.sp`` on ideal cells: a
driver of switches (2 kohm up, 1 kohm down) and cores that are fixed
capacitors, a supply resistor and a flip-flop of switches that closes when CKN
falls through VDD/2. It compares the closing time and lags with ln 2 RC, the
balance with the 2 to 1 ratio of the resistors, the driver's energy with C V^2
of both phases and the cores' with V^2/R, each within 3 %, and the R16 sum with
the tree delay plus ln 2 RC of CKN within one search step. The same test runs
the study and the bench on the same extracted netlists at tt, and their bank
energy, driver energy and balances agree within 2 % and 1 point. In the runs
above the two give the same 1048.1 fJ.

DICE flip-flop core ``swb_dice_1``
----------------------------------

The core is described in ``doc/dice.rst``. Its 44 devices are L = 0.15 um. The
first drawn core put each half-latch in a strip of its own and closed the
cross-coupling with a negotiated maze router. The redrawn core, drawn at commit
``5f02203``, keeps the strips but places them as the plan's Euler paths, with
the clock gates of each strip on shared poly columns, and writes every route as
a named track. In both, every device is 0.42 um wide. The core of today widens
the 16 writers and transmission gates of the redrawn core to 0.65 um (commit
``b233dd3``) and moves everything 0.4 um to the right, which puts the clock pins
on the router's met2 tracks (commit ``5ece9bf``). Below, "first" is the core of
commit ``f89dad6``, "redrawn" the one of commit ``5f02203`` and "wide" today's.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Area (um2)
     - Devices
   * - ``swb_dice_1``, first
     - 17.94 (39 sites)
     - 48.80
     - 44
   * - ``swb_dice_1``, redrawn
     - 15.64 (34 sites)
     - 42.54
     - 44
   * - ``swb_dice_1``, wide
     - 17.02 (37 sites)
     - 46.29
     - 44
   * - kit ``dfxtp_1``
     - 7.36 (16 sites)
     - 20.02
     - 24

The wide core is 2.3 times the area of a ``dfxtp_1``. No metal other than the
rails lies over its rails. Its CKN pin is the end of its met2 track at x =
15.41 um and its CKP pin a met1 pad at x = 15.87 um, where the bank's met2 lines
cross the core. Both lie on the platform's met2 tracks, 0.23 um plus a multiple
of the 0.46 um site. At ``b233dd3`` they lay 0.06 um off those tracks, and
``make routed`` still had 19 violations after 15 iterations of the detailed
router: met2 spacing and shorts between CKN and CKP at five cores, where the
router's via on a CKP pad came too near the CKN pin, and met1 spacing and shorts
where it reached a CKP pad past the core's own met1.

At commit ``5f02203``, ``make all`` and ``signoff run signoff/swathbank.toml``
pass drc, abutment, lvs, pex, lef, original, rebuilt, liberty, arcs, logic and
routed, with ``swb_dice_1.area_um2`` = 42.541. The driver's resize on the
redrawn core, its lag range and the comparison with the kit's flip-flop are in
the driver section above and the Liberty section below; the other driver
subsections were measured on the first core, and name their commits.

Node separation
~~~~~~~~~~~~~~~

``make separation`` measures the smallest distance between the drain diffusions
of each same-valued pair. A keeper stack is the uncontacted diffusion between the
keeper's two series devices. The first core's figures are from commit
``b6c8d20``, the redrawn core's from commit ``5f02203`` and the wide core's from
commit ``5ece9bf``.

.. list-table::
   :header-rows: 1

   * - Pair
     - First, master (um)
     - First, slave (um)
     - Redrawn, master (um)
     - Redrawn, slave (um)
     - Wide, master (um)
     - Wide, slave (um)
   * - storage nodes a and c
     - 6.530
     - 6.530
     - 3.790
     - 3.720
     - 3.890
     - 3.820
   * - storage nodes b and d
     - 2.870
     - 2.870
     - 3.580
     - 3.510
     - 3.680
     - 3.610
   * - write drivers of b and d
     - 2.870
     - 2.870
     - 2.940
     - 2.879
     - 2.843
     - 2.778
   * - keeper stacks of b and d
     - 3.090
     - 3.090
     - 2.940
     - 2.879
     - 3.028
     - 2.967

The smallest of these distances is the figure of the project's row
``dice_separation`` (at least 2.5 um, review R19), printed by
``benches/separation.py``. signoff does not run that bench, because it reads the
layout and not the netlist that signoff extracts, so the row stays on
``signoff/pending`` with a ``tool:`` reason. ``tests/test_separation_bench.py``
runs the bench on the built core and judges the row in its place. On the
wide core it reads 2.778 um, between the slave's writers.

Wiring of the core
~~~~~~~~~~~~~~~~~~

``make wiring`` sums the capacitors that ``signoff extract`` writes on each net of
the core, a coupling capacitor counting toward both of its nets. The project's
rows of review R18 judge the largest storage node, the largest write-driver
output and each clock pin, through the signoff bench ``benches/wiring.py``. The
first core's figures are from ``make wiring`` at commit ``d5195a5`` on the layout
of ``f89dad6``, the redrawn core's from ``make wiring`` at ``5f02203`` and the
wide core's from ``make wiring`` at ``5ece9bf``.

.. list-table::
   :header-rows: 1

   * - Nets
     - First (fF)
     - Redrawn (fF)
     - Wide (fF)
     - Row limit (fF)
   * - master a, b, c, d
     - 5.206, 2.828, 3.545, 3.104
     - 3.799, 2.169, 4.086, 2.783
     - 3.831, 2.152, 4.155, 2.814
     - 1.2
   * - slave a, b, c, d
     - 3.295, 5.778, 2.886, 4.286
     - 3.057, 2.866, 1.117, 3.530
     - 3.053, 2.851, 1.123, 3.533
     - 1.2
   * - writers wmb, wmd, wsb, wsd
     - 0.638, 0.619, 0.692, 0.685
     - 0.603, 0.604, 0.625, 0.624
     - 0.609, 0.609, 0.629, 0.625
     - 0.8
   * - CKN, CKP
     - 4.200, 6.909
     - 5.105, 5.131
     - 5.101, 5.165
     - 1.4 each

The storage nodes carry 22 % less wiring in all (23.4 fF against 31.0 fF) and
the clock pins 8 % less, but only slave c, which is joined in li1 alone, meets
its row. The others run on met2 across one or two b columns, on six tracks 0.34
um apart that are all taken over master d and slave d, so each long net lies
0.2 um from its neighbours for 3 to 9 um. The largest couplings are CKN to CKP
(1.53 fF), CKN to ma (0.97 fF) and mc to the VGND rail and its columns
(1.18 fF). The storage and clock rows stay on ``signoff/pending`` with these
figures. The sum is checked once against a second method in
``tests/test_wiring.py``: ngspice ramps the most loaded storage node in a copy of
the extracted netlist that keeps only its capacitors, with every other net held
at 0 V, and the charge it draws must give the same capacitance within 2 %. A
halved or doubled capacitor on that node fails the comparison.

``make dice-bench-extracted`` runs ``benches/dice_bank.py --extracted``: six
extracted cores on the extracted driver at 1 GHz. The first core's figures are
from commit ``71ed4cc`` and the redrawn core's from commit ``5f02203``, both on
today's driver.

.. list-table::
   :header-rows: 1

   * - Core
     - Wrong at tt
     - Wrong at ss
     - Bank and tree at tt, data toggling (fJ)
     - Tree inverter (fJ)
   * - first
     - 0 of 36
     - 24 of 36
     - 1048.1
     - 68.6
   * - redrawn
     - 0 of 36
     - 23 of 36
     - 989.6
     - 68.5
   * - wide, on the resized driver (commit ``1886386``)
     - 0 of 36
     - 0 of 36
     - 1107.7
     - 99.9

Of the redrawn bank's 989.6 fJ the driver spends 499.6 fJ, sized as it is for
the first core's clock load. The wide core on the resized driver keeps every
sample at ss, and its driver spends 559.3 fJ of the 1107.7 fJ. These figures
are not judged here; signoff's ``ckdrv`` bench judges the same circuit.

Single-event strikes
~~~~~~~~~~~~~~~~~~~~

``benches/seu.py`` is the ``seu`` bench that signoff runs on its extracted
``swb_dice_1`` at tt and ss. It copies the netlist with two current sources on
each of the eight storage nodes and the four write-driver outputs, one from the
node to VGND and one from VPWR into it, and runs every case in one ngspice
process. A case writes the bit with ordinary clock edges, then strikes one node
away from the value it holds with a double-exponential current (5 ps rise,
50 ps fall). It reads Q 1.5 ns later and the struck latch's four storage nodes
4 ns later, and counts an upset where Q or any of those nodes is wrong.

.. list-table::
   :header-rows: 1

   * - Choice
     - Values
   * - struck node
     - ma, mb, mc, md, sa, sb, sc, sd, wmb, wmd, wsb, wsd
   * - stored bit
     - 0 and 1
   * - time of the strike
     - 30 ps before the struck latch closes, or 0.55 ns after it closed
   * - charge
     - 100 fC and 1 pC
   * - clock after the strike
     - CKP held high for a master node, held low for a slave node

That makes 96 cases at each corner. The bench stops with an error where CKP
moves before the reads, where a strike leaves its node short of VDD/2 (a
current that does not reach its node), or where Q is within 10 % of VDD/2 at
the read. A storage node counts as held only where it lies past VDD/2 on its
own side by a tenth of VDD. The nodes are read later than Q because the core
takes time to recover from the worst strike: with 1 pC on ma holding 1, 30 ps
before the master closes at ss, ma is still at 0.80 V and md at 0.47 V 1.5 ns
later, and ma is back at 90 % of VDD after 2.0 ns. Q stays right throughout. It prints ``upsets``, ``cases`` and ``q_glitch_ps``, the longest time
Q spends past VDD/2 on the wrong side after a storage-node strike.
``tests/test_seu_bench.py`` integrates the pulse into an ammeter at the
bench's time step, 100 fC within 1 %, and strikes ma holding 1 on the extracted
core to see it pulled below VDD/2 with CKP held.

``signoff run signoff/swathbank.toml`` at commit ``5ece9bf`` gives

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
   * - ``dice_seu_upsets``
     - 0 cases
     - 0
     - 0
   * - ``dice_seu_cases``
     - at least 64
     - 96
     - 96
   * - ``dice_seu_glitch``
     - 0 ps
     - 0
     - 0

Two deliberate test bugs under ``tests/faults/`` each tie one ring device's
gate to VGND in a copy of the schematic and of the layout generator, so that the
copy still passes LVS, and signoff's faults check rebuilds the core's layout and
runs the row ``dice_seu_upsets`` on it. At commit ``5ece9bf`` cutting XMAN, which
pulls master a down, gives 24 upsets at tt and at ss, every strike on a master
node or writer with a stored 0, since ma is then held by nothing once it is
struck or written high. Cutting XSCN, which pulls slave c down, gives 24 upsets
at both corners as well, every slave strike with a stored 0, which flips the
whole slave.

The bench read only Q until commit ``b233dd3``. With minimum writers, cutting
XSCN gave 12 upsets at tt and at ss, and cutting XMAN none at tt and 10 at ss,
where Q followed the slave's writers (commit ``5010038``). With the writers
0.65 um wide, cutting XMAN no longer moved Q at either corner: the struck ma
stays high, but only the slave writer on ma sees it, and the C-element holds Q.
Reading the struck latch's nodes shows the lost hardening directly.

``make seu-study`` runs ``benches/seu_study.py`` at tt. It takes ``dfxtp_1``
from the kit's netlist into its run folder, strikes each of its four latch
nodes away from the value it holds with the clock held as above, and halves the
charge twelve times below 1 pC to find the least that flips Q. The same search
strikes both master writer outputs of the extracted core, wmb and wmd, with
equal charges 30 ps before the master closes (review R17). At commit
``071a188`` it gives

.. list-table::
   :header-rows: 1

   * - Target
     - Bit 0 (fC)
     - Bit 1 (fC)
   * - ``dfxtp_1`` master, a_466_413#
     - 6.6
     - 11.7
   * - ``dfxtp_1`` master, a_634_159#
     - 29.8
     - 18.8
   * - ``dfxtp_1`` slave, a_891_413#
     - 12.2
     - 6.6
   * - ``dfxtp_1`` slave, a_1059_315#
     - 21.2
     - 29.3
   * - ``swb_dice_1``, wmb and wmd together
     - 21.0
     - 37.1

The kit's flop flips at 6.6 fC at its weakest nodes, where the DICE core keeps
its bit under 1 pC on any one node. A charge collected on both master writers
just before the master closes writes b and d wrong together, and 21 fC does so.
That is why the writers count as a pair in the separation report. The master's
writers stand 2.94 um apart in the redrawn core and 2.843 um apart in the wide
core. ``tests/test_seu_study.py`` checks the
bisection at one point with a second simulation: one strike 15 % above
dfxtp_1's 6.6 fC flips it, and one 15 % below does not.

Six schematic cores on the driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make dice-bench`` at commit ``ea963a8`` runs ``benches/dice_bank.py``: six
cores on the drawn ``swb_ckdrv_1`` at 1 GHz, schematic level, with the drain and
source areas and perimeters of every core and driver device taken from the
layout generators. There is no wiring capacitance. CLK comes from the reference
tree inverter on a supply of its own, and the driver has its own supply too. The
tree inverter inverts, so CLK rises on the source's falling edge. Data changes
0.3 ns after each source edge that makes CLK rise, which is how review R11 and
R16 read the reference bench, and each Q (2 fF) is read 20 ps before the next
such edge, in six cycles for each bit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (1.80 V, 25 C)
     - ss (1.60 V, 100 C)
   * - wrong samples
     - 0 of 36
     - 0 of 36
   * - driver energy per cycle, data toggling (fJ)
     - 234.0
     - 183.9
   * - bank energy per cycle, data toggling (fJ)
     - 474.7
     - 377.8
   * - tree inverter energy per cycle (fJ)
     - 60.7
     - 47.2
   * - bank energy per cycle, data held (fJ)
     - 234.5
     - 185.4
   * - source edge to CLK rising, tree inverter (ps)
     - 77.7
     - 99.1
   * - CLK rising to the masters closed, 50 % (ps)
     - 111.0
     - 169.8
   * - CLK rising to the masters closed, in full (ps)
     - 136.4
     - 205.3
   * - CKP after CKN at 50 %, CLK rising / falling (ps)
     - 58.1 / 115.3
     - 86.1 / 172.0

The bank energy counts the driver and the six cores, and data toggles four bits
a cycle. With the tree inverter the schematic bank spends 535.5 fJ per cycle at
tt. The extracted bank on the same driver spends 1048.1 fJ, and at ss it reads
24 samples wrong where the schematic reads none (see the driver's section
above).

"Closed at 50 %" is the later of CKN falling and CKP rising through half the
supply, and "in full" is CKN below 10 % and CKP above 90 %. The master is fully
closed only when CKP rises, so the CKP lag of the driver counts in the R16
budget.

``tests/test_dice_bank.py`` checks the bench's energy once against a hand
calculation. With the cores replaced by fixed capacitors on CKN and CKP and a
supply resistor, and the driver by ideal switches, the driver's energy per cycle
must equal C V^2 of the two phases and the cores' V^2/R, within a few per cent.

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

End cap ``swb_endcap_1``
------------------------

The end cap is a two-site row cell, 0.92 by 2.72 um (2.50 um2), drawn by
``swathbank/cells/endcap.py``. A substrate tap in the bottom half ties to VGND
and an N-well tap in the top half to VPWR, each through its licons and li1 to
its rail. Its implants end in the same bands as a row cell's, so that it abuts
the cores, the driver and the kit's cells in either flip.

.. list-table::
   :header-rows: 1

   * - Layer
     - x (um)
     - y (um)
   * - substrate tap
     - 0.145 to 0.775
     - 0.315 to 0.850
   * - N-well tap
     - 0.145 to 0.775
     - 1.520 to 2.405
   * - nsdm
     - whole width
     - -0.19 to 0.19 and 1.395 to 2.53
   * - psdm
     - whole width
     - 0.19 to 0.975 and 2.53 to 2.91

Its schematic has no device, and its Liberty gives only its area and supplies.
signoff takes it as the tap of the library (``tap`` in ``[library]``), so the
drawn checks place it between row cells. It closes both ends of every row of the
bank and is the tap and end cap of the routed block. signoff's ``original``
check does not compare cells without devices, so it says nothing of the end
cap. Its taps are drawn from our rules alone and come within 5 nm of the kit's
``tap_2`` on each edge, since both follow the same implant bands.

Bank ``swb_bank6``
------------------

``make bank`` runs ``swathbank/tiler.py``, which stacks the bank from the cells'
layouts in seven rows, bits 0 to 2 at the bottom, the driver's row in the middle
and bits 3 to 5 above. Alternate rows are flipped in y so that neighbours share
their rails, and an end cap closes both ends of every row, fourteen in all. The
driver is two sites narrower than a core, so its row ends 1.38 um short of the
others.

The CKN and CKP lines are met2 lines 0.14 um wide over the whole stack at the
cores' pin x, 0.46 um apart. The CKN line runs over each core's CKN pin and the
CKP line drops a via onto each core's CKP pad. In the driver's row a met1 strap
over each output's li1 band joins them: CKN's rises to met2 and runs about 10 um
to its line, and CKP's runs under the CKN line to its own. The CKP line lies
0.23 um past the driver's right edge, so its strap ends over the end cap there,
whose metal the tiler checks for spacing. The tiler reads the cores' pins from
their layout and stops where a line would miss one. The same instance list
writes the bank's schematic, a netlist of cell instances in
``build/bank/swb_bank6.spice``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Where
   * - CLK
     - met1
     - pad over the driver's CLK input
   * - D0 to D5
     - met2
     - each core's D pin
   * - Q0 to Q5
     - met1
     - each core's Q strap
   * - VPWR, VGND
     - met1
     - the rails, four pieces each, which the level above joins

At commit ``3745a6c`` the bank is 18.86 by 19.04 um inside its outline:

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - Height (um)
     - Area (um2)
   * - ``swb_bank6``, one driver, six cores, fourteen end caps
     - 18.86
     - 19.04
     - 359.1
   * - six kit ``dfxtp_1``, cells only
     -
     -
     - 120.1

The bank is 3.0 times the kit's six flip-flops, which have no clock driver and
no taps. Its cells alone are 355.3 um2, 277.8 um2 of it in the cores, and the
driver's short row leaves 3.8 um2 empty. signoff's area figure for the block,
375.6 um2, is the bounding box with the N-well overhang and the rails.
``signoff extract`` puts 192.6 fF of wiring on the whole bank.

The bank is also a library cell with ``row = false`` and its own Liberty at tt
and ss, characterised on its extracted netlist with its own driver, so that its
setup and hold carry the real lag of CKP behind CKN (review R9). CLK is the
clock, and the six bits are an ``ff_bank`` over the bundles D and Q. The
characteriser drives every D from one source and loads every Q alike, so one
transient gives all six bits. Each published delay and transition is the
slowest bit's, and the setup and hold searches pass only when all six bits
capture. Its grid is smaller than the cells': three CLK transitions (20 ps,
0.2 ns and 1 ns) by three loads (0.5, 4 and 20 fF), and two by two transitions
for the constraints, searched to 1 ps as the core's are. After each rising CLK
edge the table waits 3 ns and 0.3 ns more for each fF of Q's load, 9 ns at
20 fF, so that the energy window holds the whole of six Q edges at ss, and the
writer stops where a Q window ends with more than 1 uA still flowing. At the
first entry, from the Liberty of commit ``5d04ac8``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - CLK to Q, Q rising, Q falling (ps)
     - 298.9, 307.4
     - 487.1, 512.1
   * - setup, D rising, D falling (ps)
     - 172.6, 172.1
     - 305.3, 299.2
   * - hold, D rising, D falling (ps)
     - -36.8, -63.1
     - -62.6, -99.4
   * - CLK capacitance (fF)
     - 29.1
     - 28.6
   * - D capacitance (fF)
     - 6.3
     - 6.2
   * - Q max_capacitance (fF)
     - 20.0
     - 16.9
   * - CLK energy, rising and falling edge, data held (fJ)
     - 265.4, 360.1
     - 212.1, 285.3
   * - Q energy of one bit, rising and falling, beyond its load (fJ)
     - 42.9, 39.4
     - 34.1, 31.5

Against CLK the bank's setup at ss is 305.3 ps, since CKP reaches the cores a
driver delay after CLK, and it fits in a 500 ps phase where the core's own setup
against CKP does not. The six bits' Q falls spread over up to 17.3 ps at ss and
10.1 ps at tt, at the largest load, with bit 2 the slowest, so the published
table is up to 1.9 % slow for the other bits. The spec row ``bank6_q_skew`` (at
most 5 ps) judges the spread with CLK from the reference tree inverter (see
"Clock tree of the bank" below).

At commit ``3745a6c``, ``signoff run signoff/swathbank.toml`` passes drc,
abutment, lvs, pex, lef, original, logic, liberty and arcs for
``swb_endcap_1`` and ``swb_bank6``. The bank is the costliest part of the
library to characterise and to sign off. ``.ci/run`` on two cores spent 1204 s
on the characterisation alone at commit ``ed37abe``, and the whole CI run of
commit ``4069075``, before the bank, took 880 s.

Bank at tt and ss
~~~~~~~~~~~~~~~~~

The bank's own rows are judged by three benches on the extracted ``swb_bank6``
with its own driver, each described in the subsections below. The table holds
their figures. ``refbench`` comes from ``signoff sim signoff/swathbank.toml
refbench --corner tt`` and ``--corner ss --samples 0`` at commit ``ab942f2``,
``clocktree`` from ``signoff sim signoff/swathbank.toml clocktree`` at commit
``6a5cc52``, and the pulse width from ``benches/min_pulse.py`` on the Liberty
of commit ``5d04ac8``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - tt
     - ss
   * - wrong bits of 36
     - ``bank6_wrong_bits``, 0
     - 0
     - 24
   * - wrong bits over ten mismatch samples
     - ``bank6_wrong_bits_mismatch``, 0
     - 0 in every sample
     -
   * - least Q margin (ps)
     - ``bank6_q_margin``, at least 200
     - 438.9
     - -116.8
   * - energy per cycle (fJ)
     - ``bank6_energy``, at most 560 at tt
     - 1146.2
     - 907.7
   * - clock energy per cycle, data held (fJ)
     - none
     - 699.8
     - 548.0
   * - Q skew (ps)
     - ``bank6_q_skew``, at most 5
     - 9.3
     - 41.1
   * - balance of CKN and CKP (%)
     - ``bank6_balance``, at most 15
     - 16.8
     - 9.0
   * - R16 sum, tree, closing and hold (ps)
     - none for the bank (``ckdrv_sum`` holds six cores to 300 at ss)
     - 117.2
     - 154.7
   * - published CLK high pulse at the tree's transition (ps)
     - ``bank6_min_high_ss``, at most 300 at ss
     - 253.0
     - 407.2

Only the samples and the mismatch rows pass. At ss every read whose bit
changes finds Q late, which also sets the negative margin, and the bank needs
407 ps of CLK high pulse where the tree gives 421 ps. The energy is twice the
bound at tt, and the clock alone, with every data input held, spends more than
the bound. These rows stay on ``signoff/pending`` with their figures until the
core's third drawing (step 5 of the plan).

Reference bench on the bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/refbench.py`` is signoff's ``refbench`` bench. It runs the reference
stimulus of ``benches/dice_bank.py`` on the extracted ``swb_bank6``, whose
driver and cores share VPWR, with the tree inverter on a supply of its own.
The data changes and the reads are timed from the clock source's edges, so the
tree inverter's delay counts against the bank (review R16). ngspice writes the
waveforms of the run with toggling data and of the run with held data, and the
bench reads them in Python.

A read is right when Q lies within 10 % of VDD of its expected rail, so a read
on a moving Q is wrong even past VDD/2. A sample's margin is the time from Q's
last crossing of VDD/2 toward its value, within the period before the read, to
the read. A Q still on the wrong side at the read gives a negative margin from
its first crossing after the read, or minus one period if it does not cross
within one. A bit that keeps its value and whose Q stays put has no margin,
while a held Q that glitches through VDD/2 is counted from its return. The
energies are those of the bank and tree supplies over the five-cycle window,
per cycle.

Clock tree of the bank
~~~~~~~~~~~~~~~~~~~~~~

``benches/clocktree.py`` is signoff's ``clocktree`` bench on the extracted bank.
CLK comes from the reference tree inverter on an ideal 1 GHz source, as in
``benches/dice_bank.py``, and each Q carries 2 fF. After two settling cycles
every D rises together, and two cycles later every D falls together, so that
all six bits make the same transition at the same edge. We leave a quiet cycle
between the two because at ss Q is still short of its rail when the next edge
comes. The skew is the spread, slowest bit less fastest, of CLK to Q at 50 %.
It is taken once for Q rising and once for Q falling, and ``q_skew_ps`` is the
worse of the two. The balance is the rise and fall mismatch over their mean of
the 10 to 90 % edges of CKN and CKP in the same two cycles, and
``balance_pct`` is the worst phase and cycle. The bench then searches the R16
sum as ``benches/ckdrv.sp`` does, at a 2 ns period with eight bisection steps
below 600 ps, so that the two benches' figures can stand side by side.

signoff extracts the bank with capacitors only, so CKN and CKP are one node
each. The driver's outputs and every core's pins are the same node, and the
bench reads the balance there once for both. The met2 lines therefore add no
delay in the netlist, and we estimate theirs by hand from the tiler's geometry.
A 0.14 um met2 line of 0.125 ohm per square (the kit's Magic extraction rules)
has 2.43 ohm and, over met1, 0.42 fF per 2.72 um row. With 10.4 fF on each
core's pin, from the core's Liberty, the farthest core on either side of the
driver's row trails the nearest by 0.08 ps (Elmore). The via onto each core's CKP pad, 4.5 ohm, is the
same for every core and drops out.

``signoff sim signoff/swathbank.toml clocktree --corner tt`` and
``--corner ss`` at commit ``6a5cc52`` give

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (1.80 V, 25 C)
     - ss (1.60 V, 100 C)
   * - CLK to Q rising, Q0 to Q5 (ps)
     - 418.1, 418.4, 419.8, 418.6, 418.4, 419.3
     - 698.3, 699.4, 704.3, 700.0, 699.4, 700.1
   * - CLK to Q falling, Q0 to Q5 (ps)
     - 389.9, 390.4, 399.2, 391.0, 390.4, 393.0
     - 807.8, 805.3, 838.8, 812.4, 805.4, 846.4
   * - spread, Q rising and Q falling (ps)
     - 1.7, 9.3
     - 5.9, 41.1
   * - Elmore spread of the met2 lines, by hand (ps)
     - 0.08
     - 0.08
   * - CKN rise, fall, 10 to 90 %, slower cycle (ps)
     - 117.0, 116.4
     - 164.6, 180.0
   * - CKP rise, fall, 10 to 90 %, slower cycle (ps)
     - 95.6, 81.4
     - 132.5, 123.6
   * - balance of CKN, CKP, worst cycle (%)
     - 6.4, 16.8
     - 9.0, 7.0
   * - source edge to CLK rising, tree inverter (ps)
     - 122.8
     - 158.8
   * - CLK rising to masters closed, 50 % (ps)
     - 182.8
     - 278.7
   * - hold time after the masters closed (ps)
     - -188.5
     - -282.7
   * - R16 sum (ps)
     - 117.2
     - 154.7

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - ``bank6_q_skew``, tt and ss
     - 5 ps
     - 41.1 ps, on ``signoff/pending``
   * - ``bank6_balance``, tt and ss
     - 15 %
     - 16.8 % at tt, 9.0 % at ss, on ``signoff/pending``

The driver bench on six extracted cores without the tiler's lines
(``signoff sim signoff/swathbank.toml ckdrv``, same commit) gives a tree of
121.9 ps, 180.1 ps to the masters closed and an R16 sum of 117.2 ps at tt, and
155.7 ps, 271.5 ps and 145.3 ps at ss. At ss the lines and the tiled
neighbours thus add 3 ps to the tree, 7 ps to the closing and two search steps
(9.4 ps) to the sum, which stays at about half its 300 ps budget.

Where the skew comes from
^^^^^^^^^^^^^^^^^^^^^^^^^

The lines do not cause the skew, since they are one node in the netlist and
0.08 ps by hand. Nor does the row flip, since the flipped bits 1 and 4 match
bits 0 and 3, nor Q's route, since every Q pin is the core's own strap with
0.42 to 0.44 fF of wiring. What differs from core to core is what lies beyond
each core's top and bottom edge. Rows meet top to top and bottom to bottom, and
each core's slave node d (sd) runs along its top edge. Bits 0 and 1 face each
other there, and so do bits 3 and 4. Bit 2 faces the driver's row, whose CKN
wiring adds 0.24 fF to its sd beyond the lone core's coupling to CKN, and
bit 3's master node c gains 0.18 fF to CKN at its bottom edge. Bit 5's top
edge is the edge of the stack.

``make clocktree-causes`` (``benches/clocktree_causes.py``) runs the bench's
deck on the extracted bank as it is, then with each core's coupling to CKN and
CKP scaled back to the lone core's, then also with every capacitor between two
cores' nets split into one to ground on each side. At commit ``6a5cc52``:

.. list-table::
   :header-rows: 1

   * - CLK to Q falling, Q0 to Q5 (ps)
     - as extracted
     - clock coupling of a lone core
     - and no coupling between cores
   * - tt
     - 389.9, 390.4, 399.2, 391.0, 390.4, 393.0
     - 386.9, 386.7, 387.9, 387.2, 386.7, 391.1
     - 393.1, 393.3, 388.5, 393.4, 393.3, 391.7
   * - ss
     - 807.8, 805.3, 838.8, 812.4, 805.4, 846.4
     - 784.6, 776.5, 789.9, 783.6, 776.6, 831.8
     - 854.1, 858.7, 804.7, 852.8, 858.7, 842.8

With the lone core's clock coupling, bit 2 comes back in line with the others,
so its lag is the driver row's CKN wiring beside it. Bit 5 stays late, and it
is the other four bits that move once the coupling between cores goes to
ground, by 69 to 82 ps at ss against 11 ps for bit 5. In a shared transition a
neighbour's sd moves the same way and carries part of the node's load, which
bits 2 and 5 lack. The figures are this large at ss because Q falls about
0.8 ns after CLK there. Review R28 found that the tree's short CLK pulse at ss
leaves the slave only partly written when it closes, and we take the rest of
the fall to be the slave ring regenerating, where a few tenths of a femtofarad
on sd move Q by tens of picoseconds. The rising Q spreads less, 5.9 ps at ss,
and we have not looked into why. We expect opposite transitions in neighbouring
bits to turn the same coupling against the middle bits, so that a real data
pattern may spread further, but the bench does not run one. No change was made
to the layout for these figures.

Balance of the phases
^^^^^^^^^^^^^^^^^^^^^

CKN stays within 10 % at both corners. CKP at tt rises in 95.6 ps in the cycle
where all six bits are written to 1, against 82.7 ps in the cycle where all
six are written to 0, while it falls in 81 ps in both. The imbalance of that
one cycle, 16.8 %, misses the 15 % row, and the other cycle's is 1.6 %. The
driver bench's data words change four bits at a time in both directions and
it reads 10.2 % on CKP at tt. We take the slower rise to be the charge that
the slaves' clocked devices draw from CKP as all six slaves flip the same way,
and have not separated it further.

Checks of the clock-tree bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``tests/test_clocktree.py`` runs the bench's deck on the ideal cells of the
driver bench's test. It compares the 10 to 90 % edges with ln 9 RC, the
balance with the 2 to 1 ratio of the resistors (66.7 %), the closing and CLK to
Q with ln 2 RC of CKN plus that of CKP, and the R16 sum with the tree delay
plus ln 2 RC of CKN within one search step. It then builds a ``swb_bank6`` of
the extracted driver and six extracted cores on an RC ladder of 150 ohm and
1 fF pieces on both lines, with core 0 nearest the driver and core 5 farthest.
Their Elmore delays differ by 15 R (C_pin + C), 25.7 ps with the Liberty's
10.4 fF pin. The bench reads 31.3 ps for Q falling and 29.5 ps for Q rising,
with every bit's delay growing along the ladder. That is about a fifth over the
Elmore figure, which we put down to the far cores' slower clock edges, and the
test accepts 30 % either way.

Strikes on the clock nets
~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/seu_bank.py`` is the ``seu_bank`` bench that signoff runs on its
extracted ``swb_bank6`` at tt and ss (review R3). It adds four current sources
inside the bank, one from VPWR into each of CKN and CKP (a 0-to-1 strike) and
one from each net to VGND (a 1-to-0 strike), with the pulse of the core's SEU
bench (5 ps rise, 50 ps fall) at 100 fC and 1 pC. CLK comes from the reference
tree inverter on an ideal source, as in the driver bench. The bank first
captures 101000 (D0 first) on a rising CLK edge, and 0.3 ns later every D
moves to the complement of its bit, so that a latch opened by the strike shows
at Q. CLK then either stays high, which keeps the masters opaque, or falls once
0.5 ns after the capture and stays low, which keeps the slaves opaque. The
strike comes 1 ns after the last CLK edge, and every Q is read 1.5 ns after the
strike with no further edge (review R14). All cases run in one ngspice process.

A strike only makes sense against the level that its net holds, so each phase
has one case per net and charge.

.. list-table::
   :header-rows: 1

   * - CLK
     - Opaque latches
     - CKN
     - CKP
   * - high
     - masters
     - low, struck 0-to-1
     - high, struck 1-to-0
   * - low
     - slaves
     - high, struck 1-to-0
     - low, struck 0-to-1

The other eight combinations would drive a net toward the rail it already sits
at, where an ideal current source only pushes it past the rail. The bench skips
them and prints each as skipped, so ``cases`` counts the eight that ran.
``upsets`` counts the cases with at least one wrong bit and ``wrong_bits`` the
wrong bits over all cases. The bench stops with an error where CLK is not past
90 % or 10 % of VDD on its held side at the strike and at the read, where Q is
within 10 % of VDD/2 at the read, or where a strike moves its net less than a
tenth of VDD from its level, which would mean that it did not land. It does not
ask the net to cross VDD/2, because no 100 fC strike does.

``signoff sim signoff/swathbank.toml seu_bank --corner tt`` and ``--corner ss``
at commit ``83d5364`` give the following. The time is how long the struck net
stayed past VDD/2 on the wrong side, and the peak is its furthest excursion.

.. list-table::
   :header-rows: 1

   * - Strike
     - Peak, tt (V)
     - Past VDD/2, tt (ps)
     - Peak, ss (V)
     - Past VDD/2, ss (ps)
     - Wrong bits, tt and ss
   * - CKN 0-to-1, 100 fC, CLK high
     - 0.30
     - 0
     - 0.44
     - 0
     - none
   * - CKN 0-to-1, 1 pC, CLK high
     - 3.04
     - 245.6
     - 2.79
     - 315.9
     - Q1, Q3, Q4, Q5
   * - CKN 1-to-0, 100 fC, CLK low
     - 1.42
     - 0
     - 1.13
     - 0
     - none
   * - CKN 1-to-0, 1 pC, CLK low
     - -1.31
     - 241.9
     - -1.25
     - 301.4
     - Q0, Q2
   * - CKP 0-to-1, 100 fC, CLK low
     - 0.31
     - 0
     - 0.45
     - 0
     - none
   * - CKP 0-to-1, 1 pC, CLK low
     - 3.01
     - 245.6
     - 2.74
     - 310.8
     - Q1, Q3, Q4, Q5
   * - CKP 1-to-0, 100 fC, CLK high
     - 1.46
     - 0
     - 1.17
     - 0
     - none
   * - CKP 1-to-0, 1 pC, CLK high
     - -1.29
     - 226.9
     - -1.24
     - 281.0
     - Q0, Q2

That is 4 upsets and 12 wrong bits in 8 cases at each corner, against the
stretch row ``bank6_clock_strike`` (0 upsets at tt), which stays open.
``signoff run signoff/swathbank.toml --only spec`` only notes a missed stretch
row and fails no item under it, so its row in ``signoff/pending`` has the
project's own key ``stretch:spec:bank6_clock_strike``. The resized driver holds its nets against 100 fC, which
moves them by at most 0.45 V, so review R3's 230 ps past VDD/2 at 100 fC does
not occur. Every 1 pC strike upsets the bank, but only in one direction. A
0-to-1 strike flipped the four bits that held 0 and a 1-to-0 strike the two
that held 1. The struck net turns on one device of each transmission gate of
the opaque latches and cuts the keeper half on b and d that opposes that
device. Take CKN struck 0-to-1 with CLK high. The masters' n-devices open and
their p-keepers on b and d are cut, so the writers can pull b and d low, which
stores a 1, while the n-keepers still hold b and d low against a writer that
drives them high. A 0-to-1 strike can therefore only write 1s, and a 1-to-0
strike only 0s, into every bit whose D differs from its Q.

The pulse is an ideal current, so nothing stops it driving a net 1.2 V past a
rail, where on silicon the struck junction would itself conduct. The 1 pC times
are therefore likely on the long side.

``tests/test_seu_bank.py`` checks the strike against a hand estimate. It cuts
the driver's CKN stage from the extracted bank, holds CKN at 0 V through 1 GOhm
and strikes it 0-to-1 with 100 fC while CLK is high. By hand the net carries
36.9 fF of extracted capacitors and 39.6 fF of gate oxide and overlap on its 48
gates (the kit's tt values, every gate in strong inversion), so 100 fC lifts it
by 1.31 V at most. ngspice steps it by 1.62 V, since part of the gate
capacitance is missing below threshold, and the test takes 1 to 1.5 times the
hand figure, which fails a charge or a capacitance off by 2. The test also
reads the committed log of the tt run, ``tests/cases/seu_bank_tt.out``, and gets
the figures above.

Liberty views
-------------

The cells and the bank have Liberty at the two corners of the specification,
``lib/swathbank__tt_025C_1v80.lib`` and ``lib/swathbank__ss_100C_1v60.lib``.
The library is characterised at these two corners only, tt at 1.8 V and 25 C
and ss at 1.6 V and 100 C. At the slow process a cold die is slower, and the
bank fails the reference bench at 1 GHz at ss, 1.6 V and -40 C, so the ss files
do not bound operation below 100 C.
``make lib`` writes them with ``swathbank/liberty/characterise.py``, which runs
ngspice on the netlists that ``signoff extract`` writes, with the kit's combined
models. Every figure in this section comes from the Liberty of commit
``5d04ac8``, and ``make compare`` and ``make midpoints`` at that commit print
the tables below.

How the figures are measured
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each table, and each set of searches for one D edge and one lag, is one ngspice
process with a ``.control`` loop, so the models load once per table (review
R5). The runs share a pool as large as the cores the process may use, one
thread and one run folder each. ngspice's largest step is 1 ps in the driver's
tables, whose CKN edge takes only 7 ps from 20 % to 80 % at the first entry,
and 5 ps in the core's and the bank's tables and in every search.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - delay, transition
     - 50 % to 50 %, and 20 % to 80 % as in the kit's libraries, from a
       straight input ramp. Ten input transitions from 10 ps to 1.5 ns by
       eight loads. The core's CKN is CKP's exact complement here.
   * - setup, hold
     - Bisection of D's 50 % time against CKP's, from the top of a bracket
       that must pass, halved until it is 1 ps wide or less. The passing end
       is published, so it lies at most 1 ps above the cell's own figure. A
       trial passes when Q holds the new value at its nominal delay plus
       10 %. Three CKP by three D transitions, each searched with CKN leading
       CKP by no lag and by the driver's smallest and largest lag at that
       corner (review R13). The worst of the three is published. Q carries
       2 fF in every search, and the published setup, hold and pulse widths
       are for that load and were not searched at any other.
   * - capacitance
     - Charge from the pin's source over the swing, at an 80 ps input
       transition. CKN and CKP are driven together.
   * - internal energy
     - Energy from VPWR over the edge, less the settled current and the
       load's C V^2 where the edge charges it. The driver's energy for one
       CLK edge is shared evenly by CKN and CKP. A Q edge loses the energy of
       the same clock edge with Q held, which the CKP pin carries.
   * - leakage
     - DC operating point in each state, from every source. The core's latches
       are set by ``.nodeset`` on their eight storage nodes.
   * - max_capacitance
     - The driver's largest allowed loads from the lag range above. Q's is the
       load at which its slower transition reaches 1.5 ns at a 1.5 ns clock
       transition.

The core beside the kit's flip-flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both libraries' first table entry is a 10 ps input transition and a 0.5 fF
load, and their constraint tables start at 10 ps on both pins, so the figures
below are read there without interpolation. The core's clock is CKP. The kit's
``sky130_fd_sc_hd__dfxtp_1`` comes from its own ``tt_025C_1v80`` and
``ss_100C_1v60`` libraries. The figures are from ``make compare`` at commit
``5d04ac8``, on the wide core and the resized driver.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``swb_dice_1`` tt
     - ``dfxtp_1`` tt
     - ``swb_dice_1`` ss
     - ``dfxtp_1`` ss
   * - clock to Q, Q rising (ps)
     - 162.0
     - 269.2
     - 286.2
     - 565.7
   * - clock to Q, Q falling (ps)
     - 182.5
     - 265.2
     - 318.7
     - 523.4
   * - setup, D rising (ps)
     - 332.6
     - 50.8
     - 542.1
     - 122.8
   * - setup, D falling (ps)
     - 389.2
     - 103.3
     - 623.5
     - 260.2
   * - hold, D rising (ps)
     - -70.5
     - -28.5
     - -114.2
     - -67.6
   * - hold, D falling (ps)
     - -155.9
     - -46.8
     - -257.1
     - -96.9
   * - D capacitance (fF)
     - 6.4
     - 1.7
     - 6.3
     - 1.6
   * - clock pins of one flip-flop (fF)
     - 20.9
     - 1.8
     - 20.7
     - 1.7
   * - CLK of six bits (fF)
     - 28.7
     - 10.8
     - 28.1
     - 9.9
   * - Q max_capacitance (fF)
     - 20.0
     - 162.1
     - 16.9
     - 102.5

For the clock pins, the core's row is CKN plus CKP, and the kit's is CLK. For
six bits, ours is the CLK pin of ``swb_ckdrv_1`` and the kit's is six CLK pins.
On the first core at commit ``71ed4cc`` the core's clock to Q was 229.4 and
307.9 ps at tt, its setup at ss 637.4 and 792.3 ps, and the slice's CLK pin
19.1 fF at tt. The redrawn core with minimum writers at commit ``0d82a62`` had
194.2 and 246.8 ps clock to Q at tt and a setup at ss of 601.7 and 730.7 ps.

The wide core's clock to Q is shorter than the kit flop's. Its setup is still
five to seven times longer, since a write must turn all four nodes of the
master's ring, two of them through the ring itself, and those storage nodes
carry 2 to 4 fF of wiring. The wider writers took 60 to 105 ps off the setup at
ss, but at 542 to 624 ps it is still longer than the 500 ps clock phase at
1 GHz, so the row ``dice_setup_ss`` (at most 400 ps) stays on
``signoff/pending``. The bank on the driver still captures every sample at ss,
since its data changes 0.3 ns after the clock edge and so has most of a period
to settle. The hold times are negative, and most so for a falling D. Q is the
output of a C-element with two stacked minimum pfets, so it reaches only
16.9 fF at ss against the kit's 102.5 fF. The slice's CLK pin loads the tree
with 28.1 to 28.7 fF, about 2.7 times six kit flops, since it drives the whole
resized driver. The wider transmission gates put 20.9 fF on one flip-flop's
clock pins, against 19.2 fF before.

The leakage figures are not compared with the kit's. Ours are about 100 pW in
every state at both corners, and about half of that is ngspice's default gmin
across each junction, which signoff's arcs check uses too. The kit's ss library
gives 14.7 nW for ``dfxtp_1``.

Lag and the published setup
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the first constraint entry the setup grows with the lag and the hold falls
with it, so the published setup comes from the largest lag and the published
hold from no lag. For a falling D at tt the setup is 291.9 ps with no lag,
373.3 ps at the smallest lag and 389.2 ps at the largest, and the hold is in
the same order -155.9, -180.7 and -184.7 ps.

The spec row ``dice_setup_at_lag`` runs ``benches/setup_at_lag.py`` under
signoff at both corners. It moves D by the published setup before CKP at the
first entry, with CKN leading CKP by the largest lag, and counts the D edges
whose Q misses the pass rule above. Both edges pass at both corners. Its test
moves D 20 ps later at tt and sees the case fail.

Minimum pulse widths
~~~~~~~~~~~~~~~~~~~~

The core and the bank publish the shortest high and low pulse on their clock
pin, CKP and CLK, as the kit's flip-flops do on CLK. Each is a
``min_pulse_width`` timing group on the clock pin, related to the pin itself,
with the high pulse as its rise constraint and the low pulse as its fall
constraint. The tables run over the clock's transition and carry
``violation_delay_degrade_pct : 10``. A width is the time between the pulse's
50 % crossings. Like setup and hold, the widths were searched with 2 fF on Q
and at no other load, and a heavier Q needs a wider clock pulse.

Each table is one ngspice process with one bisection per clock transition on the
extracted netlist. The bracket runs from a pulse of no width to one 1 ns longer
than the clock's ramp, which must pass, and it is halved until it is 1 ps wide
or less. The passing end of the last bracket is published. The high-pulse test
writes the slave. The clock stays low while the master takes D, then rises,
stays high for the trial's width and falls. The low-pulse test writes the master. D
moves while the clock is high, and the clock goes low for the trial's width
before the capturing rise. Each trial writes a 1 and then a 0, after a wide
pulse that stores the first 0. It passes when every Q has its new value by its
clock to Q from the widest pulse plus 10 %, and still holds it when the next
write starts or the run ends. The core's CKN is CKP's exact complement. The bank
writes all six bits at once, and its nominal delay is the slowest bit's. A pulse
narrower than its ramp never reaches the rail. We draw it as a triangle that
turns where its two edges meet, so that its 50 % crossings stay the width apart.

The bank's grid has to reach the reference tree's CLK edges, since a pulse with
slow edges needs more width than one with fast edges (review R34).
``make tree-slew`` at commit ``455ad3e`` drives the extracted bank from the tree
inverter at 1 GHz, with the source, data and Q loads of ``benches/dice_bank.py``:

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK rise, 20 % to 80 % (ps)
     - CLK fall, 80 % to 20 % (ps)
     - CLK high at 50 % (ps)
   * - tt
     - 151.3
     - 67.8
     - 433.4
   * - ss
     - 192.4
     - 100.4
     - 421.4

The bank's pulse grid is therefore 20 ps and 0.2 ns, and the core's 20 ps,
0.2 ns and 0.5 ns. The published widths, from ``make lib`` at commit
``5d04ac8``:

.. list-table::
   :header-rows: 1

   * - Pin and pulse
     - Clock transition
     - tt (ps)
     - ss (ps)
   * - ``swb_dice_1`` CKP high
     - 20 ps, 0.2 ns, 0.5 ns
     - 184.7, 348.3, 603.4
     - 313.8, 468.1, 774.3
   * - ``swb_dice_1`` CKP low
     - 20 ps, 0.2 ns, 0.5 ns
     - 291.6, 325.5, 508.5
     - 475.8, 478.5, 685.7
   * - ``swb_bank6`` CLK high
     - 20 ps, 0.2 ns
     - 234.6, 259.8
     - 399.6, 407.6
   * - ``swb_bank6`` CLK low
     - 20 ps, 0.2 ns
     - 255.3, 290.4
     - 417.8, 423.2

The spec row ``bank6_min_high_ss`` runs ``benches/min_pulse.py``, which reads
the bank's high pulse at the tree's transition from the published table by
linear interpolation, as static timing does. At ss that is 407.2 ps against the
300 ps bound, so the row stays on ``signoff/pending``. The tree's 421.4 ps of
high pulse clears it by only 14 ps. The bench also runs the bank on signoff's
netlist at the published width of the grid point at or above the tree's
transition, which must pass, and 30 % short of it, which must fail. Its test
does the same at tt on ``build/extracted``.

At commit ``5d04ac8``, ``signoff run signoff/swathbank.toml`` passes the
liberty and arcs checks. OpenSTA and Yosys read the pulse groups without a
warning. The arcs check simulates each of the eight pulse tables at its first
entry, a 20 ps edge, and finds the cell working 5 % over the published width and
disturbed 30 % under it. The bank's CLK high pulse at ss, for example, works at
419.6 ps and is disturbed at 279.7 ps.

The characterisation of both corners at commit ``5d04ac8`` took 9758 s of
processor time, user and system time from ``/usr/bin/time -v``, and
23.0 minutes on eight cores. The eight pulse searches took about 1353 s of it,
1175 s in the bank's four and 178 s in the core's four, from each run's wall
time while eight runs shared the eight cores.

With a 0.2 ns edge on CKP the core alone needs 468.1 ps of high pulse at ss,
more than the bank needs with a 0.2 ns edge on CLK. In the bank CKP comes from
the driver, whose own Liberty gives CKP edges of 71 to 99 ps at ss for CLK
edges of 0.16 to 0.32 ns into 45 to 70 fF.

``tests/test_liberty_pulse.py`` runs a trial's pass rule on decks whose outputs
are sources. An output 10 ps inside the 10 % pushout passes and one 10 ps past
it fails, the nominal is the slowest output in either order, and an output that
flips back fails. ``tests/test_tree_slew.py`` runs the tree once more into the
bank's published CLK capacitance at ss as a plain capacitor, and its 203.4 ps
rise lies within 20 % of the 192.4 ps into the extracted bank.

Between grid points
~~~~~~~~~~~~~~~~~~~

``make midpoints`` runs the delay and transition decks again at the log
midpoints of every pair of neighbouring indices, 9 by 7 points a table, and
compares ngspice with the Liberty's bilinear interpolation. An error counts
where it is over 2 ps. The first grid, with eight transitions up to 0.64 ns
and then 1.5 ns, missed 5 % in two tables. CLK to CKN falling at tt was
9.8 % off between 0.64 and 1.5 ns, and CKP's fall transition at ss 5.6 % off
between 0.32 and 0.64 ns. With 0.45 ns and 1.0 ns added, the worst of the 24
tables at commit ``5d04ac8`` is 2.3 %, CLK to CKN falling at tt.

Checks of the characteriser
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signoff's liberty, arcs and logic checks pass on both files, so its fresh
ngspice runs agree with the tables where it simulates them. That is one grid
point a table and the first entry of each constraint, so two studies of ours
look further.

``make recheck`` (``benches/recheck.py``) simulates two entries of the typical
Liberty again at finer steps than the characteriser's. It runs the driver's
first table entry, a 10 ps CLK edge into 1 fF, with a 0.25 ps step. It bisects
the bank's rising-D setup at a 0.5 ns CLK edge and a 20 ps D edge with a 2 ps
step to a bracket of 1.4 ps, and then runs one trial at the published setup,
which must pass. Each figure must lie within 5 % or 2 ps of its published
value. ``tests/test_recheck.py`` runs it at tt on ``build/extracted``. At
commit ``5d04ac8`` it gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Published (ps)
     - Again (ps)
   * - ``swb_ckdrv_1`` CKN rise delay, transition
     - 15.04, 9.15
     - 15.04, 9.13
   * - ``swb_ckdrv_1`` CKN fall delay, transition
     - 14.35, 7.03
     - 14.35, 7.00
   * - ``swb_ckdrv_1`` CKP rise delay, transition
     - 76.14, 18.56
     - 76.13, 18.54
   * - ``swb_ckdrv_1`` CKP fall delay, transition
     - 90.03, 18.45
     - 90.05, 18.43
   * - ``swb_bank6`` setup, D rising
     - 49.69
     - 50.39

The bank's bisection ends between 48.99 and 50.39 ps. The published setup,
searched with a 5 ps step, lies inside that bracket, and the bank works at it
with a 2 ps step.

``make steps`` (``swathbank/liberty/steps.py``) runs the whole
characterisation again with every ngspice step divided by 2.001, about 0.5 ps
in the driver's tables and 2.5 ps elsewhere, and compares each delay, transition,
constraint and pulse-width table entry by entry with the committed Liberty. At
tt, from ``python -m swathbank.liberty.steps --corner tt`` on the Liberty of
``5d04ac8``, no table is past 5 % or 2 ps. The delays and transitions move by
at most 0.20 ps. The bank's setup and hold do not move, and its pulse widths
move by at most 0.65 ps. The core's constraints move by at most 0.70 ps. Its
setup for a rising D at a 0.5 ns CKP edge and a 10 ps D edge is one of those,
and the finer run puts it 0.70 ps later, so the published figure is that much
short, inside the 1 ps of either search's last bracket. The study was not run
at ss, where it takes as long again.

``tests/test_liberty.py`` runs the deck's bisection on a circuit without
devices and checks that it stops once its bracket is no wider than the
resolution and holds the threshold, and that a search that fails at its top,
never fails, or prints a bracket that its trials do not end in is an error.
``tests/test_liberty_figures.py`` compares the CLK capacitance, 28.7 fF at tt,
with its gate area times Cox, 26.5 fF. It also compares the driver's internal
energy per cycle at the first entry, 175.8 fJ, with C V^2 of CLKB and of CKN's
and CKP's own junctions and wiring, 132.2 fJ. Both bounds break at a factor
of 2 either way.

Reference bench as given
------------------------

The reference document, "A 6-bit register bank burns too much clock energy",
describes its own bench in "What the Grader Measures" and "Full specification"
and gives three example banks with the figures that bench measured. ``make
refbench-reference`` runs that bench as the document gives it on the three
banks, so that we can see how close our reading of it comes to the published
figures. No signoff row judges it, and CI does not run it.

``benches/refbench_reference.py`` writes each bank's ``bank6`` from the
document's Examples. The core ``ffcore`` is the kit's
``sky130_fd_sc_hd__dfxtp_1`` without its two clock inverters, with the kit's
internal clock nets renamed CKN and CKP. Its four 0.36 um special nfets are
simulated as ``sky130_fd_pr__nfet_01v8`` at 0.42 um, as the document says. The
script writes the core into each run folder and stops unless exactly 20
devices remain.

CLK comes from one tree inverter (W_N = 1 um, hvt W_P = 2 um, L = 0.15 um)
driven by an ideal 1 GHz source, with the kit's combined models at tt and the
document's 27 C (our other tt figures are at 25 C).
The data words are those of ``benches/dice_bank.py``, each differing from the
one before in four bits. As in our other benches, the data changes 0.3 ns after
the source edge that makes CLK rise, and each q is read 20 ps before the next
such edge (review R16), in six cycles after two settling cycles. The q outputs
are unloaded, since the document names no load. A read counts as right only if
q lies within 10 % of VDD of the expected rail and moves slower than 0.18 V/ns,
the slope that would carry it across that band in one period. The energy is the
charge drawn from the bank supply and from the tree inverter's supply over five
cycles, times 1.8 V, divided by five.

The figures below come from ``make refbench-reference`` at commit ``10740a2``,
which takes about 90 s on one core.

.. list-table::
   :header-rows: 1

   * - Bank
     - Wrong bits, ours
     - Wrong bits, published
     - Energy per cycle, ours (fJ)
     - Energy per cycle, published (fJ)
     - Difference (%)
   * - six private drivers
     - 0
     - 0
     - 229.0
     - 224.1
     - +2.2
   * - one shared driver, L = 0.4 um
     - 23
     - 14
     - 92.6
     - 99.6
     - -7.0
   * - one shared driver, four times the cell size
     - 0
     - 0
     - 204.2
     - 199.2
     - +2.5

The two working banks read every bit right, as published, and spend 2.2 % and
2.5 % more energy. Much of their energy moves with the data. With the data held
at 101000 the same run gives 139.3 fJ and 114.0 fJ, so about 90 fJ of each
figure comes from our four bit changes a cycle. The document does not publish
its data words, and a little less data activity in them would account for the
5 fJ. We have not measured what the document's ngspice 42 and its pinned models
would change against our ngspice 45 and the installed kit.

The bank with the long driver transistors fails on our bench too, but with 23
wrong bits where the document reports 14. Its phases never reach the rails. In
the same run CKN swings between -0.12 V and 1.31 V and CKP between 1.23 V and
1.85 V. With CKP never low, the pfet of the master's input gate stays off, and
its nfet, whose gate reaches only 1.31 V, passes a low but not a high. We read
this as the reason that a 1 on D is captured and a 0 is not. Every q reads 1
once it has captured a 1, so each read that expects a 0 is wrong, except bit 3
in the first sampled cycle, which still holds its initial 0. Our words expect a
0 in 24 of the 36 reads, which gives 23. The count thus depends on the words
alone, and the document's 14 would fit words with about 14 zeros in their
reads, which we cannot check.

Its energy is 7.0 % under the published figure. With the data held it spends
50.1 fJ, so our data moves 42.5 fJ of it, about 10.6 fJ for each bit change.
Words with about 0.7 more bit changes a cycle than ours would make up the
difference. As for the other two banks, this is our reading and not a
measurement of the document's words.

``tests/test_refbench_reference.py`` reads the committed output of these runs
in ``tests/cases/`` and checks the read rule just inside and just outside the
band for both rails and both slopes. It also checks the energy against a hand
calculation. A copy of the deck with a small stand-in bank and a 100 fF
capacitor that is charged from the bank supply and emptied to ground once a
cycle must spend C V^2 = 324.0 fJ more per cycle than without it, within 2 %.
At commit ``158092f`` it spends 324.2 fJ more.

Routed block
------------

``make routed`` places and routes ``swb_routed``, one ``swb_ckdrv_1`` driving
CKN and CKP of six ``swb_dice_1``, with OpenROAD-flow-scripts on a copy of the
sky130hd platform. The netlist is ``flow/routed/swb_routed.v`` and goes in as
written, without synthesis. CKN and CKP are marked dont_touch and are skipped by
clock tree synthesis, so they reach the cores from the driver alone. Our end
cap ``swb_endcap_1`` is both the tap and the end cap of every row, through
``flow/routed/tapcell.tcl`` and an override of the platform's tap cell name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die area (um2)
     - 1765.7
   * - core area (um2)
     - 1506.4
   * - cells
     - 1 driver, 6 cores, 44 end caps, 4 output buffers
   * - utilisation of the core area
     - 30.6 %
   * - clock period in the constraints (ns)
     - 1.5
   * - worst setup and hold slack at tt (ns)
     - 0.25 and 0.08
   * - ORFS wall time with two threads, other runs sharing the machine (s)
     - 183

These figures come from ``make routed`` at commit ``0ffc6d2``, with the wide
core, the resized driver, our end cap and the platform's own power grid. No cell
layout changed up to commit ``3745a6c``, where ``signoff run
signoff/swathbank.toml`` passes routed, which finds
the three row cells as now drawn, Magic and KLayout DRC clean and LVS matching
with every transistor's body tied through the end caps. At commit ``5ece9bf``,
with the kit's ``tapvpwrvgnd_1`` as the tap (16 of them), the same die held the
block at 24.6 % with 0.26 ns of setup slack and 0.07 ns of hold slack. At
commit ``0d82a62``,
on the redrawn core with minimum writers, the die was 1647.1 um2 at 26.8 %
utilisation with 0.27 ns of setup slack and 0.10 ns of hold slack. At commit
``b68d286``, with the first core and a supply ring around the core area, the die
was 2202.4 um2 at 40.1 % utilisation, with 0.156 ns of setup slack and 0.145 ns
of hold slack.

Two changes to the core were needed before the router could finish. OpenROAD's
detailed router found no access point on CKP, whose met2 next to its met1 pad
was written to the LEF as an obstruction, and none on D, whose met1 pad sits
beside a storage node's pad. Since commit ``e0b14d4`` D is a pin on its met2
only, and CKP on its met1 pad and its met2. A third came with the wide core at
commit ``5ece9bf``, which puts both clock pins on the platform's met2 tracks
(the core's section above).

The first core also routed met2 over its rails. The platform's power grid drops
via stacks from the met1 rails to met4 straps and does not look at a cell's
obstructions, so straps over the cores shorted storage nodes to the supplies,
which LVS showed. A ``flow/routed/pdn.tcl`` of our own therefore tied the rails to
a met4 and met5 ring outside the core area. The redrawn core keeps all metal but
its rails off the rails, so since commit ``5950e75`` the block takes the
platform's own grid, met4 and met5 straps over the rows with via stacks down to
the rails. Its met5 straps are 27.2 um apart, and the core area at 30 %
utilisation, under 30 um on a side, could not hold them, so the block is now
placed at 20 %.

The block is timed at 1.5 ns, not at the bank's 1 GHz. While the flow was
brought up, a run at 1 ns with a development copy of the core's abstract missed
by 0.27 ns at tt on the path from a core's Q to an output port, where Q drives
the port buffer with a 0.48 ns transition. That run is not repeated at a commit.
