# Layout of kq_core

kq_core is drawn by one Magic script, `layout/kq_core.tcl`, from the IHP kit's device generators
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd of the kit's Magic library). The device sizes stand in one
table at the top of the script, as the schematic gives them. The script writes
`build/layout/kq_core.gds`, and because Magic leaves EXTBlock out of the rppd cells that it writes, it
then runs `layout/kq_extblock.py`, which puts EXTBlock over each rppd body. You build it from the
project's root with `make layout`, which runs

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kq_core.tcl

in about 6 s. `layout/kq_render.py` draws the picture below from that GDS. No GDS, Magic view or
extracted netlist is committed. `signoff run` checks the GDS that is there and does not rebuild it, so
run `make layout` first.

![kq_core layout](../kq_core_layout.png)

## At the third cut's sizes

The third cut resized the filter against the wiring that a redrawn core may carry (core notes,
"Version 3") and left the floorplan below as it was: the script's size table now holds the third cut's
sizes (link capacitors of 6.8 and 7.6 µm a side as four units each, link inverters of 6.3/12.6 µm
with 0.27/0.54 µm segments, footers of 17.8 µm and headers of 56.7 µm, the new coupling capacitors and
bias resistors), and the damping cells are gone from both rows. The drawing keeps matching the
schematic, but the frame that every cell shares, with its bus tracks through every cell, was not
redrawn, so its phase nets carry far more than the budget and their balance no longer holds. The sign-off
run of the third cut (`signoff run signoff/kq_core.toml` on a clean clone of 99dc89b, 25 Dec 05:20,
SIGNOFF OPEN in 14 s):

| check | result |
|---|---|
| DRC, KLayout deck of the kit | 0 errors |
| LVS, Magic and netgen | circuits match uniquely |
| area | 56,405 µm² (goal 71,000 µm²) |
| wiring on a0 to a3 | 95.47 to 95.84 fF (budget 20 fF) |
| wiring on b0 to b3 | 56.12 to 58.02 fF (budget 20 fF) |
| phase_net_balance | 3.335% (limit 2%): link B, b0 56.12 against b3 58.02 fF |
| phase_coupling_balance | 2.192% (limit 2%): link A's neighbour couplings 7.67 (a3-a0) to 9.77 fF (a0-a1) |
| planted fault dummy_on_b3 | phase_net_balance 60.3%, but the row fails without the fault too |

Both rows and the fault stand in `signoff/pending` until the core is redrawn in cells made for the
phase nets; the whole generator is signed off on the schematic with estimated wire loads at the budget
(`circuits/kq_wires.spice`). The sections below are the second cut's drawing and its runs.

## Floorplan

Link A is a row at the bottom, and link B is the same row upside down at the top. Each row holds, from
left to right, the seven band switches of the link, a dummy inverter, the four link inverters in phase
order (outputs 0 to 3), a second dummy inverter, and the two damping cells (outputs 0 and 2, then 1 and
3). The two link capacitor arrays lie between the rows, over the inverters, with link A's phase lines
below them and link B's above them. The core is 305.8 µm × 224.8 µm (68,500 µm² by signoff's count).

Every cell of a row is drawn in one frame, so that the cells abut. A cell has an nmos row over a vss
rail with its substrate ties and a pmos row under a vdd rail with its well ties. Metal3 tracks run
along the cell in three channels: below the nmos row for nmos drains and sources, between the rows for
gates, and above the pmos row for pmos drains and sources. Each terminal reaches its track on a short
Metal2 stub. In the gate channel the nmos gate nets lie below the pmos gate nets, so that no two gate
stubs cross. The frame's buses (bn, bnd and bpd below the nmos row, fb, f1 to f7, pb and h1 to h7
between the rows) run through every cell of a row, so abutment joins them. A net that leaves a cell
comes out on a Metal4 spine at the right of the rows.

The nets that carry the signal (a link inverter's `out`, a damping cell's two outputs) take the tracks
next to the device rows, with an empty track beside each, so that their stubs are the shortest in the
cell. nmos devices sit at the bottom of their row and pmos devices at the top of theirs, next to the
channel that their drains and sources go to. In a damping cell the two outputs swap their order
between the two channels, and their spines stand with a vss spine between them and a free place on
each side, so that both outputs see the same neighbours. In a link inverter a free place separates the
`out` spine from the `gp` spine.

A link inverter holds its base pair, footer, header and seven segments in the two rows, with the limits
at the left and the devices on `out` next to the `out` spine. The base pair has `out` on its inner
strips. The gate coupling capacitors are stacked over the spines, and the gate bias resistors lie below
the vss rail, each in three series pieces (20 µm for the nmos bias, 10 µm for the pmos bias), the pmos
one nearest the rail because it ends on `out`. A damping cell is drawn the same way with its four
capacitors and four resistors. The dummy inverters hold the same devices as a link inverter with every
terminal on its rail, so that the first and the last link inverter of a row see the same neighbours as
the middle two.

## Link capacitors

Each link capacitor is split into four equal unit cells of half its side (2.4 µm for link A, 2.9 µm for
link B), and each link's sixteen units form a 4 × 4 common-centroid array inside a ring of 20 dummy
units. Every row and every column of the inner array holds one unit of each capacitor:

| row | column 1 | column 2 | column 3 | column 4 |
|---|---|---|---|---|
| 1 | C0 | C1 | C2 | C3 |
| 2 | C1 | C2 | C3 | C0 |
| 3 | C2 | C3 | C0 | C1 |
| 4 | C3 | C0 | C1 | C2 |

The square is circulant, so that the four phases of a link see equal neighbours in the array: each of
the pairs C0-C1, C1-C2, C2-C3 and C3-C0 lies side by side three times in the rows and three times in the
columns, and the opposite pairs C0-C2 and C1-C3 never do. The first square (rows C0 C1 C2 C3, C2 C3 C0
C1, C1 C0 C3 C2, C3 C2 C1 C0) is common-centroid too, but it put C1-C2 and C3-C0 above each other where
C0-C1 and C2-C3 never were, and the units are 1.2 µm apart vertically against 6.3 µm across a column
gap; each capacitor's centroid is at the array's centre in both. A search of all 576 Latin squares of
order 4 (design run, a short Python loop, not committed) found 176 with a centred centroid and equal
counts in rows and columns; the circulant one is the only kind that never puts opposite phases side by
side.

Each unit's bottom plate leaves on a Metal5 tab to a Metal4 drop, and its top plate leaves on TopMetal1
to an island with a via stack down to a Metal2 drop, both in the gap right of its column, one slot per
plate. Top-plate and bottom-plate drops alternate, so that no two drops on one metal run side by side.
A bottom plate takes the slot of its row. In link B a top plate does too; in link A, where C0 and C1
share the top net p and C2 and C3 share n, the top plates of a column take their slots in the order C0
to C3 in columns 2 and 4 and C2, C3, C0, C1 in columns 1 and 3, so that only one p drop and one n drop lie side
by side in a column. The dummies' plates are shorted and joined around the ring on Metal5 to vss. A
ring left floating is a node held only by capacitors, which stalls ngspice's operating point (see the
design failures).

## Phase nets

The phase nets run on Metal3 lines at a pitch of 1.3 µm: link A's group (vss, p, n, vss, a0, vss, a1,
vss, a2, vss, a3, vss) below the arrays and link B's group (vss, a0, vss, a1, vss, a2, vss, a3, vss, b0,
vss, b1, vss, b2, vss, b3, vss) above them. A vss line lies between every two lines of a0 to a3 and of
b0 to b3, so that each of them has vss on both sides: four lines side by side can give a ring of four
phases only three neighbour pairs (0-1, 1-2, 2-3, never 3-0). p and n are one differential pair and share
their lines without a shield. The lines of one class (p and n, a0 to a3, b0 to b3) in a group have the
same length and end at the last riser of their class. The
inverters' outputs and inputs, the damping cells and the array drops reach the lines on vertical
Metal4 and Metal2 runs. Link A's outputs cross from the lower group to the upper one right of the
arrays, 3 µm apart, so that the upper a lines end at link B's last input. A step of the placement
moves the arrays until no vertical run comes within 0.5 µm of another net's run on the same metal.

## Sign-off

`signoff run signoff/kq_core.toml` checks the core alone: zero DRC errors in the kit's KLayout deck, an
LVS match, the extraction with capacitance only, and two rows on the drawn core. Their bench,
`layout/kq_balance.py`, reads the extracted netlist. phase_net_balance is the largest difference in
wiring capacitance between the four phase nets of one link, relative to their mean; phase_coupling_balance
is the largest difference between the couplings of one link's nets to the phase after them (0-1, 1-2,
2-3, 3-0) or to the opposite phase (0-2, 1-3), relative to the mean net, which is what the plan's "equal
neighbours" asks. Both limits are 2%; the drawn core gives 1.947% and 1.820%. The area goal of 71,000 µm²
was set 3.6% above the first floorplan's 68,500 µm²; the shielded lines take 70,730 µm² by signoff's
count. The bench's tests (`tests/rules/kq_balance_test.py`) feed it netlists with a known spread, with the
larger value first and last and in either link, an equal ring of couplings, one neighbour coupling
short (written in either order of its nets), one opposite coupling high, and a missing file, a missing
net, a garbled value and a netlist without kq_core or cut short, which must fail.

The table gives the run on this layout (`make layout`, 4 s, then `signoff run signoff/kq_core.toml` in the
project's working tree, 24 December 06:28). It ended SIGNOFF PASS in 26 s.

| check | result | time |
|---|---|---|
| DRC, KLayout deck of the kit | 0 errors | 16 s |
| LVS, Magic and netgen | circuits match uniquely: 716 MOS fingers (200 of them in the shorted dummies), 104 cap_cmim, 96 rppd pieces | 16 s |
| extraction, capacitance only | one netlist, 916 devices | 6 s |
| phase_net_balance | 1.947% (limit 2%) | 7 s with the extraction, both rows |
| phase_coupling_balance | 1.820% (limit 2%) | |
| planted fault | caught by phase_net_balance (49.8%) | 9 s |

The schematic matches the layout with two changes that it now holds: kq_core has no instance of the
estimated wire loads (kq_core_wires), and each link capacitor is four parallel unit capacitors of half
the side, because netgen adds the areas and the perimeters of parallel cap_cmim and compares both
within 1%, and four units have twice the perimeter of one capacitor of the same area.

## Extracted capacitance of the phase nets

Total capacitance of each phase net in the extracted netlist of this layout, with the parts to the
supplies, to the other phase nets and to the nodes inside the cells (fF, read from
`build/extracted/kq_core.spice` of `signoff extract signoff/kq_core.toml kq_core`):

| net | total | to vss and vdd | to other phase nets | to other nodes |
|---|---|---|---|---|
| p | 50.6 | 24.7 | 19.1 | 6.8 |
| n | 51.1 | 25.3 | 18.9 | 6.9 |
| a0 | 102.5 | 56.8 | 25.5 | 20.3 |
| a1 | 102.8 | 55.8 | 26.7 | 20.3 |
| a2 | 103.3 | 55.8 | 26.5 | 21.0 |
| a3 | 103.2 | 56.7 | 25.7 | 20.8 |
| b0 | 67.6 | 34.7 | 16.1 | 16.9 |
| b1 | 68.2 | 34.8 | 16.5 | 16.9 |
| b2 | 68.9 | 34.1 | 17.2 | 17.6 |
| b3 | 68.9 | 34.3 | 17.3 | 17.4 |

Couplings between the phase nets of one link (fF), before and after the two steps that gave them equal
neighbours:

| layout | a0-a1 | a1-a2 | a2-a3 | a3-a0 | a0-a2 | a1-a3 | b0-b1 | b1-b2 | b2-b3 | b3-b0 | b0-b2 | b1-b3 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| unshielded lines, first square (commit 03e1f04) | 11.3 | 14.9 | 11.2 | 4.7 | 10.1 | 10.3 | 5.7 | 8.7 | 6.0 | 3.2 | 7.3 | 7.9 |
| shielded lines, first square | 2.4 | 5.9 | 2.4 | 4.6 | 10.1 | 10.3 | 0.4 | 3.7 | 0.8 | 3.4 | 7.7 | 8.6 |
| shielded lines, circulant square (this layout) | 8.7 | 8.2 | 8.4 | 6.8 | 2.1 | 2.2 | 5.1 | 5.4 | 6.0 | 5.1 | 1.6 | 1.9 |

The first layout balanced each net's total (0.67%) but not its neighbours: a1-a2 carried three times the
coupling of a3-a0, which the balance row could not see. The shields removed the lines' part (0-1, 1-2 and
2-3 only); what was left came from the array, whose first square put C1-C2 and C3-C0 above each other.
With both steps the neighbour couplings of link A agree within 1.9 fF and those of link B within 0.9 fF;
a3-a0 is still the lowest, because the four inverters of a row and link A's four crossovers lie in phase
order, so that 3 and 0 are never side by side there.

The former figures, for the record: the first layout's totals were 47.9 and 48.3 fF on p and n, 95.4 to
96.1 fF on a0 to a3 and 63.2 to 63.6 fF on b0 to b3. On this layout the four nets of each link agree within 0.8 fF (a0 to a3) and 1.3 fF (b0 to b3); the
shields cost about 7 fF on each a net and 5 fF on each b net.

Where an a net's 96 fF sit, from each cell extracted alone and from the core's own wiring extracted
with the cells as subcells (Magic, capacitance only; the parts overlap a little at the cells' edges):

| part | a net | b net | p, n |
|---|---|---|---|
| lines, crossovers and risers between the cells | 36 to 38 | 21 | 20 |
| link inverter, `out` (its driver) | 19.1 | 19.1 | |
| link inverter, `in` (each inverter that it drives) | 4.0 | | 2 × 4.0 |
| damping cell, one output | 11.0 | 10.7 | |
| capacitor array of link A | 11.4 | | 19.7 |
| capacitor array of link B | 13.7 | 12.5 | |

The cells alone put about 59 fF on every a net and 42 fF on every b net before any wire joins them.

### Steps

Each step was built with `make layout` (about 6 s) and extracted with
`signoff extract signoff/kq_core.toml kq_core` (about 5 s, which checks LVS first); the figures are the
totals of `layout/kq_balance.py` and of the same netlist's p and n (fF), and the balance row's figure.

| step | a0 to a3 | b0 to b3 | p, n | balance |
|---|---|---|---|---|
| first floorplan, sizes of 03:59 | 129.7 to 131.5 | 88.7 to 89.7 | 62.8, 61.8 | 1.39% |
| signal nets on the tracks next to their rows | 113.3 to 116.1 | 72.4 to 74.3 | 62.8, 61.8 | 2.68% |
| damping outputs in swapped order in the pmos channel | 113.6 to 115.8 | 72.6 to 74.1 | 62.8, 61.8 | 1.95% |
| lines of each class only as long as their risers reach | 108.1 to 110.5 | 69.9 to 72.0 | 56.2, 55.2 | 2.89% |
| damping spines vss, a, b | 110.0 to 111.1 | 71.8 to 72.6 | 56.2, 55.2 | 1.07% |
| pmos bias resistor nearest the rail | 109.2 to 110.3 | 71.0 to 71.7 | 56.2, 55.2 | 1.09% |
| link A's top-plate drops in the order of their capacitors | 109.2 to 110.4 | 71.0 to 71.7 | 50.0, 50.2 | 1.09% |
| an empty track beside each signal track | 107.8 to 109.0 | 69.6 to 70.3 | 50.0, 50.2 | 1.12% |
| crossovers 3.0 µm apart instead of 0.8 µm | 105.6 to 106.8 | 69.6 to 70.3 | 50.0, 50.2 | 1.13% |
| link B's capacitors of 5.8 µm (the schematic's change of 04:10) | 105.5 to 106.4 | 69.0 to 70.3 | 50.1, 50.3 | 1.74% |
| a vss line between link B's inputs and outputs | 105.6 to 106.7 | 70.4 to 71.1 | 50.1, 50.3 | 0.99% |
| pmos devices at the top of their row | 100.7 to 101.7 | 65.5 to 66.2 | 50.1, 50.3 | 0.97% |
| all four crossovers right of the arrays | 97.5 to 98.9 | 65.5 to 66.2 | 50.1, 50.2 | 1.46% |
| damping spines a, free, vss, free, b | 95.6 to 96.9 | 63.7 to 64.2 | 50.1, 50.2 | 1.32% |
| a free place between the inverter's gp and out spines | 95.3 to 96.1 | 63.2 to 63.6 | 50.2, 50.3 | 0.83% |
| link A's top-plate drops paired by net in every column | 95.4 to 96.1 | 63.2 to 63.6 | 47.9, 48.3 | 0.67% |
| a vss line between every two a lines and every two b lines, pitch 1.3 µm | 102.7 to 103.3 | 67.8 to 68.5 | 51.9, 52.4 | 1.04% |
| circulant capacitor square | 102.5 to 103.3 | 67.6 to 68.9 | 50.6, 51.1 | 1.95% |

Tried and not kept, each against the step before it:

| change | a0 to a3 | b0 to b3 | p, n | why not kept |
|---|---|---|---|---|
| lines at 2.4 µm pitch | 110.2 to 113.0 | 71.7 to 73.3 | | 3 fF for 6.4% more area; 3.2 µm gave more |
| lines on Metal5 | 111.3 to 113.0 | 71.5 to 73.6 | 50.8, 51.0 | more, not less: the via stacks and the Metal4 runs under the lines |
| link B's inputs straight down to one lower group, the arrays at its sides | 99.4 to 103.5 | 76.3 to 79.9 | 56.6, 56.8 | a nets 6 fF less, b nets 9 fF and p, n 6 fF more, balance 4.6% |
| link inverter spines at 2.0 µm pitch | 107.8 to 108.5 | 69.3 to 70.3 | 50.5, 50.6 | no gain, row 9.6 µm longer |
| 0.9 µm slots in the arrays | 101.1 to 103.1 | 63.1 to 64.0 | 51.0, 50.9 | a nets 0.5 fF more, balance 1.96% |
| second damping cell turned sideways | 97.9 to 99.4 | 66.0 to 66.7 | | its outputs lie mid-cell, so no gain; ContBar errors |
| pmos drain and source vias at the top of their strips | 100.3 to 101.2 | 65.1 to 65.7 | | 0.5 fF for 252 M1.b and 336 M2.b errors |

## The project's own rule checks

`scripts/kq_rules.py` measures LU.b and the wide-line spacing rules on the drawn core (`make rules`),
prints its figures and the number of violations, and exits non-zero on a violation or on a layout that
is missing or cannot be read. On this layout:

| rule | figure | violations |
|---|---|---|
| LU.b, largest distance from N+ outside NWell to a contacted substrate tie | 13.41 µm (limit 20 µm), 250 N+ areas, 114 ties | 0 |
| Metal1 beside lines wider than 0.3 µm, run above 1 µm | 4 wide lines, no neighbour within 0.44 µm | 0 |
| Metal2 to Metal5 beside lines wider than 0.39 µm, run above 1 µm | 252 wide lines, closest neighbour 0.400 µm (limit 0.24 µm) | 0 |
| Metal1 to Metal5, width and run above 10 µm | no such line | 0 |
| TopMetal2 beside lines wider than 5 µm, run above 50 µm | no such line (the core has no TopMetal2) | 0 |

Its tests (`make test-rules`, about 2 s) draw their own layouts: one clean layout with each rule met at
its limit, a tie at 19.5 µm and one at 21.5 µm, no tie at all, a Metal1 and a Metal3 line at 0.02 µm
under their wide spacing, a 10 µm Metal2 plate at 0.5 µm, a TopMetal2 pair at 4 µm, and a missing and
a garbled file. All ten pass, and the nine tests of the balance bench pass.

## Planted layout fault

`tests/faults/dummy_on_b3.patch` ties every terminal of link B's right-hand dummy inverter to b3 instead
of its rails. LVS still matches, because a shorted dummy is dropped, but b3 goes from 63.4 fF to
100.8 fF of wiring and carries the 50 shorted MOS of the dummy, while b0 to b2 stay within 0.1 fF of
their values. phase_net_balance reads 51.7% and fails, which is the [[fault]] entry of
`signoff/kq_core.toml`. The whole generator's phase_error row would see the same fault only once the
extracted core does its job (see below).

## Design failures

| failure | cause | fix |
|---|---|---|
| TopMetal1 width errors on 2.0 µm units (link A's first size) | the generator draws the top plate's TopMetal1 0.2 µm inside each edge of the MIM, 1.6 µm wide against the rule's 1.64 µm | each unit's top plate is covered by a TopMetal1 strip 1.64 µm high |
| Via4 too close to the MIM | a Via4 must stay 0.81 µm from a MIM (Magic's MIM.i), and the plate's own margin is 0.6 µm | Metal5 tabs carry the bottom plates' vias outside the plate |
| TopVia1 enclosure (TV1.d) at the array islands | the island's via sat 0.5 µm off the strip's centre line | the island is centred on the strip |
| rppd extracted as no device | Magic writes no EXTBlock, and an rppd drawn without its guard ring is not extracted at all | EXTBlock added to the GDS by kq_extblock.py; the guard ring kept |
| Metal2 spacing between gate stubs | an nmos stub to a high gate track passed a pmos stub to a lower one at the same x | nmos gate nets below the shared ones, pmos gate nets on top; track pitch 0.52 µm |
| LVS mismatch on the link capacitors | four unit cells have twice the perimeter of the schematic's single capacitor | the schematic has four unit capacitors per link capacitor |
| 100 fF and more on each phase net in the first floorplan | 413 µm phase lines between vss shields at 0.5 µm, capacitor arrays at the far left | shields dropped, lines at 1.6 µm pitch between the link rows, arrays over the inverters: a-nets from 216 fF to 128 fF |
| in-to-out coupling of 15 fF in the arrays | both plates of a unit came down on neighbouring Metal4 drops | top plates on Metal2 drops, bottom plates on Metal4 |
| 1.2 fF to 4.7 fF of imbalance between the phase nets | `out` spine next to `gn`, and a riser beside a spine | spines of the link inverter and the damping cell at 1.2 µm pitch, `out` farthest from `gn` |
| operating point lost on the extracted core, a quad run 30 times as long | nodes held only by capacitors: the dummy capacitors' plates, and the body of every rppd piece, which Magic extracts as a node of its own | dummy ring tied to vss; for the bodies, a simulation of the extracted core needs the ngspice option rshunt=1e12 (5 periods at slow_cold: 516 s without it, 16 s with it, the same waveforms) |
| LVS mismatch on the pmos gate bias resistor (60 µm drawn, 30 µm in the schematic) | the script's size table had one length for every bias resistor | a length per resistor, rbp_l in the table |
| balance 2.7% once the signal nets took the tracks next to the rows | a damping cell's second output got the farther track in both channels, and its spine stood next to a gate spine | the outputs swap their order between the channels; spines a, vss, b |
| LVS mismatch, a damping cell's gate nets split | with a gate spine first, the Metal5 tab of a capacitor's bottom plate missed its plate, which covers only the four spines nearest the capacitors | gate spines kept in those four places, the outputs and vss left of them |
| n shorted to a0 with the lines on Metal5 | the via stack of an M2 drop puts a Metal4 pad on the line, 0.3 µm from another net's Metal4 riser; the placement check compares runs on one metal only | a check that kept Metal4 runs 0.55 µm from an M2 drop's landing cleared it, but Metal5 lines gave more capacitance, so the lines stayed on Metal3, where an M2 drop lands with one via and the check is not needed |
| M1.b and M2.b errors after moving the pmos devices up | the pins of a generator cell moved with Magic's move were read at the old place, so the stubs' pads missed the strips | each pmos is placed anew at its final height |
| DRC errors seen after a change that had been undone | `signoff run` checks the GDS in build/ and does not rebuild it | `make layout` before every run |
| balance 1.74% with link B's 5.8 µm capacitors | b0 had a3 beside it in the upper group and b3 had vss | a vss line between a3 and b0 |
| unequal neighbours: a1-a2 coupled 14.9 fF and a3-a0 4.7 fF, b1-b2 8.7 fF and b3-b0 3.2 fF, with every net's total within 0.7% | four phase lines side by side have no 3-0 pair, and the first capacitor square stacked C1 over C2 and C3 over C0; the balance row summed each net and could not see it | a vss line between every two phase lines, the circulant square, and the phase_coupling_balance row |

## What is not done

- The phase nets still carry far more wiring than the aim of 30 fF on each of a0 to b3 and 40 fF on p
  and n: 102.5 to 103.3 fF on the a nets, 67.6 to 68.9 fF on the b nets and 51 fF on p and n (the shields
  added about 7 and 5 fF to the first layout's 96 and 63 fF). The cells alone put about 59 fF on an a net
  and 42 fF on a b net (first layout's table above), so no placement of these cells reaches the aim. It
  needs new cells: a link inverter whose `out` is one short strip between the base pair and the segments
  instead of two tracks and a spine 40 µm high through a frame of 65 bus tracks (19 fF today), a damping
  cell outside that frame (11 fF), and capacitor arrays whose drops do not run past every lower unit and
  the dummy row (11 to 14 fF). With the cells as they are, the lines between them cannot be made much
  shorter: the four inverters of a row span 138 µm, and the damping cells and the second dummy add 80 µm
  to link A's lower lines.
- The extracted core still does not do its job. On this layout a design run of all twelve corner points
  (`signoff sim benches/kq_extracted.toml quad --samples 0`, 24 December 06:21) settles and meets the
  corner rows only at fast_cold; at typical and at the slow corners the core's phase nets carry 0.024 to
  0.041 Vpp and the outputs do not settle. The design notes, section "The whole generator on the extracted
  core", give every point and where the amplitude goes: a link node passes about 2C/C_tot of its input,
  and this wiring takes link A from 0.72 to about a third. On the first layout a run at typ 5.4 GHz had
  given 0.039 Vpp and a worst step error of 5.2° (core sizes of 04:10).
- A run on the extracted core takes about 2.7 times as long as on the schematic (299 to 324 s against
  about 116 s, both with seven or eight runs sharing the machine), because the extraction has a device per finger, the 200
  shorted dummy devices and about 4,500 capacitors. Without the option
  rshunt=1e12 it takes far longer, and at slow_cold the operating point fails.
- The area was not minimised. The band switches take 50 µm of each row for their 32 spines, and the
  frame of every cell is as tall as the band switches need.
- The layout follows the sizes of the schematic as of 24 December, 04:10 (segments of 0.24, 0.48, 0.24
  and 0.77 µm, pmos gate bias of 30 µm, link capacitors of 4.8 and 5.8 µm); any later change of size
  must be copied into the script's table.
- Antenna rules and density were not checked; signoff runs neither here.
