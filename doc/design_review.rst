Design review
=============

This table is our answer to the design review of the plan. Each row takes one
finding and says in a sentence or two which case fails without the fix. It then
gives the severity, the fix the plan now carries and the test or run that covers
it. Where a locked row of the specification will judge the cover, the row is
named with it.

We are in step 5 of the plan's order of work. The driver, the DICE core, the end
cap and the bank are drawn and characterised, and the bank has its reference,
clock and clock-strike benches. The core's third drawing and the TMR slice of
step 6 do not exist yet. A cover marked "exists" is in the tree today. Every
other cover names the step of the plan that brings it, and until that step
lands the item stays on ``signoff/pending`` with a reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 29 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One inverter makes the complement of D for master nodes b and d. A
       strike on its output while the master is transparent writes b and d
       wrong together, and the latch closes on the flipped pair.
     - high
     - Every written node has its own write driver and its own transmission
       gate. The master's b and d are driven by two inverters on D, and the
       slave's b and d by an inverter on master c and one on master a.
     - ``benches/seu.py`` strikes each of the four write-driver outputs just
       before its latch closes, at 100 fC and 1 pC with either bit, judged by
       ``dice_seu_upsets`` (exists; no upset at tt or ss at commit
       ``5010038``).
   * - R2
     - ``swb_bank6_tmr`` hangs eighteen cores on a driver sized for six. At ss
       CKP swings only 0.2 to 0.4 V, no slave opens and every TMR bit is
       wrong.
     - high
     - ``swb_ckdrv3_1`` has three independent inverter pairs, one per copy,
       each loaded like the driver of ``swb_bank6``.
     - ``benches/ckdrv.sp`` prints the edges of one pair with 38.5 fF on each
       phase at tt and ss, which is the load each pair of ``swb_ckdrv3_1``
       sees (exists, partial). ``refbench_tmr`` and ``clocktree_tmr`` at tt
       and ss, judged by ``tmr_wrong_bits`` (step 6, not built yet).
   * - R3
     - A 0-to-1 strike of 100 fC on CKN of ``swb_bank6`` holds it above VDD/2
       for 230 ps. That acts as an extra clock edge, so every bit whose data
       changed reads wrong.
     - high
     - The plan names it as a known weakness of one shared driver. The TMR
       copies get separate clock pairs, and a hardened clock scheme is a
       study.
     - ``benches/seu_bank.py`` strikes CKN and CKP of the extracted bank with
       CLK held, judged by the stretch row ``bank6_clock_strike`` (exists; 4
       upsets in 8 cases at tt and ss at commit ``83d5364``). Every 1 pC strike
       upsets the bank, while 100 fC moves no clock net to VDD/2 on the resized
       driver. That row stays on ``signoff/pending`` until a hardened clock
       scheme is designed and measured. ``seu_tmr``, judged by the binding
       row ``tmr_clock_strike`` (step 6, not built yet).
   * - R4
     - Q is buffered from one slave node, so a recovered strike on that node
       still holds Q wrong for 300 to 450 ps. A read in that window counts an
       upset on a sound DICE, and the cut-coupling fault then has no passing
       row to break.
     - high
     - Q comes from a C-element on the written slave nodes b and d, which hold
       the same value. The state is judged at the first read at least 1 ns
       after the strike, and the Q glitch is a figure of its own.
     - ``benches/seu.py`` strikes the eight storage nodes, judged by
       ``dice_seu_upsets`` and ``dice_seu_glitch``, with Q read 1.5 ns after
       each strike (exists; no upset and no glitch at tt or ss at commit
       ``5010038``). The two cut-coupling patches under ``tests/faults/`` are
       caught by ``dice_seu_upsets`` (exists).
   * - R5
     - Each ngspice process spends 6 to 8 s loading the models. With one
       process per bisection step the setup and hold searches alone take
       about 38 minutes on 2 cores, and CI overruns its 60 minutes.
     - high
     - One ngspice process runs a whole table or search. A fault rebuilds
       only what its patch touches. CI prints the time of each stage.
     - The wall time of each stage printed by ``.ci/run``, the
       characteriser's among them (exists). The characteriser runs each table
       and each set of searches for one D edge and one lag in one ngspice
       process (exists).
   * - R6
     - The first budget counted only sixteen clocked gates per core and
       little data energy. A clocked write adds at least eight gates, and a
       contention-write prototype spent about 500 fJ on data alone, so the
       bank overran its budget.
     - medium
     - The core's design note names its write scheme and its count of
       clocked gates. The budget now counts data switching and the write
       fight, and the specification has a bound and two stretch rows.
     - ``refbench`` energy at tt, judged by ``bank6_energy`` (560 fJ) with
       the stretch rows ``bank6_energy_double`` (448 fJ) and
       ``bank6_energy_parity`` (224.1 fJ) (step 5, not built yet). The
       stretch rows stay on ``signoff/pending`` until they are met.
   * - R7
     - With C-only extraction the six cores' CKP pins are one node, so a
       per-pin skew is zero by construction. The kit block has no CKN or CKP
       nets at all.
     - medium
     - Skew is the spread of CLK-to-Q delay over the six bits for one shared
       transition, in both banks. Balance is read at the driver outputs, and
       in the kit block at the flops' internal clock nets.
     - ``benches/clocktree.py``, signoff's ``clocktree`` bench on the
       extracted bank, judged by ``bank6_q_skew`` and ``bank6_balance``
       (exists). Its test checks the skew against the Elmore spread of an RC
       ladder between six extracted cores, and the bank's own met2 lines come
       to 0.08 ps by hand. At commit ``6a5cc52`` the six bits spread over
       41.1 ps at ss and 9.3 ps at tt, set by what faces each core's row
       edges, and CKP is 16.8 % unbalanced at tt, so both rows are on
       ``signoff/pending``. The same figures for the kit block come with the
       comparison (step 7, not built yet).
   * - R8
     - Yosys merges three equal registers and folds the vote away, so the
       TMR kit block comes out with no voter at all.
     - medium
     - The TMR kit block is a structural netlist marked keep, and the flow
       stops unless its cell count is right.
     - A unit test that counts 18 ``dfxtp_1`` and 6 ``maj3_1`` in the TMR
       kit block's netlist (step 7, not built yet).
   * - R9
     - CKP lags CKN by 130 to 240 ps at ss. The core's Liberty drives the two
       as exact complements, so setup and hold read from it are optimistic by
       that lag wherever the bank is timed through the core.
     - medium
     - The bank is a library cell with its own Liberty, with CLK as the clock
       and a six-bit ``ff_bank``, measured on the extracted bank with its own
       driver.
     - Signoff's liberty and arcs checks on the Liberty of ``swb_bank6``
       (exists), which ``swathbank/liberty/bank.py`` characterises on the
       extracted bank with its own driver. Against CLK its published setup at
       ss is 305.3 ps (``doc/results.rst``, "Bank"). Since commit ``3ec50ba``
       it also publishes minimum pulse widths on CLK, and ``signoff run
       signoff/swathbank.toml --only liberty,arcs`` at that commit passes 47
       of 47 liberty items and 213 of 213 arcs. The ``refbench`` bench runs the
       same extracted bank with its own driver and the tree inverter, and at
       commit ``ab942f2`` reads no wrong bit at tt and 24 of 36 at ss, every
       one a late Q and none an early capture.
   * - R10
     - Signoff asks for a routed block as soon as the library has a row cell,
       but the first plan built that block only after the end cap. Signoff
       could not pass in the steps between.
     - medium
     - The routed block lands with the first Liberty and uses the kit's
       ``tapvpwrvgnd_1`` until our end cap lands in step 4. Each step is
       sized to one issue.
     - Signoff's routed check on the block ``swb_routed`` of one driver and
       six cores, ``make routed`` (exists).
   * - R11
     - Data changes 0.3 ns after the rising CLK edge. If the delay from CLK
       to every master closed plus the hold time exceeds that at ss, each bit
       captures the next data in the same cycle. The plan reports that the
       kit's routed bank, with a 405 ps clock tree at ss, fails this way.
     - high
     - At ss we budget 200 ps from CLK to every master closed and 100 ps for
       hold.
     - ``benches/ckdrv.sp`` on the driver and six extracted cores, judged
       by the project's row ``ckdrv_sum`` at ss (exists, see R16). The core's
       hold time is in its Liberty (exists). ``refbench`` wrong bits at ss,
       judged by ``bank6_wrong_bits`` (step 5, not built yet).
   * - R12
     - At ss one copy of a TMR bit closes its master late and captures the
       next data. The other two copies are right, so every voted sample is
       right, and a strike on one of them later makes the voter output the
       wrong bit. A setup or hold search that watches only the voted output has
       the same gap.
     - high
     - ``refbench_tmr`` and the TMR setup and hold searches read all eighteen
       core outputs as well as the six voted outputs, and a wrong core output
       counts as a wrong bit.
     - ``refbench_tmr``, judged by ``tmr_wrong_bits`` at tt and ss (step 6,
       not built yet). The rule is on ``signoff/pending`` as
       ``plan:case:tmr_core_outputs``.
   * - R13
     - The core's setup and hold are characterised with CKN and CKP as exact
       complements, but the driver raises CKP one loaded inverter after CKN
       falls. A D that meets a setup quoted against CKP can still arrive while
       the master's closing is under way, which the characterisation never
       saw.
     - medium
     - The core is characterised with CKP trailing CKN by the driver's
       smallest and largest lag over its allowed loads, and the worst setup
       and hold against CKP are published.
     - The lag range on one extracted core and on six with the spine's
       estimated wiring is in ``doc/results.rst`` (``make lag-range``,
       exists). The characteriser searches setup and hold with no lag and with
       the smallest and largest lag, and publishes the worst (exists).
       ``benches/setup_at_lag.py`` runs the published setup at the largest
       lag, judged by the project's row ``dice_setup_at_lag`` (exists).
   * - R14
     - An SEU bench that keeps the clock running rewrites a flipped latch
       from its neighbour before the read, so a core with a cut ring passes.
     - high
     - After each strike the clock is held with the struck latch opaque until
       the read, and the cut-coupling fault is planted once in the master ring
       and once in the slave ring.
     - ``benches/seu.py`` holds CKP high after a master strike and low after
       a slave strike until the read, and stops with an error where the
       clock moved (exists). The two cut-coupling faults are caught: the
       master cut at ss with 10 upsets, the slave cut at tt and ss with 12
       (exists). The layout labels all eight storage nodes and the four
       write-driver outputs in its top cell, so a faulted copy can be struck
       by name (exists).
   * - R15
     - Without drain and source areas the energy study reads about 60 fJ low
       and hides wrong samples at ss.
     - high
     - Every device of the core's bench takes its junction area and
       perimeter from the layout generator, and the driver is sized on six
       extracted cores.
     - ``benches/dice_bank.py``, the schematic bench of six cores with the
       layout's junctions, and ``benches/ckdrv_sizing.py``, which sizes the
       driver on six extracted cores (both exist). On extracted cores with
       minimum writers no driver size kept every bit at ss, and the study's
       answer, writers and transmission gates 0.65 um wide, is drawn since
       commit ``b233dd3``, where the row ``ckdrv_wrong`` passes. On the tiled
       bank, whose clock lines add load to each phase, ``refbench`` at commit
       ``ab942f2`` reads 24 of 36 samples wrong at ss, and ``clocktree`` at
       commit ``6a5cc52`` gives CKN and CKP within 9.0 % at ss and CKP 16.8 %
       apart at tt. ``bank6_wrong_bits`` and ``bank6_balance`` stay on
       ``signoff/pending`` with these figures until the core's third drawing
       (step 5).
   * - R16
     - The bench moves D 0.3 ns after the clock source's edge, so the tree
       inverter's delay comes out of the hold margin as well as the driver's.
     - medium
     - The budget is the tree delay plus CLK to every master closed plus the
       hold time, within 300 ps at ss.
     - ``benches/ckdrv.sp`` searches the sum directly on six extracted cores
       and the extracted driver, and the row ``ckdrv_sum`` judges it at ss
       (exists). The ``clocktree`` bench runs the same search on the tiled
       bank with its clock lines (exists, no row). At commit ``6a5cc52`` its
       tree takes 158.8 ps at ss, CLK to the masters closed 278.7 ps, and the
       sum is 154.7 ps, against 145.3 ps from the driver bench. The
       ``refbench`` bench times the data changes and the reads from the
       source's edges, so its wrong bits at ss count the tree's delay against
       the bank (exists; commit ``ab942f2``).
   * - R17
     - The separation report measured only storage-node pairs. The two
       writers of a latch drive b and d with the same value, and so do the
       keepers' stack nodes, so a track through both drains can write a
       latch wrong.
     - medium
     - The report also measures the writer pairs and the keeper stack pairs,
       and each latch's b half and d half are drawn as strips of their own.
     - ``swathbank/separation.py`` on the drawn core, with its results in
       ``doc/results.rst`` (exists). Single strikes on each writer are in
       ``benches/seu.py`` (exists). ``make seu-study`` strikes wmb and wmd
       together just before the master closes, and 21.0 fC flips the core
       with a stored 0, against 6.6 fC for the kit's ``dfxtp_1`` at its
       weakest node (exists).
   * - R18
     - The 1.0 fF budget on CKN and CKP cannot be met. Each phase has eight
       gates spread over four strips, and the kit's ``dfxtp_1`` already
       carries 2.4 to 3.0 fF on its clock nets. With heavier clock pins a
       driver that captures every sample at ss spends more than 560 fJ.
     - high
     - The clock gates of each strip sit on shared poly columns, the clock
       budget is 1.4 fF a phase, and the driver is resized on the extracted
       redrawn cores with the tiler's clock lines counted.
     - ``benches/wiring.py`` sums the extracted capacitors of every net of the
       core, judged by the project's rows ``dice_wiring_storage``,
       ``dice_wiring_writers``, ``dice_wiring_ckn`` and ``dice_wiring_ckp``
       (exists). The wide core (exists) meets the writers' row and misses
       the other three with 4.16 fF on mc and 5.1 to 5.2 fF on each clock
       pin, and those rows are on ``signoff/pending`` with their figures. The
       driver is resized on six extracted redrawn cores (``make ckdrv-sizing``
       at commit ``2d761c1``), whose only passing size needs the cores'
       writers and transmission gates 0.65 um wide. The wide core draws them
       so (commit ``b233dd3``), the sizing study on it picks the drawn driver
       again, and at commit ``5ece9bf`` the row ``ckdrv_wrong`` passes with
       no wrong sample at tt or ss, while ``ckdrv_energy`` (1107.7 fJ) stays
       on ``signoff/pending`` (``doc/results.rst``).
   * - R19
     - With six-pitch strips and master d right after master b, the writers,
       b and d, and the keeper stacks of one latch come within 1.5 to 2.5 um
       of each other.
     - high
     - About 1 um of spacer between the two halves of each latch, and the
       slave writers stay in their own strips.
     - ``benches/separation.py`` prints the smallest distance of
       ``swathbank/separation.py`` for the project's row ``dice_separation``
       (exists). signoff cannot run that bench, so the row is on
       ``signoff/pending`` with a ``tool:`` reason, and
       ``tests/test_separation_bench.py`` judges the built core against 2.5 um
       in its place. The wide core (exists) keeps 2.778 um between its
       closest pair, the slave writers, with spacers of 1.43 um and 1.36 um
       between the halves (``doc/dice.rst``, "Layout").
   * - R20
     - The p row order first given for master b puts only one of five gate
       columns on the n row's nets, so each clock net needs eight poly
       contacts per core.
     - low
     - The p row runs VPWR, ma, mbp, CKN, mb, CKP, wmb, D, VPWR, md, ma, which
       puts CKN and CKP on shared columns.
     - The redrawn core (exists) draws each strip's clock gates on shared
       columns with one contact each, four a phase, and LVS on it passes. The
       wiring rows on CKN and CKP judge the result and are on
       ``signoff/pending`` with 5.1 fF each.
   * - R21
     - The plan quoted 30 to 40 ps for the tree inverter at ss. On the drawn
       driver it takes about 108 ps, and on budget cores the tree plus CLK to
       both phases is about 306 ps before hold.
     - low
     - The R16 terms are measured again on the resized driver.
     - ``ckdrv_sum`` at ss on six extracted cores (exists). On the redrawn
       cores and the resized driver at commit ``0d82a62`` the tree inverter
       takes 155.2 ps at ss, since the larger driver loads CLK more, and the
       sum is 103.1 ps against 300 ps. On the wide cores at commit
       ``5ece9bf`` the tree inverter takes 155.7 ps at ss and the sum is
       145.3 ps.
   * - R22
     - Step 2 characterised a core and then redrew it in the same step.
     - low
     - The redraw comes first, then the driver resized on it, then the
       Liberty again and the routed block on the platform's power grid.
     - The order of the issues. The redrawn core, the driver resized on it,
       the wide writers that the resize asked for, the Liberty and Verilog
       characterised again and the routed block on the platform's power grid
       have landed (exists).
   * - R28
     - At ss the tree inverter's slow rising edge leaves CLK high for about
       420 ps of the 1 ns period, and the slave, open only while CKP is high,
       is not fully written before it closes. Neither Liberty published a
       minimum pulse width, so no timing tool could see it.
     - high
     - The Liberty of the core and of the bank carries minimum pulse widths,
       searched on the extracted netlists, and the project row
       ``bank6_min_high_ss`` bounds the bank's CLK high pulse at ss to
       300 ps.
     - ``min_pulse_width`` groups on CKP of ``swb_dice_1`` and CLK of
       ``swb_bank6`` at tt and ss since commit ``3ec50ba``, which signoff's
       arcs check simulates at the first entry and passes (exists).
       ``bank6_min_high_ss`` (``benches/min_pulse.py``) reads 407.2 ps at ss
       against 300 ps and is on ``signoff/pending``. The tree's 421.4 ps of
       high pulse (``make tree-slew`` at commit ``455ad3e``) clears the bank's
       need by 14 ps. The core's floorplan study reports the pulse for each
       candidate (step 5, not built yet).
   * - R33
     - The 2-core CI tally was already 57.6 minutes, and the next steps add
       bank transients, pulse-width searches, strikes and a TMR bank.
     - high
     - CI is bounded at 60 minutes on the machine that runs it, and every
       issue reports the 2-core tally and each stage's processor time.
       Studies that no row judges run under their own make targets.
     - ``.ci/run`` prints each stage's wall and processor time and the core
       count (exists). The tallies of each landing are in its closing note.
   * - R34
     - A minimum pulse width searched with fast clock edges passes the tree's
       420 ps pulse at ss, while at the tree's own slow edge the same pulse
       leaves Q late.
     - medium
     - The pulse widths are tables over the clock's transition that reach
       the tree's transition at ss, and ``bank6_min_high_ss`` is taken at
       that transition.
     - The bank's pulse tables run over CLK transitions of 20 ps and 0.2 ns,
       at or above the tree's 192.4 ps CLK rise at ss from ``make tree-slew``,
       and ``bank6_min_high_ss`` interpolates the table at 192.4 ps (exists).
       At ss the bank needs 399.6 ps of high pulse with a 20 ps edge and
       407.6 ps with a 0.2 ns edge (commit ``5d04ac8``).
   * - R35
     - A 50 ps search step published a bank setup at which the bank fails,
       and a 10 ps table step slowed the driver's fastest edges by 2.1 ps.
     - high
     - Finer steps, and searches halved to 1 ps.
     - ``make recheck`` and its tests (exists).
   * - R36
     - A user who loads Q with a few fF, or runs the slow process cold, is
       timed by figures that were not searched there.
     - medium
     - The results state the searches' Q load and the two corners.
     - ``doc/results.rst``, "Liberty views" (exists).
