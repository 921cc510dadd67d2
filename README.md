# swathbank

swathbank is a standard-cell library for SKY130. Its first product is a
radiation-hardened 6-bit register slice: six DICE flip-flop cores that read only
CKN and CKP, one shared clock driver, a MAJ3 voter for a triple-modular variant
and a slice end cap, stacked into a pitch-matched bank and also placed and routed
by OpenROAD. Every layout is generated in Python with `klayout.db` from our own
PCells.

## Cells

| Cell | Function | State |
|---|---|---|
| `swb_ckdrv_1` | shared clock driver, CKN = !CLK and CKP = CLK | drawn, DRC and LVS clean, LEF, Liberty, Verilog |
| `swb_dice_1` | DICE flip-flop core, captures D as CKP rises | drawn, DRC and LVS clean, LEF, Liberty, Verilog |
| `swb_ckdrv3_1` | three-pair clock driver for the TMR slice | planned |
| `swb_maj3_1` | majority voter | planned |
| `swb_endcap_1` | slice end cap with well and substrate taps, two sites wide | drawn, DRC and LVS clean, LEF, Liberty, Verilog |

The bank `swb_bank6` (CLK, D0 to D5, Q0 to Q5) is a block of the library, one
driver and six cores with their end caps, tiled from the cells' layouts. It has
a block LEF, Liberty at tt and ss in which its six bits are an `ff_bank`, and a
Verilog model. The Liberty of the core and of the bank publishes minimum pulse
widths on the clock pin. The TMR bank `swb_bank6_tmr` is planned.

`signoff/pending` lists everything that is planned but not built or not met yet,
with its reason. Design notes and results are under `doc/`, with the core's
design note in `doc/dice.rst`.

## Set-up

The machine needs the tools of the `chip` image on its PATH: `signoff`, Magic,
Netgen, KLayout, ngspice, and the SKY130 kit under `$PDK_ROOT`. `signoff` is the
project's sign-off tool. Only its last line `SIGNOFF PASS` means signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Build the library and sign it off:

    make signoff

Run the tests:

    make test

`.ci/run` does both on a fresh machine, after installing what they use, and
prints the wall and processor time of each stage. On eight cores at commit
5d04ac8 the characterisation took 1380 s (9758 s of processor time), from
`/usr/bin/time -v` on `python -m swathbank.liberty.characterise`.

`make bank` tiles the bank `swb_bank6` from the cells' layouts: seven rows with
an end cap at both ends, bits 0 to 2 below the driver's row and bits 3 to 5 above
it, and two met2 clock lines over the stack at the cores' CKN and CKP pins. It
writes the layout to `build/gds/`, the schematic and the port list to
`build/bank/`, and the block LEF to `build/lef/`. The schematic is written from
the tiler's instance list, never from the layout. The bank's Liberty comes from
the same characteriser as the cells', on the bank's extracted netlist.

`make all` also places and routes a small block, `swb_routed`, with
OpenROAD-flow-scripts from `$FLOW_HOME`. It runs on a copy of the sky130hd
platform in `build/flow/` and writes to `build/routed/`. The block is one
`swb_ckdrv_1` and six `swb_dice_1`, with `swb_endcap_1` at both ends of every row
and as the row tap in place of the kit's tap cell. signoff's routed check runs DRC
and LVS on it.

The Liberty files in `lib/` and the Verilog models in `cells/` are committed
views, and signoff checks that they equal the ones just built. After a change
to a layout or to the characteriser, `make views` copies the new LEF, Liberty
and Verilog over the committed ones.

`make wiring` prints the wiring capacitance of every net of the extracted core
beside the limits of review R18, and `make separation` the distance between the
drains of its same-valued pairs. signoff judges both through its own benches.
Its `seu` bench, `benches/seu.py`, strikes each storage node and write-driver
output of the extracted core with the clock held, and its faults check plants
the two cut-ring patches of `tests/faults/` and expects that bench to count
upsets.

signoff runs four benches on the extracted bank.

| Bench | What it measures |
|---|---|
| `benches/refbench.py` | the reference bench at 1 GHz from the tree inverter: wrong bits, Q margin, energy and clock energy per cycle |
| `benches/clocktree.py` | Q skew over the six bits, balance of CKN and CKP, and the review R16 terms |
| `benches/seu_bank.py` | strikes on CKN and CKP with CLK held, each latch opaque in turn |
| `benches/min_pulse.py` | the bank's published CLK high pulse at ss at the tree's transition |

Studies that are not part of sign-off run with `make compare` (the core beside
the kit's `dfxtp_1`, from the Liberty), `make dice-bench` (six cores on
the driver at tt and ss), `make dice-bench-extracted` (the same with the
extracted cores and driver), `make dice-clock-load` (the core's clock pin load),
`make ckdrv-sizing` (the driver's sizes on six extracted cores, with the cores'
writers as drawn and two width steps wider, about 16 minutes on seven cores)
`make lag-range` (CKP after CKN at the driver's smallest and largest load),
`make seu-study` (critical charges of the kit's `dfxtp_1` and of the core's
master writer pair), `make clocktree-causes` (the bank's Q skew with each core's
coupling to CKN and CKP cut back to a lone core's), `make tree-slew` (the
reference tree inverter's CLK edges
on the extracted bank, which set the bank's pulse-width grid), `make recheck`
(the driver's first table entry and the bank's setup at a 0.5 ns CLK edge,
simulated again at finer steps against the typical Liberty), `make steps` (the
whole characterisation again with every ngspice step about twice as fine, each
timing table against the committed Liberty) and
`make refbench-reference` (the reference document's bench on its three example
banks, beside its published figures).
Those on extracted netlists first run `signoff extract`, which writes the
netlists with parasitics to `build/extracted/`. `make picture` draws the core's
layout into `doc/swb_dice_1.png`.

## Layout of the repository

| Path | Contents |
|---|---|
| `swathbank/rules.py` | layers, design rules and row geometry |
| `swathbank/pcells/` | MOS, tap and contact PCells |
| `swathbank/cells/` | one generator per cell |
| `swathbank/separation.py` | distance between the drains of the core's same-valued node pairs |
| `swathbank/wiring.py` | wiring capacitance of every net of an extracted cell |
| `swathbank/picture.py` | PNG picture of a layout, drawn by KLayout |
| `swathbank/tiler.py` | bank tiler, the bank's layout, schematic and port list |
| `swathbank/lef.py` | LEF writer |
| `swathbank/liberty/` | characteriser, Liberty writer and reader, Verilog writer |
| `swathbank/spice.py` | corners and the ngspice runner |
| `cells/` | schematics and Verilog models |
| `lef/` | committed LEF, equal to the rebuilt one |
| `lib/` | committed Liberty at tt and ss, equal to the rebuilt one |
| `benches/` | ngspice decks, and the Python benches and studies that write and read them |
| `flow/routed/` | netlist, constraints and ORFS configuration of the routed block |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | unit tests and their inputs |
| `doc/` | design review table and results |

Generated layouts go to `build/gds/` and are never committed.
