# kq_bias design notes

kq_bias makes one reference current that holds over the corners and mirrors it to every bias
line of kudu-quad. The reference is the sum of two parts. A PTAT part comes from two SiGe HBTs at
8:1 emitter area, whose VBE difference sits across an rppd. A CTAT part is the gate voltage of one
long nmos across a second rppd. The two parts have opposite temperature slopes, and the nmos
threshold, which is higher at ss, lifts the CTAT part at the slow corners, where the rppd is 10%
higher and would otherwise lower the current. Every mirror is cascoded, so that a line keeps its
ratio whatever the supply and the line's own voltage are. Every figure here is from the schematic.

The ports:

`kq_bias bin bna fba pba bnb fbb pbb ib_buf0 ib_buf1 ib_buf2 ib_buf3 vdd vss`

| port | feeds | current at typical | diode on the line |
|---|---|---|---|
| bin | the input stage's nmos gates | 43.9 uA, 22 units | nmos 1.47 um, 30 uA/um |
| bna, bnb | link A's and link B's nmos gates | 19.9 uA, 10 units | nmos 0.48 and 0.44 um |
| fba, fbb | the links' footers | 23.7 uA, 12 units | nmos 0.19 um |
| pba, pbb | the links' headers | 24.1 uA, 12 nmos units | pmos 0.5 um |
| ib_buf0 to ib_buf3 | the buffers, joined on ib_buf in kq_top | 51.1 uA each, 25 units from pgb | nmos 0.65 um in each buffer |

## How the cell works

**Core.** xp1 and xp2 force equal currents into the unit HBT xq1 and the eight units xq2a to
xq2h. The eight units carry their current at one eighth of the density, so the difference of the
two VBEs, VT ln 8, lies across xr1 (11.5 kOhm). The core's current is therefore 4.7 uA at
typical and proportional to absolute temperature. The HBT collector currents do not follow their
collector voltages (an Early voltage of 189 V in the kit's model), which is what keeps the core flat
over the supply. The HBTs run with the model's self-heating off (`selft=0`), because at 5 uA their
temperature rise is below 0.1 K and the thermal node stalls the solver at zero current and at
-40 C.

**Copies of the core.** xp5 copies the core current into xq5, a unit HBT diode on node d3 that
repeats q1. The PTAT sink xq3a to xq3h and the cascode bias sink xq4 hang from d3, never from the
core's own node d1. At the cold corners the collectors of these copies (pg and vcp) rest up to
0.34 V below their bases, so on d1 they tied the core to the pg and vcp loops while the solver
searched for the operating point (section "Operating point").

**Sum.** The line master is a cascoded pmos diode on node pg. Two high-impedance sinks draw its
current. xq3a to xq3h with xr1c are a copy of xq2 and xr1, and draw the PTAT part (4.7 uA). The
follower xm4 draws the CTAT part. xm3 carries a copy of the core current from xpc, and the
follower xm4 holds its gate, node vgs, at xm3's gate voltage, so xm4 draws vgs/xr3 (7.1 uA at
typical) from pg whatever pg is. The sum, 12 uA, is 2 uA for each of the master's six unit
fingers.

**Mirrors.** Every mirror device is a pair: a bottom finger of 1 um by 0.26 um on the master's
gate and a cascode finger of 1 um by 0.5 um. All pmos cascodes share vcp, which a replica of two
mirror units (xpv, xpvk) sets from a copy of the core current (xq4) through xrv, so that every
pmos bottom finger, the master's included, sits at the same 55 to 110 mV drain voltage. The nmos
master n1 is built the same way and sets its own cascode bias vcn with xrn1. The four buffer
outputs hang from a second master, pgb, fed from n1, so that pg carries only the lines' gates.
The mirror ratio of a line is its number of unit fingers, at 2 uA each at typical.

**Start-up.** The core has a zero-current state. While su is high, xms pulls the core's pmos
gates down. The pull-up xpu holds su high until two devices in series pull it down: xmk, whose
gate is the nmos master n1, and xmkk, which mirrors the collector current of xqk, a unit HBT on
d1 itself. su therefore falls only once the whole chain runs (n1) and the core's own HBT carries
its current (xqk). xqk's collector sits on the pmos diode xpkd, as q2's sits on xp2, so it never
saturates. Once the core runs, su rests at 16 to 98 mV, where xms is off.

## Sizes and their reasons

| devices | size | reason |
|---|---|---|
| xq1, xq2a to xq2h | npn13G2, Nx = 1, 1 and 8 units | ln 8 gives 54 mV at 27 C; unit emitters match |
| xr1, xr1c | rppd 1 um by 44.2 um, 11.5 kOhm | 4.7 uA, 40% of the sum at typical |
| xp1, xp2, xp5, xpc, xpkd, xpk2 | pmos 4 um by 1 um | xp1's drain sits at a VBE and xp2's at a VSG; at L = 1 um the reference moves 0.9% from 1.08 to 1.32 V |
| xq5 | npn13G2, one unit | repeats q1 at d3 for the copies |
| xm3, xm4 | nmos 10 um by 1 um, 2 fingers | long sg13_lv nmos have a low threshold: vgs is 0.25 V at typical and 0.32 V at slow_cold |
| xr3 | rppd 0.5 um by 67.4 um, 35 kOhm | 7.1 uA, 60% of the sum; the ratio of the two parts flattens the temperature slope |
| mirror bottom finger | pmos or nmos 1 um by 0.26 um, 2 uA | one finger width everywhere (see the design failures); short, because the cascode fixes its drain |
| mirror cascode finger | 1 um by 0.5 um | low saturation voltage for the 0.18 V left at fba; small gate area on vcp |
| xpv, xpvk, xrv, xq4 | two units, 20 kOhm, one unit HBT | 55 mV at -40 C to 110 mV at 85 C across the bottom fingers, a PTAT drop that follows their saturation voltage |
| xrn1 | rppd 1 um by 32 um, 8.3 kOhm | vcn 0.1 V above n1 for the nmos cascodes |
| pgb master | ten units, 20 uA | 1:2.5 to each buffer output |
| xpu | pmos 0.15 um by 1 um, 2.9 to 10 uA | holds su high against the solver's node shunts while the core is off |
| xmk | nmos 16 um by 0.5 um, 4 fingers | sinks the pull-up with n1 down to 0.29 V (ff_low_hot) |
| xqk, xnkd, xmkk | one HBT unit; nmos 2 um by 1 um; nmos 8 um by 1 um | xmkk sinks four times the HBT copy, up to 19 uA; eight times failed at slow_cold (section "What failed") |
| xms | nmos 0.5 um by 0.5 um | pulls pgp down strongly while su is high |
| xcin, xcfa, xcfb, xcpa, xcpb | cap_cmim 10 um square, 150 fF | against the kick-back of the stages |
| xcna, xcnb | cap_cmim 8.5 um square, 108 fF | 0.94 ns at slow_hot on the 20 uA diodes |

To rescale a line, change the `ng` and `w` of both devices of its pair together (w = ng times
1 um). The reference does not depend on the number of lines.

## Operating point

Every whole-circuit bench starts from the operating point, so it must converge by Newton, gmin
stepping or source stepping, never by ngspice's transient operating point, which can leave a
bias loop metastable. With the cell as it stands, dynamic gmin stepping finds the point in every
run listed below. Plain Newton iteration from zero does not converge for the whole cell, with or
without this fix.

### What failed

With the previous cell (HBT copies on d1, start-up released by n1 alone), the whole circuit's operating point at fast_cold 5.9 GHz failed
by every method (quad deck, 15 s to the error, "Timestep too small; initial timepoint: trouble
with xdut.xbias.xq1"). The cause was found in design runs of kq_bias alone: a DC supply, each line
on its diode, the four buffer outputs on one nmos diode of 2.6 um, `op` with the kit's corner
libraries, about 1 s a run. A second deck without the buffer diode failed gmin stepping at three
of the four corners too.

| cell | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| previous cell | source stepping | transient op only | source stepping | source stepping |
| the core alone (xp1, xp2, xq1, xq2, xr1) | Newton | Newton | | Newton |
| previous cell, xq3 and xq4 replaced by ideal 4.8 uA sinks | gmin stepping | gmin stepping | gmin stepping | gmin stepping |
| previous cell, the copies on their own diode d3 | gmin stepping | gmin stepping | gmin stepping | gmin stepping |

With ngspice's debug output, dynamic gmin stepping of the previous cell stalled at
1.06e-7 S at typical, with NaN at d1 in the failed steps. A gmin path made by hand shows why. A
conductance g from every node of the cell to vss, swept from 1 mS down to 1 pS in a DC sweep,
makes d1 jump by 0.148 V at g = 0.93 uS at slow_cold. Just above that point the shunts starve the
core (d1 at 0.64 V, a few nA in q1) while the CTAT part still sinks pg and runs n1 (0.45 V), so the
start-up device, which watched n1 alone, has already let go (su at 6 mV).
When the core then turns itself on, the path jumps, and gmin stepping, which can only follow a
continuous path, stops. The copies' bases on d1 made this worse, because their collectors on pg
and vcp loaded the core from the two loops.

The copies on d3 alone cured the four corners of the cell alone and the 12 whole-circuit quad runs,
but not the crossing ss_fast_passives at 4.9 GHz, where the whole circuit again ended in the
transient operating point (quad, 17 of 18 crossing runs by gmin stepping). The start-up was then
changed so that su falls only once an HBT on d1 carries current, which no node shunt can stand in
for. With it the hand-made gmin path has no jump at any of the twelve corners and crossings (the
largest step of d1 between sweep points is 0.021 to 0.096 V, against 0.148 V before).

Three neighbouring start-ups were tried in the same design runs and failed at slow_cold, so the
sizes sit in a window:

| start-up | result in the cell alone | why |
|---|---|---|
| four HBTs on d1 pulling su down directly, xpu 0.15 by 1 um | gmin stepping everywhere, 30 of 30 whole-circuit quad runs | the HBTs saturate, and in a transient d1 drifts by 2.3 mV in 3 ns with 1.78 ps steps but 0.3 mV in 20 ns with 20 ps steps: a step-size artifact, which moved d1 by -3.0 mV in the quad deck at typical 5.4 GHz with or without the LO |
| the same HBTs on a replica diode fed from pgp | transient op at slow_cold | not analysed further; the replica is fed from pgp, which the node shunts also drive |
| the chosen kill with xmk and xmkk twice as wide (eight times xnkd) | transient op at slow_cold | with a fixed 1 uS on every node, the shunts on kd and kg turn xmkk on while the core is starved (d1 at 0.50 V); at 0.2 to 0.3 uS ngspice finds no point |
| the chosen kill with xpu 0.15 by 2 um | transient op at slow_cold | not analysed further |

With the chosen sizes and fixed shunts (ngspice's `gshunt`) of 1e-5 to 1e-8 S on every node at
slow_cold, every point converges, and su stays at 0.37 to 0.44 V while the core comes up between
0.5 and 0.3 uS.

### Runs with the fixed cell

| bench | points | how the operating point converged | time |
|---|---|---|---|
| kq_bias alone, op, two decks | typ, slow_cold, slow_hot, fast_cold, the six crossings, tt_rw_cb, tt_rb_cw | dynamic gmin stepping in every run | about 1 s a run |
| quad | 4 corners at 4.9, 5.4 and 5.9 GHz | dynamic gmin stepping, 12 of 12 | 9 min for 12 runs on two threads, 76 to 98 s of transient a run |
| quad, crossing runs | the six crossings at 4.9, 5.4 and 5.9 GHz | dynamic gmin stepping, 18 of 18 | 14 min for 18 runs, 82 to 100 s a run |
| idle | 4 corners and the six crossings at 4.9, 5.4 and 5.9 GHz | dynamic gmin stepping, 30 of 30 | 2 min 38 s and 4 min 9 s |
| noise, gm_eff, isolation | slow_cold and fast_cold at 5.9 GHz | dynamic gmin stepping, 2 of 2 each | 48 s, 85 s and 31 s for two runs |

The model bench was not run. noise, gm_eff and isolation were run at two points only.

## Line currents at the corners and crossings

lines deck, each line into a replica of its diode held at the line's voltage and the buffer line
into the four buffers, read 290 ns after a 1 us ramp; 12 runs in 60 s on two threads. Ratios are
to typical:

| line | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| bin | 43.9 uA | 0.965 | 0.975 | 1.022 |
| bna | 19.9 uA | 0.959 | 0.972 | 1.022 |
| bnb | 19.9 uA | 0.957 | 0.972 | 1.022 |
| fba, fbb | 23.7 uA | 0.926 | 0.924 | 1.024 |
| pba, pbb | 24.1 uA | 0.951 | 0.952 | 1.034 |
| ib_buf0 to 3 | 51.1 uA | 0.914 | 0.947 | 1.035 |

| line | sf | fs | ff_low_hot | ss_high_cold | ss_fast_passives | ff_slow_passives | tt_rw_cb | tt_rb_cw |
|---|---|---|---|---|---|---|---|---|
| bin | 1.051 | 0.952 | 1.021 | 0.994 | 1.187 | 0.823 | 0.900 | 1.122 |
| bna, bnb | 1.051 | 0.952 | 1.022 | 0.992 | 1.174 to 1.177 | 0.823 | 0.901 | 1.122 |
| fba, fbb | 1.047 | 0.954 | 1.023 | 0.989 | 1.088 | 0.826 | 0.902 | 1.120 |
| pba, pbb | 1.052 | 0.951 | 1.030 | 0.992 | 1.160 | 0.834 | 0.902 | 1.120 |
| ib_buf0 to 3 | 1.048 | 0.955 | 1.040 | 0.981 | 1.104 | 0.835 | 0.902 | 1.119 |

Against the previous cell on the same deck and loads, the fix moves every line by +0.01 to
+0.11%. fba, fbb and the buffer lines lose most at the slow corners. fba sits at 0.90 V at
slow_cold, which leaves 0.18 V for its mirror pair, and the buffer current passes three mirrors
(pg to n1 to pgb to the output), so ib_buf is 0.914 of typical at slow_cold.

The current is a voltage over an rppd, so it follows the rppd as 1/R (tt_rw_cb and tt_rb_cw).
At the locked corners the nmos threshold moves with the rppd and cancels it. Where they move
apart, the two add: 1.19 with ss transistors and best-case rppd, 0.82 with ff transistors and
worst-case rppd. Those two crossings are outside 0.9 to 1.1 and are recorded, not met.

## Headroom at slow_cold

Node voltages after the ramp (ss, 1.08 V, -40 C):

| branch | stack |
|---|---|
| core, xp1 and xq1 | VSD 0.29 V, VBE 0.79 V |
| core, xp2 and xq2 | VSG 0.55 V, VCE 0.49 V, delta-VBE 0.04 V |
| kill copy, xpkd and xqk | VSG 0.54 V, VCE 0.54 V (VBC 0.25 V) |
| follower gate, xpc, xm4 and xm3 | VSD 0.36 V, VGS 0.41 V, VGS 0.32 V |
| sum, master pair, xm4 | pair 0.59 V (bottom finger 0.06 V), VDS 0.17 V, vgs 0.32 V |
| sum, master pair, xq3 | pair 0.59 V, VCE 0.45 V (VBC 0.30 V) |
| fba line | pair 0.18 V, diode 0.90 V |
| pba line | diode VSG 0.86 V, nmos pair 0.22 V |

## Start-up

The block's startup deck (1 us supply ramp, every line loaded with the present stages' gates and
the four buffers, each line and each self-biased node of the cell compared 20 ns after the ramp
with its value 200 ns later), 12 runs in 25 s:

| corner | settle_err_mv | worst node | su, mV |
|---|---|---|---|
| typ | 1.43 | vcp | 29 |
| slow_cold | 3.27 | pgb | 25 |
| slow_hot | 4.01 | vcp | 16 |
| fast_cold | 1.18 | pgb | 61 |
| sf | 1.51 | vcp | 32 |
| fs | 1.36 | vcp | 27 |
| ff_low_hot | 1.08 | vcp | 22 |
| ss_high_cold | 2.81 | pgb | 57 |
| ss_fast_passives | 3.69 | pgb | 21 |
| ff_slow_passives | 2.01 | vcp | 98 |
| tt_rw_cb | 1.85 | vcp | 32 |
| tt_rb_cw | 1.07 | vcp | 27 |

The project's start-up row, `signoff sim signoff/kudu_quad.toml startup --corner
typ,slow_cold,slow_hot,fast_cold --at freq_ghz=4.9,5.4,5.9`, 12 runs in 1 min 56 s: settle_err_mv
1.46 (typ), 3.29 (slow_cold), 4.06 (slow_hot) and 1.20 (fast_cold) at each frequency, worst node
vcp or pgb, the limit 60 mV. That bench does not yet probe the new nodes d3, sk, kd and kg; the
block's deck does, and none of them is the worst.

Node voltages after the ramp:

| node, V | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| d1, d3 | 0.707 | 0.787 | 0.643 | 0.781 |
| pgp | 0.689 | 0.535 | 0.534 | 0.854 |
| su | 0.029 | 0.025 | 0.016 | 0.061 |
| sk | 0.022 | 0.021 | 0.013 | 0.045 |
| kd | 0.689 | 0.538 | 0.536 | 0.854 |
| kg | 0.360 | 0.409 | 0.387 | 0.334 |
| pg | 0.703 | 0.488 | 0.569 | 0.840 |
| vcp | 0.586 | 0.448 | 0.422 | 0.763 |
| n1 | 0.386 | 0.483 | 0.405 | 0.372 |
| pgb | 0.700 | 0.489 | 0.567 | 0.835 |

## Time constants

lines deck, time to 63% of a step of 2% of the line's current, in ns. The first figure is the
diode with its decoupling capacitor (`--at loads=0`), as the time constant is defined; the second
is the line with the gates of the present stages on it:

| line | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| bin | 0.41 / 2.76 | 0.45 / 3.18 | 0.51 / 3.58 | 0.36 / 2.41 |
| bna | 0.75 / 3.20 | 0.82 / 3.67 | 0.94 / 4.11 | 0.62 / 2.80 |
| bnb | 0.77 / 3.33 | 0.85 / 3.81 | 0.97 / 4.27 | 0.64 / 2.90 |
| fba, fbb | 1.29 / 2.31 | 1.38 / 2.34 | 1.58 / 2.57 | 1.03 / 1.99 |
| pba, pbb | 1.31 / 4.22 | 1.52 / 4.46 | 1.70 / 4.90 | 1.04 / 3.76 |
| ib_buf | 3.21 / 3.06 | 3.79 / 3.54 | 4.36 / 4.06 | 2.69 / 2.56 |

Every line meets 2 ns as defined, at most 1.70 ns, except ib_buf, which is the buffers' own node
(0.49 pF and a diode in each buffer). With the stages on them the lines take up to 4.90 ns; that
part is set by the stages' gate resistors and gates.

The internal nodes, from a design experiment on a copy of the cell with pg, pgb and vcp brought out
as ports, in the lines deck's loads and buffers, with a step of 2% of each node's branch current
(about 3 s a run):

| node | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| pg | 2.37 | 3.52 | 2.43 | 2.47 |
| pgb | 1.83 | 2.75 | 1.77 | 2.03 |
| vcp | 10.7 | 15.1 | 15.3 | 10.4 |

pgb, with half the previous buffer mirrors' fingers on it, is within 2 ns at typ and slow_hot but not at
slow_cold (2.75 ns) and fast_cold (2.03 ns). pg and vcp are slower than 2 ns everywhere.

### Do these nodes move under the LO?

quad starts from the operating point, so a slow node matters only if the LO moves it. Design
experiments on copies of the quad deck's runs recorded the bias nodes from t = 0, with the mean
over LO periods 0 to 8, 40 to 48 and 100 to 108 taken against the operating point (about a
minute a run). The same deck at typical with the LO amplitude set to zero gave no movement at all (below
1e-8 mV), so the operating point is the circuit's true rest.

| node | typ 5.4 GHz | slow_cold 5.9 GHz | slow_hot 5.9 GHz | fast_cold 5.9 GHz |
|---|---|---|---|---|
| pg, mV | +0.03 / -0.03 / +0.02 | +0.02 / -0.25 / +0.05 | +0.10 / -0.07 / +0.03 | +0.01 / -0.02 / +0.01 |
| pgb, mV | +0.08 / -0.07 / +0.02 | +0.11 / -0.23 / -0.03 | +0.22 / -0.13 / +0.02 | +0.05 / -0.04 / 0.00 |
| vcp, mV | +0.49 / -0.06 / -0.07 | +0.89 / +0.04 / -0.12 | +1.34 / -0.05 / -0.16 | +0.14 / +0.01 / -0.02 |
| d1, pgp, mV | 0.00 in each window | 0.00 | 0.00 | 0.00 |
| ib_buf, mV | +4.58 / +0.11 / +0.02 | +7.37 / +0.69 / +0.20 | +5.85 / +0.34 / +0.12 | +0.88 / +0.15 / +0.03 |
| bna, mV | -2.99 / -0.43 / -0.04 | +3.67 / +0.39 / +0.10 | +1.02 / +0.07 / +0.02 | -2.87 / -0.27 / -0.02 |

The LO moves pg and pgb by at most 0.25 mV and vcp by at most 1.34 mV, in the first periods, when
the lines jump as the stages start to swing and kick the cascodes' gate-drain capacitance. By
periods 100 to 108 they are within 0.05 mV (pg, pgb) and 0.16 mV (vcp) of the operating point. The
lines themselves move more (ib_buf by up to 7.4 mV) and settle with their own time constants. In
the quad runs the output steps change by at most 0.0064 degrees over the last windows (slow_hot
5.9 GHz), and every point settles. pg, pgb and vcp were therefore not shortened. By estimate,
cutting vcp to 2 ns would take five to eight times the replica's current, 20 to 40 uW more.

## Power

The block's own branches (reference, masters and line diodes, the four buffer outputs left out),
lines deck: 0.316 mW at typical, 0.260 to 0.355 mW over the corners and crossings. The fix adds
23 uW at typical to the previous cell's 0.293 mW: the pull-up xpu (5.6 uA), the copies' diode d3
(4.7 uA) and the kill copy (twice 4.7 uA).

## Whole-circuit checks

The whole generator on this kq_bias, with the two-stage buffers, settles and meets every corner row
at all twelve points in the sign-off run of 25 Dec 05:20 (design notes, "All twelve points"; start-up
at most 3.12 mV, idle ripple at most 0.011 mV). The table below is an earlier design run of quad,
on the schematic, with the present input stage and links but the three-stage buffer that came before
the present one, which is why its power is above 14 mW:

| points | phase_err_deg | amp_imb_db | swing_min_vpp | power_mw |
|---|---|---|---|---|
| typ, 4.9 / 5.4 / 5.9 GHz | 0.347 / 0.396 / 0.458 | 0.003 | 1.245 to 1.259 | 15.75 / 16.51 / 17.09 |
| slow_cold | 0.682 / 0.648 / 0.564 | 0.013 to 0.063 | 0.957 to 1.122 | 11.27 to 11.91 |
| slow_hot | 0.186 / 0.200 / 0.144 | 0.037 to 0.093 | 0.855 to 1.056 | 11.27 to 11.80 |
| fast_cold | 0.296 / 0.340 / 0.248 | 0.001 | 1.374 to 1.375 | 20.18 to 22.05 |
| the six crossings, 18 runs | 0.196 to 0.708 | 0.001 to 0.024 | 0.927 to 1.416 | 11.92 to 20.29 |

Every point settled, the worst remaining step change being 0.0064 degrees. The supply power was
above the specification's 14 mW at typical with that buffer; kq_bias takes 0.32 mW of it. With the
present buffer the sign-off run gives 13.29 mW.

## Design failures

| failure | cause | fix |
|---|---|---|
| Line currents followed the supply by +25%/V with plain pmos mirrors of L = 0.5 um (bna 0.932 at slow_cold, 0.989 at ss_high_cold) | sg13_lv mirrors follow their drain voltage: a master diode sits at its VSG while an output sits at vdd minus the line voltage | cascode every mirror, with the bottom fingers of master and outputs at one drain voltage |
| A buffer output of 124 um in four fingers gave 19 uA where 98 uA was meant | the kit's model loses a single finger of 31 um (a 32 um finger carries 0.29 of its width ratio); fingers of 8 and 16 um differ by 7% in current per um | every mirror built from one unit finger of 1 um |
| nmos master at n1 = 1.04 V, bottom device at 10 mV | the cascode bias diode had a lower density than the cascodes, so vcn sat below the cascodes' need | vcn set by the master's own resistor xrn1 |
| Every line at zero current | vcp was taken from the buffer master, which is fed through the pmos cascodes that vcp biases | vcp from a replica fed by an HBT copy of the core current |
| The operating point failed at slow_cold (NaN in quad) and, with the kill device on d1, settled in a second state with d1 at 0.51 V and pg at 0 V | a starved line master leaves pg near vss, xq3 saturates and draws base current from d1, so the core starves and keeps vcp high | the kill device watches n1, the end of the chain |
| The whole circuit's operating point failed by every method at fast_cold 5.9 GHz (transient op, "trouble with xq1"); kq_bias alone needed source stepping or the transient op at every corner | the start-up let go on n1, which the CTAT part runs while the solver's node shunts starve the core, so the gmin path jumped when the core came on; the copies' bases on d1 tied the core to the pg and vcp loops | the copies on their own diode d3, and su pulled down only through n1 and an HBT copy of q1 in series, with a pull-up that holds su high against the shunts |
| With the copies on d3 alone, the crossing ss_fast_passives at 4.9 GHz still ended in the transient op | the start-up cause above | the start-up above |
| With four saturated HBTs on d1 as the kill, d1 drifted by 2 to 3 mV in every quad run, with or without the LO | a step-size artifact of the saturated HBTs: 2.3 mV in 3 ns with 1.78 ps steps, none with 20 ps steps | xqk's collector on a pmos diode, mirrored to the kill nmos xmkk |
| Time constants of 2.2 to 2.5 ns at slow_hot on the link gate lines | with the current now held at slow_hot, 150 fF on those 10 uA diodes is too much | 108 fF |
| vcp settled in 40 to 60 ns | cascodes of 2 um by 1 um put 5 pF on vcp | cascode fingers of 1 um by 0.5 um and the replica bias: 10 to 15 ns |
| Currents read in an exploration deck as the emitter voltage | a `meas` on a source inside the subcircuit failed and kept the previous value | measure `i(v.xdut.NAME)` and preset the probe to -1 before each `meas` |

## What is not met

- The crossings ss_fast_passives (up to 1.19) and ff_slow_passives (down to 0.82), where the
  transistors and the rppd move apart.
- The internal nodes vcp (10 to 15 ns) and pg (2.4 to 3.5 ns), and pgb at slow_cold and fast_cold (2.75 and 2.03 ns),
  against the architecture's 2 ns. The LO moves them by at most 1.34 mV and every quad point
  settles, so they were left as they are.
- The line time constants with the stages' gates on them (up to 4.90 ns on pba at slow_hot), and
  ib_buf, the buffers' own node, at 2.7 to 4.4 ns.
- Plain Newton iteration does not find the operating point. Dynamic gmin stepping does, in every
  run listed, but the start-up's sizes sit in a window (section "What failed").
- The operating point of the model bench was not run, and noise, gm_eff and isolation only at
  slow_cold and fast_cold 5.9 GHz.
