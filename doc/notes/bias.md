# kq_bias design notes

kq_bias makes one reference current that holds over the corners and mirrors it to every bias
line of kudu-quad. The reference is the sum of two parts. A PTAT part comes from two SiGe HBTs at
8:1 emitter area, whose VBE difference sits across an rppd. A CTAT part is the gate voltage of one
long nmos across a second rppd. The two parts have opposite temperature slopes, and the nmos
threshold, which is higher at ss, lifts the CTAT part at the slow corners, where the rppd is 10%
higher and would otherwise lower the current. Every mirror is cascoded, so that a line keeps its
ratio whatever the supply and the line's own voltage are. Every figure here is from the schematic.

The ports are those of the previous cell, and each line keeps its diode and density:

`kq_bias bin bna fba pba bnb fbb pbb bnd bpd ib_buf0 ib_buf1 ib_buf2 ib_buf3 vdd vss`

## How the cell works

**Core.** xp1 and xp2 force equal currents into the unit HBT xq1 and the eight units xq2a to
xq2h. The eight units carry their current at one eighth of the density, so the difference of the
two VBEs, VT ln 8, lies across xr1 (11.5 kOhm). The core's current is therefore 4.8 uA at
typical and proportional to absolute temperature. The HBT collector currents do not follow their
collector voltages (an Early voltage of 189 V in the kit's model), which is what keeps the core flat
over the supply. The HBTs run with the model's self-heating off (`selft=0`), because at 5 uA their
temperature rise is below 0.1 K and the thermal node stalls the solver at zero current and at
-40 C.

**Sum.** The line master is a cascoded pmos diode on node pg. Two high-impedance sinks draw its
current. xq3a to xq3h with xr1c are a copy of xq2 and xr1, and draw the PTAT part (4.8 uA). The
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

**Start-up.** The core has a zero-current state. While the nmos master n1 carries nothing, the
weak pull-up xpu holds su high and xms pulls the core's pmos gates down. Once the mirrors run, the
long nmos xmk pulls su to 4 to 13 mV, where xms is off. xmk watches n1 rather than the core (see
the design failures below).

## Sizes and their reasons

| devices | size | reason |
|---|---|---|
| xq1, xq2a to xq2h | npn13G2, Nx = 1, 1 and 8 units | ln 8 gives 54 mV at 27 C; unit emitters match |
| xr1, xr1c | rppd 1 um by 44.2 um, 11.5 kOhm | 4.8 uA, 40% of the sum at typical |
| xp1, xp2, xpc | pmos 4 um by 1 um | xp1's drain sits at a VBE and xp2's at a VSG; at L = 1 um the reference moves 0.9% from 1.08 to 1.32 V |
| xm3, xm4 | nmos 10 um by 1 um, 2 fingers | long sg13_lv nmos have a low threshold: vgs is 0.25 V at typical and 0.32 V at slow_cold |
| xr3 | rppd 0.5 um by 67.4 um, 35 kOhm | 7.1 uA, 60% of the sum; the ratio of the two parts flattens the temperature slope |
| mirror bottom finger | pmos or nmos 1 um by 0.26 um, 2 uA | one finger width everywhere (see the design failures); short, because the cascode fixes its drain |
| mirror cascode finger | 1 um by 0.5 um | low saturation voltage for the 0.18 V left at fba; small gate area on vcp |
| xpv, xpvk, xrv, xq4 | two units, 20 kOhm, one unit HBT | 55 mV at -40 C to 110 mV at 85 C across the bottom fingers, a PTAT drop that follows their saturation voltage |
| xrn1 | rppd 1 um by 32 um, 8.3 kOhm | vcn 0.1 V above n1 for the nmos cascodes |
| pgb master | ten units, 20 uA | 1:4.9 to each buffer output; pgb settles in 3.7 to 5.6 ns |
| xpu, xmk, xms | 0.15 um by 8 um, 2 um by 1 um, 0.5 um by 0.5 um | pull-up well under 1 uA; xmk conducts microamps at n1 of 0.37 V |
| xcna, xcnb, xcnd | 8.5 um square, 108 fF | 1.6 ns at slow_hot, where the old 150 fF gave 2.2 ns |
| xcpd | 8 um square, 96 fF | 1.6 ns at slow_hot, where 150 fF gave 2.5 ns |

The line currents at typical and the unit fingers behind them:

| line | fingers | current at typical | diode (unchanged) |
|---|---|---|---|
| bin | 15 | 29.9 uA | nmos 1 um |
| bna, bnb, bnd | 5 | 10.0 uA | nmos 0.3 um |
| fba, fbb | 12 | 23.7 uA | nmos 0.19 um |
| pba, pbb | 12 (nmos) | 24.1 uA | pmos 0.5 um |
| bpd | 5 (nmos) | 10.2 uA | pmos 0.6 um |
| ib_buf0 to 3 | 49 each, from pgb | 100.4 uA | the buffers' diodes |

To rescale a line, change the `ng` and `w` of both devices of its pair together (w = ng times
1 um). The reference does not depend on the number of lines. A line on pg adds 1 um by 0.26 um of
gate for each finger, and pg settles in 2.7 to 5.3 ns with the present 66 fingers.

## Candidates compared

Three cells were run in the lines deck (benches/bias/bias_lines.sp) at the corners, about 8 s
a run. The ratios are each line's current to its typical value; the reference column is the
current of the master alone, read in a design run of a copy of the cell with ammeters in its
branches.

| cell | reference, slow_cold / slow_hot / fast_cold | lines, slow_cold | lines, slow_hot | lines, fast_cold | power at typical |
|---|---|---|---|---|---|
| A: HBT delta-VBE plus nmos VGS over R, cascoded mirrors (chosen) | 0.987 / 0.981 / 1.014 | 0.923 to 0.964 | 0.924 to 0.974 | 1.022 to 1.034 | 0.276 mW |
| B: A with the nine core and copy HBTs replaced by nmos of 4 um by 1 um (r1 85 um) | 0.975 / 0.942 / 1.056 | 0.913 to 0.953 | 0.906 to 0.937 | 1.060 to 1.070 | 0.258 mW |
| the previous delta-VGS cell | | 0.471 to 0.572 | 0.644 to 0.735 | 1.301 to 1.448 | 0.287 mW |

Cell A was chosen. Its reference moves by 0.9% from 1.08 to 1.32 V (ss, -40 C), where B's moves
by 3.6%, because an HBT's collector current does not follow its collector voltage while the
long nmos of B still does (25%/V even at L = 4 um). The HBT delta-VBE is VT ln 8 at every corner,
while B's delta-VGS runs from 64 to 113 mV with the nmos slope factor, so B's PTAT part rises
only 1% from typical to slow_hot where A's rises 7%, and B cannot centre slow_hot and fast_cold
together. B's start-up gate also stayed at 0.22 to 0.28 V at two crossings, because its core
node is one nmos VGS, not a VBE. B was tuned once at typical (total current and the share of the
two parts) and not centred further.

A pure bandgap current (delta-VBE plus VBE over R) was not built. Its temperature-flat mix gives
fast_cold at about 1.12 of typical from the rppd's -11% alone, and VBE over R needs an amplifier
whose input sits at 0.8 V at slow_cold.

## Line currents at the corners and crossings

lines deck, the cell as committed, each line into a replica of its diode held at the line's
voltage and the buffer line into the four buffers, read 290 ns after a 1 us ramp; about 8 s a
run:

| line | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| bin | 29.9 uA | 0.964 | 0.974 | 1.022 |
| bna, bnb | 10.0 uA | 0.961 | 0.973 | 1.023 |
| fba, fbb | 23.7 uA | 0.926 | 0.924 | 1.025 |
| pba, pbb | 24.1 uA | 0.951 | 0.952 | 1.034 |
| bnd | 10.0 uA | 0.961 | 0.973 | 1.023 |
| bpd | 10.2 uA | 0.952 | 0.962 | 1.029 |
| ib_buf0 to 3 | 100.4 uA | 0.923 | 0.958 | 1.034 |

Every line holds slow_cold at 0.92 or more, slow_hot between 0.92 and 0.98, and fast_cold at
1.035 or less. fba, fbb and the buffer lines lose most at the slow corners. fba sits at 0.90 V
at slow_cold, which leaves 0.18 V for its mirror pair, and the buffer current passes three
mirrors (pg to n1 to pgb to the output).

The crossings (the six of the crossing runs and typical with the passives at opposite ends):

| line | sf | fs | ff_low_hot | ss_high_cold | ss_fast_passives | ff_slow_passives | tt_rw_cb | tt_rb_cw |
|---|---|---|---|---|---|---|---|---|
| bin | 1.051 | 0.952 | 1.021 | 0.994 | 1.186 | 0.823 | 0.900 | 1.122 |
| bna, bnb | 1.051 | 0.952 | 1.022 | 0.993 | 1.181 | 0.823 | 0.900 | 1.122 |
| fba, fbb | 1.047 | 0.954 | 1.023 | 0.989 | 1.088 | 0.826 | 0.901 | 1.120 |
| pba, pbb | 1.052 | 0.951 | 1.030 | 0.992 | 1.161 | 0.834 | 0.902 | 1.120 |
| bnd | 1.051 | 0.952 | 1.022 | 0.993 | 1.181 | 0.823 | 0.900 | 1.122 |
| bpd | 1.051 | 0.952 | 1.035 | 0.988 | 1.173 | 0.829 | 0.901 | 1.121 |
| ib_buf0 to 3 | 1.049 | 0.954 | 1.040 | 0.983 | 1.128 | 0.834 | 0.902 | 1.120 |

The current is a voltage over an rppd, so it follows the rppd as 1/R (tt_rw_cb and tt_rb_cw).
At the locked corners the nmos threshold moves with the rppd and cancels it. Where they move
apart, the two add: 1.19 with ss transistors and best-case rppd, 0.82 with ff transistors and
worst-case rppd. Those two crossings are outside 0.9 to 1.1 and are recorded, not met.

## Headroom at slow_cold

Node voltages of the startup deck 220 ns after the ramp (ss, 1.08 V, -40 C):

| branch | stack |
|---|---|
| core, xp1 and xq1 | VSD 0.29 V, VBE 0.79 V |
| core, xp2 and xq2 | VSG 0.55 V, VCE 0.49 V, delta-VBE 0.04 V |
| follower gate, xpc, xm4 and xm3 | VSD 0.36 V, VGS 0.41 V, VGS 0.32 V |
| sum, master pair, xm4 | pair 0.59 V (bottom finger 0.06 V), VDS 0.17 V, vgs 0.32 V |
| sum, master pair, xq3 | pair 0.59 V, VCE 0.45 V (VBC 0.30 V) |
| fba line | pair 0.18 V, diode 0.90 V |
| pba line | diode VSG 0.86 V, nmos pair 0.22 V |

The core and the PTAT sink each fit one junction voltage and one saturation voltage. The
follower branch stacks two gate voltages, but they are gate voltages of long sg13_lv nmos, whose
threshold is low (0.32 and 0.41 V at slow_cold), and the branch keeps 0.36 V for xpc. The
tightest stacks are the fba and pba lines, set by the lines' densities.

## Start-up

startup deck of kq_bias alone (benches/bias/bias_startup.sp): 1 us supply ramp, every line
loaded with the present stages' gates (benches/bias/kq_bias_loads.spice) and the four buffers;
each line and each self-biased node of the cell compared 20 ns after the ramp with its value
200 ns later; about 5 s a run:

| corner | settle_err_mv | worst node | su, mV |
|---|---|---|---|
| typ | 3.02 | vcp | 8.5 |
| slow_cold | 4.91 | pgb | 4.4 |
| slow_hot | 5.24 | vcp | 5.5 |
| fast_cold | 2.60 | vcp | 12.0 |
| sf | 3.13 | vcp | 8.7 |
| fs | 2.92 | vcp | 8.2 |
| ff_low_hot | 2.26 | vcp | 9.1 |
| ss_high_cold | 4.72 | pgb | 8.1 |
| ss_fast_passives | 5.02 | pgb | 4.0 |
| ff_slow_passives | 4.04 | vcp | 13.3 |
| tt_rw_cb | 3.72 | vcp | 8.9 |
| tt_rb_cw | 2.40 | vcp | 8.0 |

The project's startup bench with this cell, `signoff sim signoff/kudu_quad.toml startup --corner
typ,slow_cold,slow_hot,fast_cold --at freq_ghz=5.9`, 87 s for the four runs: settle_err_mv 1.11
(typ), 4.39 (slow_cold), 1.46 (slow_hot), 1.43 (fast_cold). That bench probes only pg, d1 and n1
of this cell. A design run of a copy of it whose node list holds every node of the table below
gave, at 4.9, 5.4 and 5.9 GHz, 3.03 to 3.04 (typ), 4.92 (slow_cold), 5.27 (slow_hot) and 2.62
(fast_cold), worst node vcp or pgb; 12 runs, 4 min 46 s.

Node voltages after the ramp:

| node, V | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| d1 | 0.707 | 0.787 | 0.643 | 0.781 |
| pgp | 0.689 | 0.535 | 0.534 | 0.854 |
| e2 | 0.055 | 0.042 | 0.066 | 0.043 |
| su | 0.008 | 0.004 | 0.005 | 0.012 |
| fg | 0.541 | 0.723 | 0.556 | 0.536 |
| vgs | 0.245 | 0.317 | 0.250 | 0.244 |
| pg | 0.703 | 0.488 | 0.569 | 0.840 |
| rp | 0.679 | 0.515 | 0.532 | 0.836 |
| vcp | 0.587 | 0.448 | 0.423 | 0.763 |
| n1 | 0.386 | 0.483 | 0.405 | 0.372 |
| vcn | 0.486 | 0.589 | 0.513 | 0.463 |
| pgb | 0.700 | 0.489 | 0.567 | 0.835 |

The operating point is harder to find than the previous cell's. In a design run of the lines deck
with the supply at full value from the start, ngspice's gmin stepping fails at every corner;
source stepping finds the point at typical, slow_hot and fast_cold, and at slow_cold only the
transient operating point does, which lands in the running state. In the whole circuit, gmin
stepping succeeded at slow_cold 5.9 GHz.

## Time constants

lines deck, time to 63% of a step of 2% of the line's current, in ns. The first figure is the
diode with its decoupling capacitor (`--at loads=0`), as the time constant is defined; the second
is the line with the gates of the present stages on it (loads=1):

| line | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| bin | 0.59 / 0.94 | 0.63 / 0.96 | 0.72 / 1.17 | 0.51 / 0.80 |
| bna, bnb | 1.31 / 3.79 | 1.43 / 4.08 | 1.62 / 4.58 | 1.10 / 3.32 |
| fba, fbb | 1.28 / 1.87 | 1.33 / 1.88 | 1.55 / 2.11 | 1.01 / 1.58 |
| pba, pbb | 1.32 / 3.07 | 1.50 / 3.22 | 1.69 / 3.57 | 1.05 / 2.68 |
| bnd | 1.31 / 3.23 | 1.43 / 3.49 | 1.62 / 3.92 | 1.10 / 2.79 |
| bpd | 1.26 / 4.37 | 1.38 / 4.76 | 1.60 / 5.45 | 1.01 / 3.64 |
| ib_buf | 3.49 / 3.41 | 3.80 / 3.69 | 4.39 / 4.23 | 3.00 / 2.94 |

Every line meets 2 ns as defined, at most 1.69 ns. With the stages on them the lines that feed
gates through 31 kOhm (bna, bnb, bnd, bpd) and the headers' 151 um of gate on pba and pbb take
up to 5.45 ns; that part is set by the stages' resistors and gates, not by this cell. ib_buf is
the buffers' own node (1 pF and the diode in each buffer).

The internal nodes, from a design run of a copy of the lines deck with a current step into each
node: pg 2.7 / 5.3 / 2.8 / 3.0 ns (typ, slow_cold, slow_hot, fast_cold), pgb 3.8 / 5.6 / 3.7 /
4.1, n1 0.8 / 0.7 / 0.9 / 0.7, vcn 1.3 / 1.4 / 1.6 / 1.1, pgp 4.0 / 4.5 / 4.5 / 3.7, vcp 13.8 /
18.4 / 17.0 / 13.2. vcp, and pg and pgb at slow_cold, are slower than the 4 ns that the
architecture gives every bias loop. vcp only sets the drain voltage of the bottom fingers, which
is the same in a master and its outputs, and the start-up rows above hold with it.

## Power

The block's own branches (reference, masters and line diodes, the four buffer outputs left out),
lines deck: 0.276 mW at typical, 0.231 to 0.309 mW over the corners and crossings. The lines take
0.199 mW of it at typical.

## Whole-circuit checks

quad with the present links and buffers, a check that nothing broke:

| run | result | time |
|---|---|---|
| typ, 5.4 GHz | phase_err_deg 0.93, amp_imb_db 0.002, swing_min_vpp 1.21, power_mw 13.34 (13.73 with the previous cell, core notes), settled | 125 s |
| slow_cold, 5.9 GHz | not settled: the output steps move by 0.03 deg from window to window (88.83, 88.86, 88.89 deg) and the post stops; steps 91.12 / 88.89 / 91.13 / 88.86 deg, swing 0.99 V, core swing 0.185 V | 95 s |
| slow_cold, 5.9 GHz, design experiment with the previous kq_bias | not settled: steps still 0.6 deg from their settled values, swing 0.74 V, core swing 0.107 V | 83 s |

The circuit did not settle at slow_cold 5.9 GHz with either cell. With the new cell the slow_cold
currents are about 1.7 times the previous ones, and the swing and the step wander are much
smaller; the remaining 0.03 deg wander is in the buffers, not in the core, whose steps settle.

## Design failures

| failure | cause | fix |
|---|---|---|
| Line currents followed the supply by +25%/V with plain pmos mirrors of L = 0.5 um (bna 0.932 at slow_cold, 0.989 at ss_high_cold) | sg13_lv mirrors follow their drain voltage: a master diode sits at its VSG while an output sits at vdd minus the line voltage | cascode every mirror, with the bottom fingers of master and outputs at one drain voltage |
| A buffer output of 124 um in four fingers gave 19 uA where 98 uA was meant | the kit's model loses a single finger of 31 um (a 32 um finger carries 0.29 of its width ratio); fingers of 8 and 16 um differ by 7% in current per um | every mirror built from one unit finger of 1 um |
| nmos master at n1 = 1.04 V, bottom device at 10 mV | the cascode bias diode had a lower density than the cascodes, so vcn sat below the cascodes' need | vcn set by the master's own resistor xrn1 |
| Every line at zero current | vcp was taken from the buffer master, which is fed through the pmos cascodes that vcp biases | vcp from a replica fed by an HBT copy of the core current |
| The operating point failed at slow_cold (NaN in quad) and, with the kill device on d1, settled in a second state with d1 at 0.51 V and pg at 0 V | a starved line master leaves pg near vss, xq3 saturates and draws base current from d1, so the core starves and keeps vcp high | xmk watches n1, the end of the chain, so that state holds the start-up on |
| Time constants of 2.2 to 2.5 ns at slow_hot on bna, bnb, bnd and bpd | with the current now held at slow_hot, 150 fF on those 10 uA diodes is too much | 108 fF and 96 fF |
| vcp settled in 40 to 60 ns | cascodes of 2 um by 1 um put 5 pF on vcp | cascode fingers of 1 um by 0.5 um and the replica bias: 13 to 18 ns |
| Currents read in an exploration deck as the emitter voltage | a `meas` on a source inside the subcircuit failed and kept the previous value | measure `i(v.xdut.NAME)` and preset the probe to -1 before each `meas` |

## What is not met

- The crossings ss_fast_passives (up to 1.19) and ff_slow_passives (down to 0.82), where the
  transistors and the rppd move apart.
- The internal nodes vcp (13 to 18 ns), pg and pgb at slow_cold (5.3 and 5.6 ns) against the
  architecture's 4 ns.
- The line time constants with the stages' gates on them (up to 5.45 ns on bpd at slow_hot).
- gmin and source stepping of the operating point at slow_cold on kq_bias alone.
- quad does not settle at slow_cold 5.9 GHz, as with the previous cell.
