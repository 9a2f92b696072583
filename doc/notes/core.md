# Design notes: bias, input stage, links and damping (the filter core)

These notes cover kq_bias, kq_input and kq_core with everything under it (kq_link,
kq_link_inverter, kq_segment, kq_band_switch, kq_damping), and the benches that measure them
(gm_eff, idle, startup). Every figure is from the schematic with the estimated wire loads of
kq_wires; nothing here is extracted. "Core" figures are read from link B's nodes b0 to b3, before
the buffers, over whole LO periods; the sign of a step is that of the first step, I+ to Q+, minus
90 degrees. Each run is named by bench, corner, frequency and its transient time on one thread,
with three runs of these notes, and at times three more of other work, sharing the machine.

The sections "Version 3" to "Design failures of version 3" record the third sizing of the input
stage and the links on interim parts (an ideal flat reference and the old buffer); "The integrated
circuit" points to the same blocks on the new kq_bias and the new buffer. The "Second cut record" at the end is the second cut's and was not rerun.

## Version 3

Version 3 sizes the input stage and both links against the wiring that the redrawn core is
allowed (20 fF on each of a0 to b3, 30 fF on p and n, with 2 fF between neighbouring phases of a
link), so that the link capacitors are large against it and the filter runs at low impedance and
high amplitude. The damping cells are gone: the links are stable without them at every corner and
test frequency (section "Damping").

| block | second cut | version 3 | reason |
|---|---|---|---|
| link capacitors, side (typ) | 4.8 / 5.8 um (35 / 51.5 fF) | 6.8 / 7.6 um (71.5 / 89.1 fF) | at least three times the net's 20 fF at bcs (64.6 and 80.4 fF); C_B / C_A = 1.25 centres the stagger |
| link inverter base, nmos / pmos | 3.6 / 7.2 um | 6.3 / 12.6 um | gm,eff = Gamma w C at twice the capacitance |
| band segment, nmos / pmos | 0.24 / 0.48 um | 0.27 / 0.54 um, 0.043 of the base | the band's 1.2 : 1 in gm,eff over seven steps |
| link nmos density (bna, bnb) | 33 uA/um | 41.7 / 45.5 uA/um | link A and link B at their own Gamma |
| link coupling, nmos / pmos | 45 / 85 fF | 88 / 140 fF | at least five times the gates with their Miller part at every corner |
| link gate bias, nmos / pmos | 31 / 15.6 kOhm | 15.6 / 9.6 kOhm | 1.6 and 1.5 ns |
| input inverters, nmos / pmos | 10 / 20 um at 300 uA | 36 / 72 um at 30 uA/um, 1.08 mA at rest | amplitude at p, which the current sets |
| input coupling, nmos / pmos | 150 / 290 fF | 462 / 634 fF | at least five times the gates with their Miller part at every corner |
| input gate bias, nmos / pmos | 15.6 / 7.8 kOhm (2.6 ns) | 3.1 / 2.25 kOhm (1.6 ns) | every bias time constant at most 2 ns, at wcs too |
| damping | two Nauta cells a link | none | idle ripple at most 0.14 mVpp without them |

### Interim parts of the runs

kq_bias and kq_buffer are being replaced, so every version 3 figure is a design experiment on a
copy of the project with two changes that are not committed:

- kq_bias's reference branch is replaced by an ideal 40 uA into its pmos diode pg at every corner
  (a flat reference), and its line mirrors are set to the lines of the section "Bias lines for the
  core". The buffers' mirrors are unchanged (98 uA each at every corner).
- 6 fF to vss is added on each of b0 to b3 as margin for the new buffer's input, beside the
  present five-stage buffer.

The runs use the project's decks (quad, gm_eff, idle) and two design decks under
`benches/links/`, run by `signoff sim benches/links/kq_links_design.toml BENCH`: `quad_split`, the
quad deck with each block of kq_top on a supply of its own, which prints the power of the bias,
the input stage and each link and the swing at the gates of the input stage and of both links'
inverter 0; and `input_alone`, the input stage into a stand-in load, a few seconds a run.

## Input stage

Two split-gate inverters, nmos 36 um and pmos 72 um, the nmos gate on kq_bias's line bin (30 uA/um,
1.08 mA at rest) and the pmos gate self-biased from its own output. They drive p and n, whose load
in the whole circuit is 163 fF in parallel with 2.2 mS (typ, 5.4 GHz, from the fundamental of the
input devices' drain current in a design experiment with 0 V sources in series, 85 s): link A's
two capacitors (about 0.44 of each, since a0 and a1 follow p), two link A gates, 30 fF of wiring
and the pmos self-bias resistor.

The LO reaches the input gates at 0.29 to 0.31 Vpp (0.4 Vpp from 50 ohm, less the source drop and
the coupling divider), so the inverters run class A and the swing at p follows the stage's current
and not its sizes. The input stage alone into the stand-in load (163 to 167 fF and 1.55 mS,
`input_alone`, typ, 5.4 GHz, about 3 s a run) gave p on one curve, about 0.36 V x (P / 1 mW)^0.55,
whatever the width, density, p/n ratio or coupling ratio:

| nmos / pmos, um | bin density, uA/um | coupling | input power, mW | p, Vpp |
|---|---|---|---|---|
| 24 / 48 | 20 | 5x | 1.95 | 0.486 |
| 36 / 72 | 12 | 5x | 1.94 | 0.479 |
| 72 / 144 | 8 | 5x | 2.82 | 0.536 |
| 60 / 120 | 10 | 5x | 2.86 | 0.569 |
| 36 / 108 | 20 | 5x | 2.84 | 0.583 |
| 48 / 96 | 15 | 5x | 2.91 | 0.604 |
| 48 / 96 | 15 | 8x | 2.95 | 0.611 |
| 30 / 75 | 30 | 5x | 3.24 | 0.654 |
| 24 / 48 | 45 | 5x | 3.47 | 0.667 |
| 36 / 36 | 30 | 5x | 3.52 | 0.675 |
| 48 / 72 | 20 | 5x | 3.56 | 0.696 |
| 36 / 72 | 30 | 5x | 3.76 | 0.712 |
| 36 / 72 | 30 | 8x | 3.79 | 0.729 |

The same stage (36 / 72 um, 30 uA/um) at the other corners: slow_cold 2.58 mW and 0.634 Vpp,
slow_hot 2.77 mW and 0.600 Vpp, fast_cold 4.82 mW and 0.807 Vpp. Wider devices at the same current
load the LO (0.30 Vpp at the gates for 72 um) and p (their drains) as much as they add gm. The
committed stage takes 3.63 mW at typ 5.4 GHz in the whole circuit and gives p 0.72 Vpp there and
0.57 to 0.88 Vpp over the corners; 0.8 Vpp at slow_hot 5.9 GHz would take about 5.5 mW at typical
by the curve above (design failure V3-1). A bin line of 40 uA in place of 45 uA saves 0.26 mW at
typ 5.4 GHz for 3% of swing (split, typ and slow_hot at 5.4 and 5.9 GHz, 78 to 83 s).

## Links

### Capacitors against the wiring

cap_cmim is 1.5 fF/um2 of area (0.9 and 1.1 of it at bcs and wcs) and 40 aF/um of edge. Each link
capacitor is four unit cells of half its side:

| link | side | typ | bcs | against 20 fF at bcs | wcs |
|---|---|---|---|---|---|
| A | 6.8 um | 71.5 fF | 64.6 fF | 3.2x | 78.4 fF |
| B | 7.6 um | 89.1 fF | 80.4 fF | 4.0x | 97.7 fF |

Link B is 1.25 times link A, not the plan's 1.46. With the same inverter in both links, link B at
1.8 times link A left the core at -3.75 deg (x1), at 1.46 times at 0.78 deg (x3), and at 1.25 times
at 0.45 deg (fin4), with link B's current near its share of the power (table "Stagger").

### Link inverter and band bank

The link inverter keeps the second cut's structure: split gates, a base pair and seven equal
segments on the same gates, an nmos footer and a pmos header on each, the band switches on the
footer and header lines. At the gate amplitudes of version 3 (0.5 to 0.8 Vpp on link A's gates,
0.35 to 0.6 Vpp on link B's) the inverters run class AB, and gm,eff follows the width and the
amplitude more than the rest current:

| run: change from x2 | link A / B power, mW | core step, deg | b min, Vpp | time |
|---|---|---|---|---|
| x2: base 5.8 um, 41.7 / 58.8 uA/um | 1.86 / 1.63 | +0.51 | 0.521 | 89 s |
| y1: base 3.6 um, both links 80 uA/um | 1.71 / 1.56 | -1.27 | 0.494 | 90 s |
| y2: base 3.6 um, both links 111 uA/um | 1.76 / 1.62 | -1.07 | 0.500 | 84 s |
| z1: x2 at 20 / 25 uA/um | 1.49 / 1.29 | -0.58 | 0.446 | 94 s |
| z2: x2 at 15 / 15 uA/um | 1.34 / 0.96 | -2.03 | 0.380 | 93 s |

(quad_split, typ, 5.4 GHz, damping still in; x2's sizes as in the next table.) Narrow devices at
a high density lighten p by 6% but lose gm,eff; below about 25 uA/um the links lose gm,eff too. The
base is therefore wide (6.3 / 12.6 um) at 41.7 and 45.5 uA/um.

The footers and headers keep the second cut's line densities (126 uA/um footers, 48 uA/um headers
at 1.2 times the footer's limit); at the wider base they limit at about 2.2 mA, 8 to 9 times the
base's rest current, so they cut only peaks.

The segment is 0.043 of the base. With gm,eff following width as about W^0.6 at these amplitudes,
code 0, 4 and 7 (4.9, 5.4 and 5.9 GHz) then hold the core's step within 0.05 deg of each other at
typical (table "All twelve points"); the second cut's ratio (0.067 of the base) left typ 4.9 GHz
0.5 deg below 5.4 GHz (x1).

### Stagger

With a flat reference the rest currents hold over the corners, and Gamma spreads with the
devices' speed, the capacitors (0.9 to 1.1) and the amplitude, which the input stage sets: in
situ, link A's Gamma went 0.90 (slow_hot) : 1.10 (typ) : 1.31 (fast_cold) for pair a0 in x1
(gm_eff, 5.4 GHz, 91 to 95 s). The core's error then follows the link A error times link B's
correction, about (atan Gamma_a0 + atan Gamma_a1 - 90 deg)(1 - Gamma_B)/(1 + Gamma_B), whose
spread is least when link A sits above 1 and link B near 1 at typical, so that slow corners have
link A near 1 and fast corners link B near 1. All runs quad_split (or quad where named), 12 points
each, 66 to 157 s a run:

| run | link sides A / B | base / segment, um | bna / bnb density | change | core step, range deg | worst | imb max dB | b min Vpp |
|---|---|---|---|---|---|---|---|---|
| x1 | 6.7 / 9.0 um | 5.4 / 0.36 | 33 / 46.7 | first cut of version 3, damping in | -3.75 to +1.16 | slow_hot 4.9 | 0.46 | 0.338 |
| x2 | 6.7 / 8.1 | 5.8 / 0.25 | 41.7 / 58.8 | C_B 1.46 C_A, smaller segments | -1.28 to +0.80 | slow_hot 4.9 | 0.30 | 0.359 |
| x3 | 6.7 / 8.1 | 6.3 / 0.27 | 41.7 / 58.8 | widths 1.08x | -0.29 to +0.78 | typ 5.9 | 0.25 | 0.377 |
| x4 | 6.8 / 7.6 | 6.3 / 0.27 | 41.7 / 58.8 | no damping, C_B 1.25 C_A | -0.28 to +0.49 | typ 5.9 | 0.22 | 0.435 |
| fin1 (quad) | 6.8 / 7.6 | 6.3 / 0.27 | 41.7 / 58.8 | line diodes 0.48 / 0.34 um at 20 uA | -0.60 to +0.35 | fast_cold 4.9 | 0.19 | 0.444 |
| fin2 (quad) | 6.8 / 7.6 | 6.3 / 0.27 | 41.7 / 45.5 | link B diode 0.44 um | -0.40 to +0.45 | typ 5.9 | 0.21 | 0.444 |
| fin4 (quad) | 6.8 / 7.6 | 6.3 / 0.27 | 41.7 / 45.5 | input coupling 462 / 634 fF | -0.39 to +0.45 | typ 5.9 | 0.22 | 0.445 |

In x1 to x4 the line diodes were 0.24 and 0.17 um at 10 uA; the same densities on 0.48 and 0.34 um
diodes at 20 uA (fin1) drew 0.35 mW more in link B and moved fast_cold by 0.6 deg (design failure
V3-4). fin4 is the committed circuit.

### All twelve points

The committed circuit with the interim parts, the project's quad bench (`signoff sim
signoff/kudu_quad.toml quad --corner C --at freq_ghz=F --samples 0`, 108 LO periods, core figures
from the last of three 8-period windows). Core settling is the largest change of a core step over
quad's windows or its remaining estimate, whichever is larger; the output phase error is the
present five-stage buffer's and is given only because quad settled at every point. The times are
transient times with up to six runs on the machine.

| corner | GHz | code | first step, deg | core phase error, deg | core imb, dB | b min, Vpp | p, Vpp | n, Vpp | a0, Vpp | b0, Vpp | vdd, mW | core settling, deg | output phase error, deg | time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 4.9 | 0 | +0.408 | 0.408 | 0.051 | 0.707 | 0.774 | 0.774 | 0.678 | 0.722 | 8.03 | 0.0001 | 0.452 | 156 s |
| typ | 5.4 | 4 | +0.423 | 0.423 | 0.036 | 0.677 | 0.724 | 0.724 | 0.638 | 0.689 | 8.30 | 0.0000 | 0.430 | 157 s |
| typ | 5.9 | 7 | +0.448 | 0.448 | 0.034 | 0.633 | 0.678 | 0.678 | 0.593 | 0.642 | 8.48 | 0.0002 | 0.478 | 155 s |
| slow_cold | 4.9 | 0 | +0.172 | 0.174 | 0.194 | 0.539 | 0.671 | 0.671 | 0.549 | 0.566 | 5.51 | 0.0005 | 0.488 | 114 s |
| slow_cold | 5.4 | 4 | +0.154 | 0.154 | 0.185 | 0.520 | 0.634 | 0.634 | 0.521 | 0.543 | 5.73 | 0.0006 | 0.453 | 113 s |
| slow_cold | 5.9 | 7 | +0.088 | 0.088 | 0.186 | 0.492 | 0.600 | 0.600 | 0.488 | 0.511 | 5.90 | 0.0008 | 0.386 | 111 s |
| slow_hot | 4.9 | 0 | -0.167 | 0.167 | 0.216 | 0.492 | 0.644 | 0.644 | 0.505 | 0.515 | 5.78 | 0.0004 | 0.073 | 89 s |
| slow_hot | 5.4 | 4 | -0.135 | 0.135 | 0.201 | 0.473 | 0.604 | 0.604 | 0.477 | 0.492 | 6.01 | 0.0004 | 0.106 | 86 s |
| slow_hot | 5.9 | 7 | -0.188 | 0.189 | 0.202 | 0.445 | 0.566 | 0.566 | 0.445 | 0.461 | 6.18 | 0.0005 | 0.066 | 88 s |
| fast_cold | 4.9 | 0 | -0.367 | 0.367 | 0.040 | 0.905 | 0.883 | 0.883 | 0.838 | 0.910 | 10.49 | 0.0003 | 0.159 | 75 s |
| fast_cold | 5.4 | 4 | -0.385 | 0.385 | 0.050 | 0.867 | 0.827 | 0.827 | 0.790 | 0.870 | 10.80 | 0.0001 | 0.400 | 68 s |
| fast_cold | 5.9 | 7 | -0.332 | 0.332 | 0.055 | 0.812 | 0.776 | 0.776 | 0.736 | 0.814 | 11.00 | 0.0001 | 0.478 | 71 s |

Every point settles (quad gave its figures at all twelve). The core's phase error is at most
0.448 deg (typ 5.9 GHz) against its 1.0 deg share, and its imbalance at most 0.216 dB against
0.4 dB. Link B's nodes carry at least 0.5 Vpp at typical and fast_cold and at slow_cold 4.9 and
5.4 GHz; they miss it at slow_cold 5.9 GHz and at slow_hot (0.445 to 0.492 Vpp at the narrowest
node). p and n reach 0.8 Vpp only at fast_cold 4.9 and 5.4 GHz (design failure V3-1). The vdd
figure holds the ideal reference's lines and the buffers' four 98 uA mirrors (0.47 mW).

### Gamma in situ

gm_eff bench, typ, 5.4 GHz, code 4, the committed circuit (about 100 s):

| pair | gm,eff, mS | xi, deg | input amplitude, V | Gamma |
|---|---|---|---|---|
| a0 (link A inverters 0 and 2) | 3.162 | 6.8 | 0.365 | 1.321 |
| a1 (link A inverters 1 and 3) | 2.591 | 5.5 | 0.365 | 1.083 |
| b0 (link B inverters 0 and 2) | 3.087 | 11.8 | 0.282 | 1.035 |
| b1 (link B inverters 1 and 3) | 3.074 | 10.7 | 0.316 | 1.030 |

Link A's two pairs differ by 20% in gm,eff, as the reference paper's Section 3 expects for its
two-phase input; link B's pairs agree within 1%.

## Power and class-B floors

quad_split, typ, 1.2 V, 27 C, 5.4 GHz, code 4 (80 s). Each link's floor is the half-wave average
of its four inverters' fundamental channel currents (gm,eff times the input amplitude, from the
gm_eff run above) times VDD; the input stage's is the half-wave average of the fundamental of its
drain current into p and n (the design experiment of the section "Input stage") times VDD.

| stage | power, mW | plan | class-B floor, mW | class-A excess, mW |
|---|---|---|---|---|
| bias lines (ideal reference, lines of "Bias lines for the core"; the damping lines' 0.02 mW left out) | 0.35 | 0.3 | | |
| input stage | 3.63 | 2.5 | 1.67 | 1.96 |
| link A | 1.96 | 2.0 | 1.60 | 0.36 |
| link B | 1.86 | 1.7 | 1.41 | 0.45 |
| damping | 0 | 0.2 if kept | | |
| sum | 7.80 | 6.5 | | |

The buffers' four mirrors in kq_bias (0.47 mW) are the buffers' and are left out of the sum. The
filter takes 1.3 mW more than the plan's split, nearly all of it in the input stage, which runs
class A (section "Input stage"). The links run at 1.2 and 1.3 times their floors, the input
stage at 2.2 times.

## Bias time constants and coupling

Each gate's bias resistor with all the capacitance on that gate (its coupling capacitor and the
gate with its Miller part), typical; at the worst-case passives both rise by 10%, so every
constant below is at most 2.0 ns at wcs. The gate capacitance is read in the whole circuit from
the coupling divider, C_gate = C_c (v_in / v_gate - 1), over the twelve points of fin4 (quad_split).

| gate | resistor | coupling | gate, typ | time constant, typ | coupling over gate, typ | worst (corner) |
|---|---|---|---|---|---|---|
| input nmos | 3.1 kOhm | 462 fF | 63 fF | 1.63 ns | 7.3x | 5.4x (fast_cold 4.9) |
| input pmos | 2.25 kOhm | 634 fF | 86 fF | 1.62 ns | 7.3x | 5.8x (fast_cold 4.9) |
| link A nmos | 15.6 kOhm | 88 fF | 10 fF | 1.53 ns | 8.8x | 7.6x (fast_cold 5.9) |
| link A pmos | 9.6 kOhm | 140 fF | 14 fF | 1.47 ns | 10.3x | 8.7x (fast_cold 5.9) |
| link B nmos | 15.6 kOhm | 88 fF | 13 fF | 1.58 ns | 6.6x | 5.6x (fast_cold 5.9) |
| link B pmos | 9.6 kOhm | 140 fF | 17 fF | 1.51 ns | 8.1x | 6.7x (fast_cold 5.9) |

## Bias lines for the core

What the input stage and the links copy from kq_bias. The densities are what matter; the line
currents are those of the runs above. Lines into diodes near the minimum width gave other
densities (design failure V3-4), so each diode is at least 0.34 um.

| line | current, typ | diode | density | copied by |
|---|---|---|---|---|
| bin | 45 uA | nmos 1.5 um | 30 uA/um | the input nmos, 36 um, 1.08 mA at rest |
| bna | 20 uA | nmos 0.48 um | 41.7 uA/um | link A's nmos gates |
| fba | 24 uA | nmos 0.19 um | 126 uA/um | link A's footers (unchanged) |
| pba | 24 uA | pmos 0.5 um | 48 uA/um | link A's headers (unchanged) |
| bnb | 20 uA | nmos 0.44 um | 45.5 uA/um | link B's nmos gates |
| fbb | 24 uA | nmos 0.19 um | 126 uA/um | link B's footers (unchanged) |
| pbb | 24 uA | pmos 0.5 um | 48 uA/um | link B's headers (unchanged) |
| bnd, bpd | | | | none: the damping is gone |

The runs held these at every corner (ideal reference). The core was not run on a reference that
moves over the corners.

## Damping

The idle bench (`signoff sim signoff/kudu_quad.toml idle`, the LO stepped, then a 100 uA, 100 ps
kick into a0), with the damping cells left out, at all twelve points:

| circuit | worst ripple, mVpp | where | all twelve points | wall time for twelve, three at a time |
|---|---|---|---|---|
| x3, tests/faults/no_damping.patch applied | 0.525 | slow_cold 5.9 GHz | 0.003 to 0.525 | 98 s |
| fin2, no damping in kq_link, the idle bench's damping printout removed | 0.165 | slow_cold 5.9 GHz | 0.002 to 0.165 | 139 s |
| fin4, as fin2 | 0.136 | slow_cold 5.9 GHz | 0.002 to 0.136 | 96 s |

Every ripple stays far inside the 10 mVpp row, and the kick reached the link at every point (47
to 82 mV at a0 on fin4), so kq_link has no damping cells. As in the second cut (its design
failure 8), the link inverters' pmos self-bias resistors load each node. The ripple rises with the
band code at slow_cold (0.065, 0.113, 0.136 mVpp at codes 0, 4, 7 on fin4). The damping cell
(kq_damping.spice), the ports bnd and bpd of kq_link and kq_core, kq_bias's damping lines, the
damping cells of the drawn core and the planted fault that left them out (no_damping) are all
removed; the idle bench now reads the whole circuit on the new kq_bias and buffer (design notes,
section "The third cut", and the sign-off run's stability_idle).

## Mismatch

`signoff sim signoff/kudu_quad.toml quad --corner typ --at freq_ghz=5.4 --samples 30 -j 3`, the
committed circuit with the interim parts, core_phase_iq_deg of every sample: the 30 samples spread
with a sigma of 0.163 deg (0.160 deg over the population) about a mean of 0.444 deg, against the
core's share of 0.25 deg (16 min 23 s for the 31 runs, three at a time, with three other runs on
the machine). The nominal run gives 0.423 deg. The same seeds read at the outputs give 1.42 deg,
which is the present five-stage buffer's. The samples, in seed order: 0.378, 0.217, 0.491, 0.224,
0.618, 0.267, 0.444, 0.518, 0.406, 0.378, 0.501, 0.365, 0.551, 0.322, 0.394, 0.734, 0.772, 0.144,
0.444, 0.452, 0.278, 0.537, 0.588, 0.639, 0.458, 0.185, 0.542, 0.716, 0.450, 0.296 deg. fin2 (the
same circuit with the input coupling of 411 and 550 fF) gave 0.163 deg too.

The second cut gave 0.36 deg over link devices of 3.6 / 7.2 um and capacitors of 35 and 51.5 fF.
Which class of the kit's draws carries the 0.16 deg was not run.

## Design failures of version 3

V3-1. **p and n below 0.8 Vpp, link B below 0.5 Vpp at the slow corners.** The input stage cannot
run near its class-B floor: its gates see 0.29 to 0.31 Vpp of LO, so it is class A at about 2.2
times its floor, and the swing at p goes as the 0.55th power of its current whatever its sizes
(section "Input stage"). Meeting 0.8 Vpp at slow_hot 5.9 GHz would take about 5.5 mW at typical,
and with the buffers' 6.3 mW the total would pass 14 mW. Not fixed: the input stage runs at 3.6 mW,
p at 0.57 to 0.88 Vpp, b at 0.44 to 0.91 Vpp with the interim parts (on the integrated circuit
3.44 mW, p at 0.567 to 0.857 Vpp and link B's narrowest node at 0.428 to 0.774 Vpp, sign-off run of
25 Dec 05:20). A larger LO at the gates, a preamplifier stage or a
lighter p (smaller link A gates) are the levers.

V3-2. **Link B tuned low (x1).** With C_B at 1.8 C_A the flat reference left link B's Gamma at 0.64
at typical and 0.53 at slow_hot, and the core reached -3.75 deg at slow_hot 4.9 GHz. Fix: C_B 1.25
C_A and link widths 1.17 times x1's (x2 to x4).

V3-3. **Narrow link inverters at a high density, and link currents below 25 uA/um, lose gm,eff**
(y1, y2, z1, z2). In class AB gm,eff follows width and amplitude. Fix: a wide base at 41.7 and
45.5 uA/um.

V3-4. **Bias diodes near the minimum width.** In x1 to x4 the link lines were 10 uA into 0.24 and
0.17 um diodes; the same densities into 0.48 and 0.34 um at 20 uA (fin1) drew 0.35 mW more in link
B at typ 5.4 GHz (2.05 against 1.70 mW) and moved fast_cold 4.9 GHz from +0.02 to -0.60 deg, since
a narrow diode's threshold differs from the wide link nmos that copies it. Fix: diodes of 0.34 um
or more, link B's density set on its 0.44 um diode (45.5 uA/um; fin2).

V3-5. **The input nmos coupling at 4.6 times its gate.** With 13.7 um (284 fF) against 62 fF of gate
with its Miller part at typical, and 4.8 times at fast_cold 4.9 GHz with 16.5 um. Fix: 17.5 um
(462 fF) and 20.5 um (634 fF) for the pmos, with their bias resistors shortened to keep 1.6 ns.

## The integrated circuit

The same input stage and links on the new kq_bias and the new two-stage buffer, with the wire
loads of kq_wires, are run at all twelve points in the sign-off run of 25 Dec 05:20 (design
notes, section "All twelve points"): the core's own step error is 0.087 to 0.469 deg there, and
every corner row of the outputs is met.
The amplitudes at p, n and b0 to b3 on the integrated circuit are in the same table; they are
within a few percent of the interim parts' figures above, and the misses of design failure V3-1
remain (signoff/pending, link_b_amplitude and power_split).

## Still open

- p and n reach 0.8 Vpp only at fast_cold 4.9 GHz on the integrated circuit, and b0 to b3 miss
  0.5 Vpp at slow_hot and at slow_cold 5.9 GHz (design failure V3-1).
- The input stage takes 3.44 mW at typical 5.4 GHz against the plan's 2.5 mW, and link B 1.84 mW
  against 1.7 (design notes, "Power by block").
- Every figure here is on the schematic with the estimated wire loads; none is on the redrawn
  core, which is the next step.
- The link inverter is one cell in both links; link A and link B differ only in their capacitors
  and their gate line densities.

## What changed from the first cut to the second

The second cut's changes, for the record; version 3's are in the table of the section "Version 3".

| block | first cut | now |
|---|---|---|
| bias | a supply fraction across an rppd in each link and in the input stage | one block, kq_bias: a delta-VGS reference mirrored to every line, and to the four buffers |
| link inverter | nmos footer from the link's own bias; pmos half free | nmos footer and pmos header, each from a kq_bias line; a disabled segment has its footer at vss and its header at vdd |
| band switch | one line (footer) per segment | two lines per segment (footer and header), each a transmission gate with a rail clamp |
| damping | plain self-biased inverters on their thresholds | split-gate inverters: each gate AC-coupled from its net, nmos gates biased from bnd, pmos gates from bpd |
| input stage | its own bias diode | nmos gate line bin from kq_bias |
| core ports | p, n, b0..b3, band lines | plus the bias lines bna fba pba (link A), bnb fbb pbb (link B), bnd bpd (damping) |

The core's topology was frozen at 02:44 UTC and handed to the layout in a working note of the design
session, which is not kept; later changes were sizes only, and the layout script's size table follows
the schematic (layout notes).

## kq_bias

The second cut's delta-VGS cell, whose current followed the supply (0.57 : 1 : 0.73 : 1.30 over
slow_cold, typ, slow_hot and fast_cold), is replaced in version 3 by a flat reference: an HBT
delta-VBE plus an nmos VGS over an rppd, with cascoded unit-finger mirrors and a start-up. Its
record, the line currents at every corner and crossing, its time constants and its design
failures are in the kq_bias notes (`doc/notes/bias.md`). The second cut's comparison of four
reference cells is kept in the project's history and was not rerun.

## Second cut record

The second cut's sizing of the links and the damping, kept as it was measured (supply-following
reference, link capacitors of 35 and 51.5 fF, damping in).

### Links

#### Limits on both halves

Every link inverter and segment now has an nmos footer on a line from fba or fbb and a pmos
header on a line from pba or pbb. The header's limit is 1.2 times the footer's, so the footer
sets the average and the header cuts only the pmos peaks. The limits' setting was measured:

| limits (footer, header) at | link A gamma, slow_cold 4.9 / typ 5.4 / fast_cold 5.9 | spread | run |
|---|---|---|---|
| 1.5x the rest current (half the first cut's), input stage 2x | 0.38 / 0.70 / 0.86 | 2.3 : 1 | e6 |
| 3x (the first cut's) | 0.83 / 1.14 / 1.37 | 1.65 : 1 | rdv |
| 6x | 1.04 / 1.35 / 1.58 | 1.52 : 1 | e7 |
| 12x (capacitor sides 4.6 / 5.5 um) | 0.97 / 1.24 / 1.43 | 1.47 : 1 | e8 |
| 12x footers, 3x headers | 0.83 / 1.15 / 1.37 | 1.64 : 1 | e10 |

(gamma from link A's first step, 2 atan(gamma) - 90 deg.) A tight limit starves slow_cold
first, where the headroom is smallest, so the limits are set at about 11 times the rest
current (four times the first cut's) at each line's own density (126 uA/um footers, 48 uA/um headers) and act on the peaks
at the fast corner. The line currents stay at 24 uA each; the diodes were made narrow instead.

#### Stagger

All runs on the qd deck, core figures after 100 LO periods (window 93 to 101), link A's first
step and imbalance beside them. e1 to e3 vary the capacitors on the first sizes, e4 widens
the link pmos to 3.3 times the nmos, e5 doubles the input stage, e6 to e10 vary the limits,
e11 and e12 recentre on e8's limits; e12 also shrinks the band segments to 0.8 of their width.

| run: link capacitor sides A / B, change | point | time | core step, deg | core imb dB | core min Vpp | link A step, deg | link A imb dB |
|---|---|---|---|---|---|---|---|
| rdv: 4 / 4.8 um, limits 3x | slow_cold 4.9 | 122s | -1.27 | 0.52 | 0.167 | -10.93 | 1.39 |
| rdv: 4 / 4.8 um, limits 3x | typ 5.4 | 122s | +0.83 | 0.03 | 0.283 | +7.69 | 1.20 |
| rdv: 4 / 4.8 um, limits 3x | fast_cold 5.9 | 110s | -1.74 | 0.23 | 0.407 | +17.58 | 1.17 |
| e1: 4 / 5.6 | slow_cold 4.9 | 152s | -2.81 | 0.67 | 0.168 | -10.57 | 1.35 |
| e1: 4 / 5.6 | typ 5.4 | 111s | +1.89 | 0.15 | 0.282 | +7.30 | 1.16 |
| e1: 4 / 5.6 | fast_cold 5.9 | 106s | +0.92 | 0.06 | 0.409 | +16.52 | 1.14 |
| e2: 4.6 / 4.8 | slow_cold 4.9 | 128s | -3.75 | 0.67 | 0.166 | -21.92 | 1.23 |
| e2: 4.6 / 4.8 | typ 5.4 | 103s | +0.60 | 0.09 | 0.277 | -2.72 | 1.06 |
| e2: 4.6 / 4.8 | fast_cold 5.9 | 104s | -0.64 | 0.14 | 0.400 | +8.52 | 0.99 |
| e3: 3.5 / 4.8 | slow_cold 4.9 | 156s | +1.04 | 0.37 | 0.166 | -0.38 | 1.51 |
| e3: 3.5 / 4.8 | typ 5.4 | 109s | +1.06 | 0.14 | 0.286 | +16.86 | 1.31 |
| e3: 3.5 / 4.8 | fast_cold 5.9 | 124s | -2.64 | 0.31 | 0.410 | +25.26 | 1.32 |
| e4: 4 / 4.8, link pmos 3.3x nmos | slow_cold 4.9 | 161s | +0.72 | 0.60 | 0.136 | -7.86 | 2.10 |
| e4: 4 / 4.8, link pmos 3.3x nmos | typ 5.4 | 120s | +1.14 | 0.17 | 0.229 | +10.91 | 1.67 |
| e4: 4 / 4.8, link pmos 3.3x nmos | fast_cold 5.9 | 114s | -2.39 | 0.44 | 0.325 | +20.77 | 1.51 |
| e5: 4 / 4.8, input stage 2x | slow_cold 4.9 | 155s | -3.41 | 0.73 | 0.223 | -19.54 | 1.42 |
| e5: 4 / 4.8, input stage 2x | typ 5.4 | 130s | +0.81 | 0.12 | 0.371 | +1.00 | 1.21 |
| e5: 4 / 4.8, input stage 2x | fast_cold 5.9 | 147s | -0.54 | 0.09 | 0.510 | +11.52 | 1.16 |
| e6: 4 / 4.8, input 2x, limits 1.5x | slow_cold 4.9 | 167s | -16.72 | 0.91 | 0.159 | -40.72 | 1.21 |
| e6: 4 / 4.8, input 2x, limits 1.5x | typ 5.4 | 110s | -3.87 | 0.45 | 0.240 | -20.22 | 0.97 |
| e6: 4 / 4.8, input 2x, limits 1.5x | fast_cold 5.9 | 127s | -0.16 | 0.18 | 0.315 | -8.82 | 0.88 |
| e7: 4 / 4.8, limits 6x | slow_cold 4.9 | 151s | +1.37 | 0.15 | 0.223 | +2.43 | 1.48 |
| e7: 4 / 4.8, limits 6x | typ 5.4 | 134s | -0.80 | 0.28 | 0.378 | +17.03 | 1.30 |
| e7: 4 / 4.8, limits 6x | fast_cold 5.9 | 115s | -5.38 | 0.47 | 0.562 | +25.33 | 1.46 |
| e8: 4.6 / 5.5, limits 12x | slow_cold 4.9 | 145s | +0.61 | 0.27 | 0.256 | -1.61 | 1.29 |
| e8: 4.6 / 5.5, limits 12x | typ 5.4 | 110s | +0.28 | 0.15 | 0.440 | +12.24 | 1.15 |
| e8: 4.6 / 5.5, limits 12x | fast_cold 5.9 | 105s | -3.11 | 0.38 | 0.664 | +20.32 | 1.42 |
| e9: 4.5 / 5.4, limits 6x | slow_cold 4.9 | 176s | -0.51 | 0.43 | 0.217 | -6.75 | 1.35 |
| e9: 4.5 / 5.4, limits 6x | typ 5.4 | 127s | +0.87 | 0.05 | 0.371 | +8.87 | 1.14 |
| e9: 4.5 / 5.4, limits 6x | fast_cold 5.9 | 144s | -1.68 | 0.25 | 0.549 | +17.99 | 1.25 |
| e9: 4.5 / 5.4, limits 6x | typ 4.9 | 123s | +1.09 | 0.01 | 0.377 | +6.80 | 1.19 |
| e9: 4.5 / 5.4, limits 6x | typ 5.9 | 147s | +0.78 | 0.07 | 0.349 | +9.66 | 1.12 |
| e9: 4.5 / 5.4, limits 6x | fast_cold 4.9 | 143s | -0.62 | 0.20 | 0.575 | +15.48 | 1.27 |
| e10: 4.6 / 5.5, footers 12x, headers 3x | slow_cold 4.9 | 150s | -2.20 | 0.30 | 0.208 | -10.28 | 0.69 |
| e10: 4.6 / 5.5, footers 12x, headers 3x | typ 5.4 | 121s | +0.71 | 0.04 | 0.368 | +7.94 | 0.86 |
| e10: 4.6 / 5.5, footers 12x, headers 3x | fast_cold 5.9 | 121s | -1.73 | 0.21 | 0.547 | +17.62 | 1.05 |
| e11: 4.7 / 6.0, limits 12x | slow_cold 4.9 | 178s | -0.02 | 0.39 | 0.254 | -3.18 | 1.24 |
| e11: 4.7 / 6.0, limits 12x | typ 5.4 | 138s | +1.21 | 0.04 | 0.439 | +10.55 | 1.10 |
| e11: 4.7 / 6.0, limits 12x | fast_cold 5.9 | 133s | -1.20 | 0.24 | 0.661 | +18.41 | 1.35 |
| e12: 4.8 / 6.0, limits 12x, segments 0.8x | slow_cold 4.9 | 270s | -0.53 | 0.37 | 0.270 | -4.63 | 1.12 |
| e12: 4.8 / 6.0, limits 12x, segments 0.8x | typ 4.9 | 120s | +1.19 | 0.04 | 0.459 | +6.83 | 1.02 |
| e12: 4.8 / 6.0, limits 12x, segments 0.8x | fast_cold 5.9 | 126s | -0.82 | 0.19 | 0.675 | +16.50 | 1.24 |
| e13: 4.8 / 5.8, final limits and segments | typ 4.9 | 158s | +1.06 | 0.03 | 0.354 | +6.46 | 1.10 |
| e13: 4.8 / 5.8, final limits and segments | typ 5.4 | 127s | +0.96 | 0.02 | 0.346 | +8.26 | 1.09 |
| e13: 4.8 / 5.8, final limits and segments | fast_cold 5.9 | 130s | -1.07 | 0.22 | 0.502 | +17.06 | 1.22 |

The core's error against link A's gamma has a hump near gamma 1.1 (typical) and falls on both
sides, so the capacitors alone cannot hold +-1.0 deg once link A's gamma spreads 1.65 : 1: a
linear fit over e1 to e3 puts the best stagger at +-1.19 deg. Raising the limits to 12x narrowed
the spread to 1.47 : 1 and moved the optimum to sides of 4.8 um (link A) and 6 um (link B), and
the band segments were shrunk by 0.8 after typical showed link A's gamma rising with frequency
(e9: first step +6.8 deg at 4.9 GHz, +9.7 at 5.9 GHz).

#### Final core, all corners and frequencies

The committed sizes (link capacitor sides 4.8 and 5.8 um, limits at about 11x the rest
current, segments 0.24 um, pmos self-bias 15.6 kOhm), the project's quad bench, `signoff sim
signoff/kudu_quad.toml quad --corner C --at freq_ghz=F --samples 0`, 108 LO periods, core
figures from quad's own core lines (b0 to b3, last of three 8-period windows, 84 to 108
periods). Columns as in the second sweep below.

| corner | GHz | time | first step | core error deg | core imb dB | core min Vpp | vdd mW | settling deg | quad |
|---|---|---|---|---|---|---|---|---|---|
| typ | 4.9 | 135s | +1.04 | 1.04 | 0.05 | 0.356 | 3.20 | 0.002 / 0.001 | ok |
| typ | 5.4 | 133s | +0.98 | 0.99 | 0.00 | 0.352 | 3.37 | 0.003 / 0.002 | ok |
| typ | 5.9 | 128s | +0.97 | 0.97 | 0.01 | 0.333 | 3.50 | 0.003 / 0.003 | ok |
| slow_cold | 4.9 | 233s | -1.00 | 1.00 | 0.40 | 0.215 | 1.73 | 0.005 / 0.004 | post error |
| slow_cold | 5.4 | 228s | -0.47 | 0.48 | 0.35 | 0.207 | 1.81 | 0.008 / 0.008 | post error |
| slow_cold | 5.9 | 207s | -0.33 | 0.34 | 0.35 | 0.193 | 1.86 | 0.027 / 0.005 | post error |
| slow_hot | 4.9 | 132s | -0.69 | 0.69 | 0.36 | 0.217 | 2.04 | 0.005 / 0.002 | ok |
| slow_hot | 5.4 | 146s | -0.12 | 0.12 | 0.30 | 0.210 | 2.15 | 0.007 / 0.004 | post error |
| slow_hot | 5.9 | 141s | +0.03 | 0.04 | 0.29 | 0.197 | 2.23 | 0.019 / 0.004 | post error |
| fast_cold | 4.9 | 173s | -0.11 | 0.11 | 0.14 | 0.526 | 4.72 | 0.002 / 0.001 | ok |
| fast_cold | 5.4 | 158s | -0.66 | 0.67 | 0.18 | 0.526 | 4.99 | 0.002 / 0.001 | ok |
| fast_cold | 5.9 | 171s | -0.88 | 0.88 | 0.20 | 0.505 | 5.17 | 0.003 / 0.001 | ok |

Worst core phase error 1.04 deg (typ 4.9 GHz) against the core's share of 1.0 deg; 1.00 at
slow_cold 4.9 GHz; every other point 0.99 deg or less. Worst core imbalance 0.40 dB (slow_cold
4.9 GHz, limit 0.4). Link B's nodes carry 0.19 to 0.36 Vpp at the slow and typical corners and
0.51 to 0.53 at fast_cold, against the aim of 0.5 Vpp everywhere. The core settles at every
point: its steps change by at most 0.027 deg between windows and quad's remaining estimate is
at most 0.008 deg; where quad stopped ("post error") it stopped on the buffers' outputs. The
vdd pin takes 3.37 mW at typical 5.4 GHz (bias with the buffers' 4 x 51.5 uA, input stage,
links and damping; budget for these 5.4 mW).

##### Second sweep, link B's side 6 um (stopped after six points)

After the fix of design failure 7, with the buffer as it then stood, the project's quad bench
at six points. The table's columns, here and in the final sweep: the first step minus 90 deg,
the core's phase error (largest step error), core imbalance, core minimum swing, vdd power,
and the settling of the core's steps over quad's three windows (largest change between windows
/ largest remaining error that quad estimates); "post error" marks runs in which quad's
settling check stopped on the outputs (the buffers), not on the core.

| corner | GHz | time | first step | core error deg | core imb dB | core min Vpp | vdd mW | settling deg | quad |
|---|---|---|---|---|---|---|---|---|---|
| typ | 4.9 | 159s | +1.21 | 1.21 | 0.09 | 0.355 | 3.20 | 0.002 / 0.001 | ok |
| typ | 5.4 | 162s | +1.22 | 1.22 | 0.04 | 0.351 | 3.37 | 0.003 / 0.002 | ok |
| typ | 5.9 | 156s | +1.22 | 1.22 | 0.02 | 0.333 | 3.50 | 0.003 / 0.003 | ok |
| slow_cold | 4.9 | 252s | -1.23 | 1.23 | 0.43 | 0.215 | 1.73 | 0.005 / 0.004 | post error |
| slow_hot | 5.9 | 126s | -0.09 | 0.09 | 0.33 | 0.197 | 2.23 | 0.020 / 0.004 | post error |
| fast_cold | 5.9 | 183s | -0.31 | 0.31 | 0.15 | 0.506 | 5.17 | 0.003 / 0.001 | ok |

Typical is flat over the band (+1.21 to +1.22 deg) and sits above the core's share; slow_cold
went to -1.23 deg with the smaller self-bias resistor. The sweep was stopped and link B's side
taken to 5.8 um, the e13 direction: about -0.27 deg at typical, +0.4 at slow_cold and -0.7 at
fast_cold by the fits of e1 to e3.

##### First sweep, before the fix of design failure 7

The project's quad bench, `signoff sim signoff/kudu_quad.toml quad --corner C --at freq_ghz=F
--samples 0`, 108 LO periods; core figures from b0 to b3 over the last window (100 to 108
periods), with the three windows 84 to 108 compared for settling. Sizes as committed except
the link inverter's pmos self-bias resistor (31 kOhm here): link capacitor sides 4.8 and 6 um, limits at about 11x, segments 0.24 um. The largest step error is the
core's phase error; power is the vdd pin (bias with the buffers' 4 x 51.5 uA, input, links,
damping).

| corner | GHz | run time | core phase error, first step's sign | core imb dB | core min Vpp | vdd mW | settling |
|---|---|---|---|---|---|---|---|
| typ | 4.9 | 118 s | +1.26 | 0.06 | 0.353 | 3.19 | steady |
| typ | 5.4 | 99 s | +1.16 | 0.03 | 0.431 | 3.17 | steady (0.02 deg between windows) |
| typ | 5.9 | 134 s | +1.22 | 0.01 | 0.326 | 3.49 | steady |
| slow_cold | 4.9 | 266 s | -0.86 | 0.40 | 0.263 | 1.62 | 0.12 deg between windows |
| slow_cold | 5.4 | 189 s | -0.32 | 0.37 | 0.205 | 1.80 | not settled: 0.69, 0.42, 0.32 deg |
| slow_cold | 5.9 | 192 s | -0.22 | 0.39 | 0.188 | 1.85 | not settled: 0.80, 0.56, 0.22 deg |
| slow_hot | 4.9 | 146 s | -0.56 | 0.38 | 0.213 | 2.03 | steady |
| slow_hot | 5.4 | 134 s | +0.06 | 0.32 | 0.206 | 2.14 | not settled at 0.1 deg |
| slow_hot | 5.9 | 116 s | +0.24 | 0.32 | 0.191 | 2.22 | not settled: 0.21, 0.17, 0.24 deg |
| fast_cold | 4.9 | 155 s | +0.22 | 0.12 | 0.532 | 4.73 | steady |
| fast_cold | 5.4 | 149 s | -0.29 | 0.16 | 0.528 | 4.99 | steady |
| fast_cold | 5.9 | 118 s | -0.26 | 0.14 | 0.627 | 4.91 | steady |

Worst: +1.26 deg at typ 4.9 GHz (limit of the core's share 1.0), 0.40 dB at slow_cold (limit
0.4), 0.19 Vpp at slow_cold 5.9 GHz (aim 0.5). At the slow corners at 5.4 and 5.9 GHz the
core has not settled: b0 and b2 carry a differential wander near 160 MHz of about 4 mV that
decays with a time constant near 20 ns (read from the qd run at slow_cold 4.9 GHz, 290 s, per
period from 60 to 108 periods). See design failure 7.

One variant was run at three points after this sweep: link B's side 5.8 um (e13, qd deck)
gave +1.06 deg at typ 4.9 GHz (158 s), +0.96 at typ 5.4 (127 s) and -1.07 at fast_cold 5.9
(130 s), with 0.35 Vpp at typ 5.4 GHz; it trades the typical hump for the fast corner and
amplitude and was not taken.

#### Gamma in situ

The gm_eff bench (`signoff sim signoff/kudu_quad.toml gm_eff --corner C --at freq_ghz=F
--samples 0`) runs the whole circuit as quad does, 108 LO periods, and takes the last 8. Each
inverter's output current is the sum of the channel currents (PSP's `ids`) of its base and its
seven segments, pmos sourcing minus nmos sinking, so the capacitive currents of its junctions
and overlaps stay with the nodes. Opposite inverters form a pair, taken differentially: a0
(inverters 0 and 2 of link A, gate in phase with the capacitor's input), a1 (inverters 1 and 3,
gate in opposition), b0 and b1 likewise in link B. The drive is the pair's input net (the
coupling capacitors belong to the inverter). gamma = gm,eff / (w C) with C from a cap_cmim of
the link's own size on a separate source at that corner.

| run (time) | code | pair | gm,eff mS | xi deg | gate amplitude V | gamma | link C fF |
|---|---|---|---|---|---|---|---|
| slow_cold 4.9 GHz (227 s) | 0 | a0 / a1 | 1.109 / 1.000 | 3.5 / 3.0 | 0.224 | 0.928 / 0.837 | 38.8 |
| | | b0 / b1 | 1.105 / 1.085 | 7.2 / 6.1 | 0.113 / 0.129 | 0.594 / 0.583 | 60.4 |
| typ 5.4 GHz (136 s) | 4 | a0 / a1 | 1.629 / 1.430 | 5.3 / 4.3 | 0.273 | 1.357 / 1.192 | 35.4 |
| | | b0 / b1 | 1.577 / 1.599 | 9.6 / 8.5 | 0.184 / 0.206 | 0.845 / 0.856 | 55.0 |
| slow_hot 5.9 GHz (185 s) | 7 | a0 / a1 | 1.448 / 1.296 | 3.7 / 3.1 | 0.183 | 1.006 / 0.900 | 38.8 |
| | | b0 / b1 | 1.413 / 1.400 | 7.7 / 6.6 | 0.097 / 0.111 | 0.630 / 0.625 | 60.4 |
| fast_cold 5.9 GHz (160 s) | 7 | a0 / a1 | 2.119 / 1.885 | 6.3 / 4.8 | 0.314 | 1.791 / 1.594 | 31.9 |
| | | b0 / b1 | 2.048 / 2.107 | 9.5 / 8.5 | 0.218 / 0.251 | 1.114 / 1.146 | 49.6 |

Read in situ, gamma spreads 1.93 : 1 in link A (pair a0) and 1.88 : 1 in link B, of which the
capacitor alone gives 1.22 : 1 (38.8 against 31.9 fF). This is wider than the spread read from
link A's first step (1.47 : 1), because the channel current leaves out the devices' own
capacitive currents, which the step includes; the model must take both. Link A's two pairs
differ by 12 % in gm,eff and 1 to 1.5 deg in xi, as the paper's Section 3 expects for a skewed
input. gm,eff rises with the gate amplitude across the corners (0.11 V to 0.31 V), so the chain
runs below the amplitude where the limits would hold gm,eff to a current over an amplitude.

These runs were taken with the link inverter's pmos self-bias resistor at 31 kOhm and link
B's side at 6 um, before the fix of design failure 7. Rerun on the committed sizes:

| run (time) | code | pair | gm,eff mS | xi deg | gate amplitude V | gamma | link C fF |
|---|---|---|---|---|---|---|---|
| typ 5.4 GHz (119 s) | 4 | a0 / a1 | 1.630 / 1.448 | 5.2 / 4.3 | 0.271 | 1.358 / 1.207 | 35.4 |
| | | b0 / b1 | 1.585 / 1.604 | 8.8 / 7.8 | 0.168 / 0.191 | 0.908 / 0.919 | 51.5 |

The output admittance per pair (a second run with the amplitude moved by a known step) is not
built.

### Damping

Each link carries Nauta's four inverters on each opposite-phase pair (out0 with out2, out1 with
out3). Every damping inverter is split-gate: its nmos gate is AC-coupled from its net (14 fF,
five times the two nmos gates it drives) and biased from bnd through 31 kOhm, its pmos gate
likewise from bpd (24 fF); the self-loaded and the cross-coupled inverter of a net share that
net's two coupling capacitors. Both halves are mirrors of kq_bias lines (10 uA each at
typical), so the damping follows the links' gm over the corners instead of the thresholds. The
idle bench prints each damping inverter's conductance at rest (gm of its nmos plus its pmos)
and link inverter 0's gm at rest (each device's gm degenerated by its footer or header,
base plus enabled segments), and their ratio on one net, self-loaded plus cross-coupled over
the link's gm:

| run | code | each damping inverter | link inverter gm at rest | ratio, link A | ratio, link B | ripple_mvpp |
|---|---|---|---|---|---|---|
| idle, slow_cold, 5.9 GHz (139 s) | 7 | 109.4 uS (all 16 within 0.05 uS) | 1641 uS | 0.133 | 0.133 | 3.83 |
| idle, fast_cold, 5.9 GHz (122 s) | 7 | 216.9 uS | 2722 uS | 0.159 | 0.159 | 0.085 |

Both corners sit inside 0.13 to 0.17. Left out (the planted fault `tests/faults/no_damping.patch`,
applied to a copy of the project), idle gives:

| sizes | run (time) | ripple_mvpp | verdict |
|---|---|---|---|
| self-bias 31 kOhm, link B side 6 um | idle, slow_cold, 5.9 GHz (190 s) | 1101 | fails, as it should |
| self-bias 15.6 kOhm, link B side 6 um | idle, slow_cold, 5.9 GHz (166 s) | 0.019 | passes |
| self-bias 15.6 kOhm, link B side 5.8 um | idle, fast_cold, 5.9 GHz (127 s) | 0.000016 | passes |
| self-bias 15.6 kOhm, link B side 5.8 um | idle, typ, 5.9 GHz (105 s) | 0.00062 | passes |
| self-bias 15.6 kOhm, link B side 5.8 um | idle, slow_hot, 5.9 GHz (96 s) | 0.012 | passes |
| self-bias 15.6 kOhm, link B side 5.8 um | idle, slow_cold, 4.9 GHz (297 s) | 0.011 | passes |
| self-bias 15.6 kOhm, link B side 5.8 um | idle, slow_cold, 5.9 GHz (126 s) | 0.019 | passes |

With the smaller pmos self-bias resistor (design failure 7's fix), the links no longer
oscillate without their damping at the points run, so the planted fault is no longer caught
there: see design failure 8.

The conductance figures above were read with the 31 kOhm self-bias resistor. On the committed
sizes idle gives the same conductances and ratios: 0.133 at slow_cold 5.9 GHz (131 s, ripple
0.037 mV instead of 3.83 mV, which was the ringing of failure 7) and 0.159 at fast_cold 5.9 GHz
(113 s, ripple 0.00004 mV).

### Design failures

1. **Start-up device left on (constant-gm cell).** Cause: the detector nmos (1 um) could not pull
   its node below the start-up device's threshold against a 52 kOhm pull-up, so the start-up
   nmos kept injecting and set the current itself (node at 0.41 V at typical; current 37 uA
   at R 12 um and only 19 % less at R 24 um). Fix: detector 16 um, pull-up 208 kOhm; the node
   then sits at 2 to 24 mV. The chosen delta-VGS cell needs no start-up device at all.
2. **PTAT cell that is not PTAT.** Cause: at L = 0.13 um the wide device's drain-induced
   barrier lowering (its drain at vdd minus a pmos VSG) is comparable to the 70 mV of delta-VGS,
   so the weak-inversion cell followed the supply (2.5 : 1 from slow_cold to fast_cold instead of
   1.1 : 1). Fix: not fixed in the cell; the comparison moved to the delta-VGS cell, whose trend
   is at least known and flatter at slow_cold.
3. **Tight limits starve slow_cold (e6).** Cause: footers and headers at 1.5 times the rest
   current drop the headroom that slow_cold lacks first; link A's gamma fell to 0.38 there and
   the core to -16.7 deg. Fix: limits at about 11 times the rest current (e8 onwards).
4. **Narrow pmos header (e10).** Cause: with the header at 1.2 times the first cut's footer, the
   pmos half was limited at slow_cold as much as at fast_cold and the spread went back to
   1.64 : 1. Fix: header at 1.2 times the (raised) footer, 48 uA/um.
5. **Wider link pmos (e4) and a doubled input stage (e5) do not narrow the spread.** Both only
   moved every corner's gamma the same way (1.66 and 1.72 : 1) and cost amplitude or power; both
   were dropped.
6. **Core steps wobble by about 0.02 deg between windows.** Seen in quad at typical 5.4 GHz:
   core steps 91.161, 91.166, 91.156 deg over the three windows. Cause not found within the
   session; its size is that of the simulator's tolerance on the phase nets (reltol 1e-4 of
   0.5 V is 50 uV, 0.013 deg at 0.22 V). Not fixed.
7. **Link B rang near 160 MHz at the slow corners.** Seen in the first sweep of the committed
   sizes: at slow_cold and slow_hot, 5.4 and 5.9 GHz, the core's steps moved by 0.3 to 0.6 deg
   between windows (slow_cold 5.9 GHz: 0.80, 0.56, 0.22 deg). Per-period DC levels of the qd run
   at slow_cold 4.9 GHz (290 s) showed b0 and b2 moving in opposition, about 4 mV at about
   160 MHz, decaying with a time constant near 20 ns. Cause: the link inverter's pmos self-bias
   (31 kOhm into about 99 fF, 3.0 ns) rings with the rest of the link B loop at the slow
   corners. Fix: 15.6 kOhm (1.5 ns); the same run then shows 0.09 mV peak-to-peak over the last
   24 periods (e15, qd, slow_cold 4.9 GHz, 204 s; core step -1.22 deg against -0.84). Quadrupling
   the damping inverters' gate bias resistors instead (e14, 312 s)
   left 1.5 mV and cost amplitude.
8. **The planted fault is no longer caught.** With the damping left out, idle gave 1101 mV at
   slow_cold 5.9 GHz with the 31 kOhm self-bias resistor, and 0.019 mV with 15.6 kOhm (table in
   "Damping"). Cause: the resistor from each link node to its pmos gate also loads the node,
   and 64 uS on each of the eight nodes instead of 32 uS takes the common-mode loop below unity
   gain at the points run. Not fixed: with 23 kOhm the fault still passes (idle without the
   damping, slow_cold 5.9 GHz: 0.080 mV; e17, 156 s), so the fault is caught only with a
   resistor that also lets link B ring (failure 7). The circuit as committed is stable without
   its damping at the six points run; the fault, or the kick of the idle bench, has to be
   reconsidered.

### Still open

- The core's phase error is 1.04 deg at typ 4.9 GHz and 1.00 at slow_cold 4.9 GHz against its
  1.0 deg share: the hump of the two-link response near gamma 1.1 and the 1.47 : 1 spread of
  link A's gamma leave no margin. A reference with a flatter corner trend (the Vgs/R family
  with an inverting stage, which needs a compensated loop) is the next lever; it was not built.
- Link B's nodes carry 0.19 to 0.36 Vpp at the slow and typical corners, against 0.5 Vpp; the
  input stage at twice its size (e5) gave more amplitude with more spread, so amplitude and
  spread were not both met.
- The planted no-damping fault is not caught at the points run since failure 7's fix (failure
  8).
- The output admittance per pair (a second run with the amplitude moved by a known step) is not
  built; the gm_eff bench gives gm,eff, xi and gamma per pair only.
- Link A's output imbalance stays 1.0 to 1.3 dB; it was not worked on.
- The buffer currents fall at the slow corners, the reference's own trend.
- The constant-gm reference was not rerun on the final sizes.
