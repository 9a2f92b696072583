# Output buffer kq_buffer

kq_buffer takes one node of link B and drives one gate of the quadrature passive mixer. It has two
split-gate stages on sg13_lv MOS. Each gate is AC-coupled from the node before it through its own
cap_cmim, and each nmos gate takes its DC level through an rppd from the buffer's bias line. The pmos
gate of stage 1 is self-biased through an rppd from the stage's own output. The pmos gate of the output
stage is self-biased from a divider of the output (0.55 of it), so the output rests higher than
VDD − Vsg and the pull-up, the weaker side, gets the headroom. kq_top uses four copies, one per phase,
on one shared bias line.

Two stages do not invert, so kq_top takes I+ from the core's I+ net b0 (Q+ from b1, I− from b2, Q− from
b3). The runs of the section "Whole circuit" were made before that change, with I+ from b2: the outputs
were then the right four phases in the right order, each the opposite phase of its name, and quad's
figures are the same either way (its "Polarity" paragraph).

## Why two split-gate stages

The buffer's power is judged at typical, where the flat reference makes each biased stage draw what
slow_hot needs. The load (one 40 µm switch gate and 20 fF) takes about 0.6 mW a buffer at full swing,
which leaves about 0.85 mW a buffer for everything else within 5.9 mW for four. Three things set the
design:

- **A plain output stage costs more than it saves.** At slow_hot a plain inverter at its trip point rests
  in weak inversion, and with a 40 to 60 fF gate it needs 0.8 to 0.9 Vpp on that gate to make the swing.
  One split-gate stage cannot give that into 40 to 60 fF at 5.9 GHz without class-A current that the
  power row does not allow (design failure 1). A split-gate output stage biased from the line keeps its
  nmos out of weak inversion whatever the corner, and gave 0.70 against 0.53 Vpp at the same power.
- **A small output stage.** A smaller output stage loads stage 1 less, and stage 1 then swings more: a
  10/25 µm output stage gave the swing of a 12/30 µm one for 0.09 mW less. 8/16 µm with the divider below
  holds the swing; 6/12 µm gave 0.80 Vpp.
- **The input capacitance costs node amplitude.** Link B's node loses about 1% of its amplitude for
  each fF of buffer input, more than the earlier node model showed (design failure 3), so stage 1
  is kept to 6/15 µm.

Link B carries 0.43 Vpp or more at every corner and test frequency with this buffer attached, so two
stages make the swing.

## Ports

| port | direction | description |
|---|---|---|
| in | input | link B node, AC-coupled to both gates of stage 1 |
| out | output | one mixer switch gate (sg13_lv nmos, W 40 µm, L 0.13 µm) and 20 fF of wire; in phase with `in` |
| ibias | input | bias current, sunk by the buffer's diode; kq_top joins the four buffers' pins on one line |
| vdd_buf | supply | buffer supply, the same voltage as vdd |
| vss | ground | also the substrate pin of every rppd |

Each buffer needs 50 µA into `ibias` at typical, sunk in an sg13_lv nmos diode of 0.8/0.13 µm
(62.5 µA/µm). kq_bias's four buffer mirrors (25 units of 2 µA each) give that unchanged. The joined line
of kq_top carries 200 µA into four such diodes and four 0.49 pF capacitors. The internal nets are gn1,
gp1 and s1 (stage 1) and gn2 and gp2 (output stage).

The output's DC level is not mid-supply: under signal its mean is 0.53 V at slow_hot and 0.66 V at typ,
with a duty cycle of 53.5 to 59%, and with no LO it rests at 0.48 to 1.05 V over the corners. The mixer's
switches see that level.

## Circuit

| stage | nmos W/L (instances × fingers) | pmos W/L (instances × fingers) | coupling C, nmos / pmos | bias R | rest current, typ |
|---|---|---|---|---|---|
| bias diode | 0.8/0.13 µm (1 × 1) | | | | 50 µA |
| 1, split gate | 6/0.18 µm (1 × 4) | 15/0.13 µm (6 × 2) | 120 / 225 fF | nmos 8.3 kΩ (1 ns), pmos 11 kΩ from s1 (2.5 ns) | 0.47 mA |
| 2, split gate | 8/0.13 µm (1 × 4) | 16/0.13 µm (6 × 2) | 120 / 240 fF | nmos 8.3 kΩ (1 ns), pmos 18.6 kΩ from out and 22.7 kΩ to vss (0.55, 2.5 ns) | 0.58 mA |

The reason for each size is in a comment beside the device in the netlist. In short:

- **Density.** Both nmos gates sit on the line of a 62.5 µA/µm diode. At 50 µA/µm the swing at slow_hot
  5.9 GHz fell by 0.03 Vpp for 0.06 mW less, and at 40 µA/µm by 0.10 Vpp for 0.11 mW less.
- **Output rest point.** With the pmos gate on the output itself, the output rested at 0.39 V at slow_hot
  (its mean under signal) and swung from 0.01 to 0.81 V: the pull-up ran out first. The divider takes the pmos gate to 0.55 of the
  output, and the output to 0.53 V at slow_hot (0.06 to 0.94 V under signal). 0.6 gave 0.007 Vpp less,
  0.5 gave 0.004 Vpp more for 0.02 mW.
- **Matching.** Stage 1's nmos at 0.18 µm and every pmos as six two-finger instances (each its own
  length draw) take the delay spread down by a quarter (section "Mismatch").
- **Coupling.** Each capacitor is 5.18 times its gate or more, Miller part included, at every corner
  (`coupling_min` in `buffer_sine.sp`: 5.18 at fast_cold 4.9 GHz on stage 1's nmos, 6.3 to 7.9 at the
  other corners).

## Whole circuit

Design runs of the project's quad deck with this buffer, schematic with the wire loads:
`signoff sim signoff/kudu_quad.toml quad --corner typ,slow_cold,slow_hot,fast_cold --at freq_ghz=4.9,5.4,5.9 --samples 0 -j 3`,
12 runs of 80 to 98 s of transient each, 6 min 37 s on 3 threads. kq_top still took I+ from b2 in these
runs. "Node" is the smallest of link B's four nodes (core_swing_min_vpp); power_buf is the vdd_buf pin
with the mixer gates, without the buffer mirrors (in vdd).

| corner | GHz | power_buf | power_vdd | swing min | phase error, outputs / core | imbalance | node | settled |
|---|---|---|---|---|---|---|---|---|
| typ | 4.9 | 5.118 mW | 7.508 mW | 1.202 V | 0.416 / 0.377° | 0.002 dB | 0.656 V | yes |
| typ | 5.4 | **5.504 mW** | 7.758 mW | 1.191 V | 0.478 / 0.391° | 0.007 dB | 0.621 V | yes |
| typ | 5.9 | 5.862 mW | 7.919 mW | 1.166 V | 0.565 / 0.424° | 0.013 dB | 0.574 V | yes |
| slow_cold | 4.9 | 3.691 mW | 5.707 mW | 1.063 V | 1.157 / 0.466° | 0.038 dB | 0.543 V | yes |
| slow_cold | 5.4 | 3.932 mW | 5.977 mW | 1.042 V | 1.089 / 0.469° | 0.047 dB | 0.525 V | yes |
| slow_cold | 5.9 | 4.143 mW | 6.180 mW | 1.008 V | 0.995 / 0.446° | 0.056 dB | 0.497 V | yes |
| slow_hot | 4.9 | 3.824 mW | 5.689 mW | 1.000 V | 0.592 / 0.085° | 0.069 dB | 0.478 V | yes |
| slow_hot | 5.4 | 4.028 mW | 5.937 mW | 0.950 V | 0.574 / 0.124° | 0.079 dB | 0.458 V | yes |
| slow_hot | 5.9 | 4.181 mW | 6.117 mW | **0.878 V** | 0.482 / 0.092° | 0.095 dB | 0.427 V | yes |
| fast_cold | 4.9 | 6.707 mW | 9.164 mW | 1.330 V | 0.403 / 0.225° | 0.014 dB | 0.774 V | yes |
| fast_cold | 5.4 | 7.250 mW | 9.404 mW | 1.328 V | 0.381 / 0.250° | 0.009 dB | 0.725 V | yes |
| fast_cold | 5.9 | 7.782 mW | 9.544 mW | 1.321 V | 0.235 / 0.175° | 0.005 dB | 0.668 V | yes |

The total at typ 5.4 GHz is 13.26 mW against 14 mW (the three-stage buffer's run of the same deck gave
8.73 mW on vdd_buf and 16.48 mW in all, 100 s). fast_cold 5.9 GHz found its operating point with this
buffer. Every settle figure of quad is within 0.0006°.

**Polarity.** A design-experiment copy of kq_top with I+ from b0 (typ, slow_cold and slow_hot at 5.4 GHz,
85 to 96 s a run) gave the same power, swing, phase error and imbalance to the last printed digit.

**Phase error from mismatch.** `signoff sim signoff/kudu_quad.toml quad --corner typ --at freq_ghz=5.4 --samples 30 -j 3`
(16 min 34 s on 3 threads): phase_iq_deg σ **0.559°** against 0.7° (the three-stage buffer: 1.53° with the
five-stage buffer's sign-off run). Read from the same seeds at b0 to b3, the core carries 0.162° and the
buffers (outputs minus core for each seed) 0.561°. Power over the seeds: 5.40 to 5.65 mW on vdd_buf.
The sign-off run of 25 Dec 05:20, on the committed circuit (I+ from b0, kq_bias with its present
start-up devices), gives **0.645°** from the same 30 seed numbers, the core 0.200° and the buffers
0.590° (design notes, "Mismatch by block"); the nominal figures of the two circuits agree within 0.005°,
and the difference of the two σ, within the ±13% to which 30 seeds know a σ, was not isolated.

**Start-up.** The project's start-up deck probed s2 and g3 of each buffer, which this buffer does not
have, so it stopped with "no such vector" (typ 4.9 GHz, 22 s); it now reads this buffer's own nodes
and kq_bias's new ones, and the sign-off run of 25 Dec 05:20 gives 1.18 to 3.12 mV at the twelve
points against 60 mV (slow_hot 4.9 GHz the largest). Before that change, a design-experiment copy with those sixteen
nodes left out and I+ taken from b0 (band code 0, 37 s for four corners on 3 threads) gave settle_err_mv
1.51 at typ, 3.52 at slow_cold, 3.37 at slow_hot and 1.29 at fast_cold against 60 mV, the worst node in
kq_bias each time (pgb or vcp), and a drift of at most 0.0002 mV over the last 10 ns.

**The buffers' share of the systematic error.** At the slow corners the outputs' error is 0.4 to 0.7° above
the core's. Two design experiments on `buffer_iq.sp`'s four buffers and kq_bias at slow_cold 5.4 GHz,
with the nodes driven by ideal sources (about 30 s a run), show where it comes from:

| node sources | buffers' I/Q error |
|---|---|
| b0 to b3 as recorded in the quad run above (last 8 periods, repeated) | 0.643° |
| their fundamentals only (same amplitudes and phases) | 0.172° |

The buffers switch on the node's crossings, not on its fundamental, so a third harmonic that differs
between the I and Q nodes (1.0 and 0.7% at b0 and b2, 1.9 and 1.5% at b1 and b3 in that run) moves the
outputs' phase. The core's own figure, taken from fundamentals, does not show it. The remaining 0.17° is
AM-to-PM on the core's 0.12 dB imbalance. A resistor in series with the buffer's input filters the
harmonic but costs swing: 300 Ω, 600 Ω and 1 kΩ took the buffers' error to 0.53, 0.41 and 0.23° and the
swing at slow_hot 5.9 GHz to 0.823, 0.755 and 0.654 Vpp (screen deck). None was kept.

## Buffer alone

Design runs of the decks in `benches/buffer/` through
`signoff sim benches/buffer/kq_buffer_design.toml BENCH --corner C --at freq_ghz=F --samples 0`, one
thread a run. The link node model is a sine through 48 fF with 14 fF to ground and 2 kΩ to half supply
(section "Benches"). Unless a row says kq_bias, `ibias` is a current source at the typical 50 µA.

### Swing, edges, power and AM-to-PM (`buffer_sine.sp`, 12 points, 6 min 38 s on 3 threads)

Swing at the mixer gate against the amplitude of the node (Vpp); power of vdd_buf at 0.45 Vpp; AM-to-PM
as mean / steepest step over 0.45 to 1.0 Vpp; settling as the phase's distance from its final value after
50 periods / its move from 100 to 150 periods, worst amplitude.

| corner, GHz | 0.40 | 0.45 | 0.50 | 0.60 | 0.80 | 1.00 | edges | power | C_in | AM-to-PM, °/dB | settling, ° | coupling |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ 4.9 | 1.153 | 1.171 | 1.183 | 1.197 | 1.211 | 1.219 | 50.4 ps | 1.330 mW | 36.3 fF | 2.30 / 2.39 | 0.040 / 0.0018 | 6.30 |
| typ 5.4 | 1.121 | 1.148 | 1.166 | 1.188 | 1.207 | 1.218 | 48.9 ps | 1.408 mW | 35.7 fF | 2.31 / 2.44 | 0.051 / 0.0030 | 6.52 |
| typ 5.9 | 1.076 | 1.114 | 1.140 | 1.172 | 1.200 | 1.214 | 47.1 ps | 1.475 mW | 35.3 fF | 2.31 / 2.46 | 0.060 / 0.0047 | 6.71 |
| slow_cold 4.9 | 1.024 | 1.041 | 1.054 | 1.072 | 1.091 | 1.103 | 57.0 ps | 0.947 mW | 36.8 fF | 1.67 / 2.19 | 0.250 / 0.0038 | 6.87 |
| slow_cold 5.4 | 0.995 | 1.018 | 1.035 | 1.058 | 1.084 | 1.099 | 54.5 ps | 1.003 mW | 36.4 fF | 1.61 / 2.14 | 0.319 / 0.0066 | 7.05 |
| slow_cold 5.9 | 0.960 | 0.988 | 1.010 | 1.040 | 1.073 | 1.092 | 51.7 ps | 1.051 mW | 36.0 fF | 1.54 / 2.07 | 0.384 / 0.0111 | 7.22 |
| slow_hot 4.9 | 0.959 | 0.987 | 1.008 | 1.037 | 1.067 | 1.083 | 59.6 ps | 0.970 mW | 34.6 fF | 1.69 / 2.03 | 0.194 / 0.0039 | 7.44 |
| slow_hot 5.4 | 0.911 | 0.946 | 0.973 | 1.010 | 1.051 | 1.072 | 56.1 ps | 1.015 mW | 34.2 fF | 1.62 / 1.98 | 0.249 / 0.0063 | 7.65 |
| slow_hot 5.9 | 0.856 | 0.898 | 0.930 | 0.977 | 1.029 | 1.057 | 52.5 ps | 1.052 mW | 33.8 fF | 1.53 / 1.92 | 0.308 / 0.0096 | 7.85 |
| fast_cold 4.9 | 1.290 | 1.305 | 1.313 | 1.323 | 1.331 | 1.337 | 41.9 ps | 1.778 mW | 38.5 fF | 2.67 / 2.79 | 0.029 / 0.0004 | 5.18 |
| fast_cold 5.4 | 1.267 | 1.290 | 1.304 | 1.320 | 1.332 | 1.339 | 41.0 ps | 1.882 mW | 37.7 fF | 2.74 / 2.83 | 0.046 / 0.0009 | 5.41 |
| fast_cold 5.9 | 1.231 | 1.267 | 1.289 | 1.312 | 1.331 | 1.340 | 40.0 ps | 1.974 mW | 37.1 fF | 2.78 / 2.85 | 0.066 / 0.0016 | 5.60 |

In the whole circuit slow_hot 5.9 GHz's node carries 0.427 Vpp, where this table gives 0.877 Vpp against
quad's 0.878 V. At typ the power falls as the node grows (1.408 mW at 0.45 Vpp, 1.373 mW at 0.6 Vpp),
because faster edges at the output stage's gate shorten its crowbar current.

The deck counts a failure when the phase still moves by more than 0.003° from 100 to 150 periods; it
prints one at nine of the twelve points (0.0030 to 0.0111°), and none at fast_cold and typ 4.9 GHz. quad's
own settle check passes at all twelve points.

### Power by stage (design experiment)

A copy of the buffer with a 0 V source in the supply of each stage, run through `buffer_screen.sp`
(typ, 5.4 GHz, node 0.606 Vpp, 64 periods, 8 s):

| stage | at rest | with signal | of which |
|---|---|---|---|
| 1 | 0.558 mW | 0.538 mW | class A: its rest current |
| 2 | 0.721 mW | 0.834 mW | the load's charge, about 0.61 mW at 1.19 Vpp, carried mostly by the rest current |
| buffer, vdd_buf | 1.278 mW | 1.372 mW | |

Both stages run close to class A at typical: the output stage's 0.58 mA at rest is about what the load's
charge needs on average, and its signal adds 0.11 mW. The three-stage buffer's split was 0.42, 0.77 and 0.95 mW
(2.20 mW a buffer).

### Mismatch

**Class by class, before the sizing.** Before this buffer was sized, the first sizing of the three-stage
buffer that came before it (diode 0.8/0.13 µm at
50 µA; stage 1 4/12 µm, stage 2 8/16 µm, stage 3 12 (0.15 µm)/24 µm; every device one instance with its
fingers; 88/263, 177/353 and 816 fF; 11/15, 5.7/15 and 20 kΩ) was run on the four-buffer deck
(`buffer_iq.sp`, kq_bias, one shared line, typ, 5.4 GHz, 0.5 Vpp on the nodes, 30 fixed seeds) in design
copies that set the other classes of the kit's sg13_lv mismatch to zero with `.param` lines after the
kit's library (`sg13g2_lv_nmos_delvto_mm`, `_factuo_mm`, `_dw_mm`, `_dl_mm` and their pmos twins). Each
run's log prints the values in force, and the run with every MOS class at zero confirms that they took.

| classes on | buffer I/Q σ | path spread σ | run |
|---|---|---|---|
| all | 1.30° | 0.51 ps | 259 s on 3 threads |
| length only | 0.87° | 0.54 ps | 249 s |
| threshold only | 0.61° | 0.40 ps | 252 s |
| mobility only | 0.19° | 0.13 ps | 251 s |
| width only | 0.04° | 0.02 ps | 255 s |
| no MOS class (resistors and capacitors) | 0.03° | 0.01 ps | 256 s |

The path spread is each seed's I+ delay less the mean of the four paths. The classes' squares add to
1.08° against 1.30° all on, within what 30 seeds resolve.

These runs ranked the causes: length and threshold carry the spread, mobility a little, width and the
passives nothing. They led to the two-stage buffer, the longer stage-1 nmos and the pmos written as six
two-finger instances, each its own length draw (device by device below). The class runs were not
repeated on the two-stage buffer; its device-by-device record and the whole circuit's 30 seeds are below.

**Four buffers on kq_bias** (`buffer_iq.sp`, bias=1, typ, 5.4 GHz, 0.62 Vpp on the nodes as in quad,
30 seeds, 8 min 26 s on 3 threads): buffer I/Q σ **0.637°**, path spread σ 0.286 ps, which is 0.33 ps a
path (×√(4/3) for the mean of four) against the 0.31 ps budget. The node I/Q σ of the sources alone is
0.036°. The whole circuit's 30 seeds give the buffers 0.561° (section "Whole circuit").

**Device by device.** A design-experiment copy with a DC source in series with one device's gate (one
σ of threshold: 3.9 mV·µm or 2.2 mV·µm over the root of its area) or its length 2 nm longer gives that
device's part of the delay, read by `buffer_delay.sp` at 0.62 Vpp (typ, 5.4 GHz, about 3 s a run). For
the pmos, one instance is moved and the part is multiplied by the root of the instance count. The diode
moves the four paths of kq_top alike and is left out.

| device | threshold | length |
|---|---|---|
| stage 1 nmos, 6/0.18 µm | 0.186 ps | 0.015 ps |
| stage 1 pmos, 6 × 2.5 µm | 0.017 ps | 0.073 ps |
| stage 2 nmos, 8/0.13 µm | 0.100 ps | 0.068 ps |
| stage 2 pmos, 6 × 2.67 µm | 0.022 ps | 0.126 ps |
| sum | | 0.267 ps |

Before the matching changes (stage 1 nmos at 0.13 µm, each pmos as three instances) the sum was 0.350 ps
and the four-buffer deck gave 0.739° (at 0.45 Vpp). The stage-1 nmos went from 0.25 to 0.19 ps for 0.03
Vpp at slow_hot 5.9 GHz and 2.6 fF of input, and six instances in place of three cost no swing in this
buffer. A 0.26 µm stage-1 nmos took the sum to 0.245 ps, for 0.05 Vpp and 3 fF more (design experiment
on an earlier step with the divider at 0.6).

### Start-up (`buffer_startup.sp`, 2.4 s for four corners on 3 threads)

vdd_buf, the node's half-supply level and the bias current ramp together over 1 µs. The figure is the
largest distance of `ibias`, gn1, gp1, s1, gn2, gp2 and out from the DC point of a transient at full
supply, 20 ns after the ramp ends.

| corner | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| settle_err_mv | 0.0003 | 0.0004 | 0.001 | 0.0001 |
| rest current with the 50 µA bias | 1.115 mA | 1.024 mA | 0.986 mA | 1.232 mA |

### Crossings

The start-up deck and `buffer_delay.sp` (5.9 GHz, 0.43 Vpp) at the crossings of
`kq_buffer_design.toml` (15 s in all on 3 threads):

| crossing | settle_err_mv | swing at 0.43 Vpp, 5.9 GHz |
|---|---|---|
| ff_hot_low (ff, 1.08 V, 85 °C) | 0.0003 | 0.938 Vpp |
| ss_cold_high (ss, 1.32 V, −40 °C) | 0.0002 | 1.260 Vpp |
| tt_rw_cb | 0.0001 | 1.098 Vpp |
| tt_rb_cw | 0.0006 | 1.101 Vpp |

## What is not met

- **AM-to-PM: 1.5 to 2.8°/dB against 0.5°/dB**, about as the three-stage buffer (1.3 to 3.2°/dB). Both
  stages' delay falls as their drive grows. In the whole circuit it turns the core's 0.1 to 0.2 dB of
  imbalance into 0.1 to 0.3°.
- **The buffers add 0.4 to 0.7° of systematic error at the slow corners** (1.157° at slow_cold 4.9 GHz
  against the core's 0.466°), most of it from the link B nodes' third harmonic, which differs between
  the I and Q nodes (section "Whole circuit"). The row holds on the schematic with 0.34° to spare (sign-off run: 1.162°); the
  extracted core's error adds to it.
- **Delay σ: 0.33 ps a path against 0.31 ps**. The whole circuit meets the mismatch row (0.645° in the
  sign-off run, 0.559° in the design run above).
- **Settling within 0.003° from 100 to 150 periods** in the sine deck at nine of twelve points (up to
  0.011° at slow_cold 5.9 GHz). quad settles at every point. Faster pmos self-bias meets the deck's
  criterion but costs swing (section "What was traded").
- **Input capacitance: 34 to 39 fF** against the 25 fF of the architecture's buffer budgets. Link B's nodes carry 10% less than with the
  three-stage buffer (0.621 against 0.688 Vpp at typ 5.4 GHz), which the whole-circuit figures above
  include.
- **Topology rules.** The output stage is split-gate, not the plain self-biased inverter of *kudu-quad
  architecture*, section "Biasing", and its pmos gate is biased from a divider of the output. Both hold the power row
  (design failures 1 and 4). Every stage is AC-coupled and no stage is DC-coupled to another.
- **Two bias time constants are 2.5 ns**, against 2 ns in the same section.

## What was traded

Design experiments through `buffer_screen.sp` (slow_hot 5.9 GHz at 0.477 Vpp and typ 5.4 GHz at 0.694 Vpp,
the amplitudes that a 25 fF load sees there; 6 to 10 s a run), and whole-circuit design experiments (quad,
one thread a run, 77 to 81 s):

| change from the committed buffer | swing, slow_hot 5.9 GHz | power, typ 5.4 GHz |
|---|---|---|
| committed | 0.880 Vpp (quad 0.878 V) | 1.372 mW (quad 5.504 mW for four) |
| pmos self-bias 1.5 ns and nmos feeds 0.7 ns; sine deck settles within 0.0017° | 0.871 Vpp (quad 0.867 V) | 1.384 mW (quad 5.558 mW) |
| the same and an 8.5/17 µm output stage | 0.877 Vpp (quad 0.874 V) | 1.419 mW (quad 5.699 mW) |
| stage 1 pmos self-bias alone at 1.5 ns; settles within 0.0038° | 0.876 Vpp | 1.376 mW |
| 50 µA/µm, same widths | 0.849 Vpp | 1.314 mW |
| 50 µA/µm, 7/17.5 and 10/20 µm | 0.901 Vpp | 1.494 mW |
| output stage 9/18 µm, on an earlier step with the divider at 0.6 (0.869 Vpp, 1.359 mW) | 0.882 Vpp | 1.422 mW |
| divider 0.5 | 0.884 Vpp | 1.390 mW |

The committed buffer keeps the swing margin (0.878 V against the aim of 0.87 V) and 0.40 mW of the power
row, and leaves the sine deck's 0.003° settling criterion unmet.

## Design failures

1. **Two stages with a plain output stage.** A split-gate stage 1 and a plain self-biased output stage
   gave 0.47 to 0.78 Vpp at slow_hot 5.9 GHz from 0.45 Vpp for 1.19 to 1.66 mW at typ (design
   experiments on the earlier node model). Cause: the plain stage rests at its trip point in weak
   inversion at slow_hot and needs 0.8 to 0.9 Vpp on a 40 to 60 fF gate. Fix: a split-gate output stage
   on the bias line (0.70 against 0.53 Vpp at 1.35 mW, both at 25 µA/µm).
2. **Low density with class-AB action.** At 25 µA/µm stage 1 gained less than one at slow_hot 5.9 GHz
   (0.35 Vpp from 0.45 Vpp with a 4/10 µm stage 1), and at 40 µA/µm each design with the swing took more
   power than at 62.5 µA/µm. Cause: the swing at slow_hot is small, so the stages work near their rest
   point, and their gain follows the rest current. Fix: 62.5 µA/µm.
3. **The node model hid the cost of input capacitance.** A buffer with 38 fF of input gave 0.84 Vpp at
   slow_hot 5.9 GHz from 0.45 Vpp on the earlier node model (100 fF source, 50 fF to ground, the node
   set to its amplitude with the buffer attached), but in the whole circuit link B's nodes fell from 0.688 to 0.588 Vpp at typ and
   from 0.504 to 0.437 Vpp at slow_hot 5.4 GHz (quad, two runs of 121 s). Cause: link B's node behaves as
   a source behind about 60 fF, not 150 fF. Fix: the screen deck's 48 fF / 14 fF node, with its source
   set for a 25 fF load, fitted to those runs and to the three-stage buffer's; it reads the node within 4%
   of quad.
4. **The output's rest point.** With the pmos gate on the output, the output stage rested at 0.39 V at
   slow_hot and swung from 0.01 to 0.81 V (0.80 Vpp). Cause: a self-biased pmos at 0.5 mA sits at
   VDD − 0.69 V, and the pull-up clips first. Fix: the pmos gate from a divider of the output, 0.55
   (0.891 Vpp, for 0.11 mW more).
5. **The node's DC path in the decks.** With 20 kΩ from the node to half supply, the sine deck's phase
   still moved by 0.02 to 0.07° from 100 to 150 periods. Cause: 20 kΩ against the coupling capacitors
   is a 5 to 8 ns pole; link B's node is held at about 0.5 kΩ at DC (467 Ω at typ and 513 Ω at slow_hot,
   design experiment: 10 µA into b0 of the whole circuit, LO off, 300 ns, 50 s for both). Fix: 2 kΩ in
   the sine, delay, I/Q and start-up decks, still large against the node's 0.3 kΩ of reactance at the LO.
6. **The four-buffer deck's bias.** `buffer_iq.sp` took two of kq_bias's buffer mirrors for four buffers,
   which suited the old reference (98 µA a mirror) and gave the new one's 50 µA mirrors half the current.
   Fix: all four mirrors on the line, as in kq_top.

## The three-stage buffer it replaces

The three-stage buffer had two split-gate stages (4/12 and 8/16 µm at 77 µA/µm) and a plain self-biased
output stage (14/36 µm). In the whole circuit (quad, typ, 5.4 GHz, 100 s) the four took 8.73 mW on
vdd_buf, with 1.255 V of swing; the buffer alone took 2.18 mW (0.43, 0.79 and 0.96 mW by stage) with
25 fF of input. It gave 0.837 Vpp at slow_hot 5.9 GHz from 0.45 Vpp, and its four-buffer I/Q σ was 0.90°.
It inverted, so kq_top took I+ from b2.

## Benches

The decks in `benches/buffer/` are design decks, run by hand with `signoff sim` on
`benches/buffer/kq_buffer_design.toml` (the four corners of the specification and the crossings), not
by CI. Pass the frequency with `--at freq_ghz=F`; `--at ib=...` moves the stand-in bias current.

| deck | stimulus | figures |
|---|---|---|
| buffer_sine.sp | the link node model at seven amplitudes, 0.4 to 1.0 Vpp, 150 periods each | node_design_vpp, swing_design_vpp (0.45 Vpp), node_low_vpp, swing_low_vpp (0.4 Vpp), swing_min_vpp, edge_max_ps, duty_min_pct, duty_max_pct, power_design_mw, cin_design_ff, cin_max_ff, coupling_min, ampm_deg, ampm_mean_deg_per_db, ampm_slope_deg_per_db, settle_deg, failures |
| buffer_delay.sp | the link node model at one amplitude `amp_vpp` | in_vpp, delay_ps, swing_vpp, duty_pct |
| buffer_screen.sp | a node whose amplitude falls with the buffer's input capacitance, `amp_vpp` for a 25 fF load, 64 periods | node_vpp, swing_vpp, out_high_v, out_low_v, out_mean_v, s1_vpp, gn2_vpp, power_mw, cin_ff, delay_ps, drift_deg, duty_pct |
| buffer_startup.sp | 1 µs ramp of supply, bias current and the node's level, node at rest | settle_err_mv, failures |
| buffer_iq.sp | four link node models in quadrature, wired as kq_top must wire them (I+ from b0), four buffers on one line from kq_bias's four mirrors (bias=1) or an ideal 4 × ib (bias=0) | node_vpp, node_iq_deg, out_iq_deg, buffer_iq_deg, delay_ps, path_rel_ps, swing_vpp, power_buf_mw |

The link node model of the sine, delay, I/Q and start-up decks is a sine through 48 fF, 14 fF to ground
and 2 kΩ to half supply. Each of those decks except start-up finds the source amplitude that gives the
aimed node amplitude with the buffer attached, in a first short run, and prints it.
