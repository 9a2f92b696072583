# Output buffer kq_buffer

kq_buffer takes one node of link B and drives one gate of the quadrature passive mixer. It has three
stages on sg13_lv MOS. The first two are biased split-gate inverters: each gate is AC-coupled from the
node before it through its own cap_cmim, the nmos gate takes its DC level through an rppd from the
buffer's bias line, and the pmos gate is self-biased through an rppd from the stage's own output. The
third stage is a plain inverter, AC-coupled through cap_cmim and self-biased by an rppd from its output
to its input, so it rests at its own trip point at every corner and switches on the swing of stage 2.
No stage is DC-coupled to another. kq_top uses four copies, one per phase, on one shared bias line.

Three stages invert, so kq_top keeps taking I+ from the core's I− net b2, as with the five-stage buffer.

## Why three stages

Two stages do not make the swing. At slow_hot and 5.9 GHz a plain sg13_lv inverter resting at its trip
point carries a few µA per µm, and it needs about 0.75 Vpp on its gate to drive the mixer gate to 0.85 Vpp
(a 14/28 µm stage, design experiment on the output stage alone). One split-gate stage at fanout 2 to 3
gains only 1.0 to 1.3 at 5.9 GHz there, so from 0.5 Vpp on the node it gives 0.5 to 0.65 Vpp on that gate.
Raising its current pulls its rest point (VDD − Vsg of its self-biased pmos) down to 0.30 V, where the
nmos leaves saturation, and the swing does not grow. The best two-stage design experiments gave 0.36 to
0.51 Vpp at the output at slow_hot 5.9 GHz from 0.5 Vpp.

## Ports

| port | direction | description |
|---|---|---|
| in | input | link B node, AC-coupled to both gates of stage 1 |
| out | output | one mixer switch gate (sg13_lv nmos, W 40 µm, L 0.13 µm) and 20 fF of wire |
| ibias | input | bias current, sunk by the buffer's diode; kq_top joins the four buffers' pins on one line |
| vdd_buf | supply | buffer supply, the same voltage as vdd |
| vss | ground | also the substrate pin of every rppd |

Each buffer needs 50 µA into `ibias` at typical, within 0.9 to 1.1 of that at every corner, sunk in an
sg13_lv nmos diode of 0.65/0.13 µm (77 µA/µm). The joined line of kq_top carries 200 µA into four such
diodes and four 0.49 pF capacitors. Its internal nets are gn1, gp1, s1 (stage 1), gn2, gp2, s2 (stage 2)
and g3 (stage 3).

## Circuit

| stage | nmos W/L (instances × fingers) | pmos W/L (instances × fingers) | coupling C, nmos / pmos | bias R, nmos / pmos | rest current, typ |
|---|---|---|---|---|---|
| bias diode | 0.65/0.13 µm (1 × 1) | | | | 50 µA |
| 1, split gate | 4/0.13 µm (1 × 2) | 12/0.13 µm (2 × 2) | 88 / 261 fF | 11.4 / 9.6 kΩ | 0.31 mA |
| 2, split gate | 8/0.13 µm (1 × 4) | 16/0.13 µm (4 × 2) | 141 / 348 fF | 7.1 / 7.2 kΩ | 0.62 mA |
| 3, plain | 14/0.15 µm (1 × 4) | 36/0.13 µm (6 × 2) | 620 fF, one for both gates | 4 kΩ, output to input | trip point |

The reason for each size is in a comment beside the device in the netlist. In short:

- **Current density.** The stages' nmos run at the diode's density, 77 µA/µm at typical. At 62 µA/µm
  (a 0.8 µm diode) stage 1's threshold part of the delay spread was 0.31 ps against 0.27 ps.
- **Stage sizes.** The sizes come from about 300 design-experiment runs of the buffer alone (swing at
  slow_hot and slow_cold 5.9 GHz, power and input capacitance at typical 5.4 GHz). Stage 3 is the
  smallest that gives 0.85 Vpp at slow_hot 5.9 GHz from 0.5 Vpp once the bias loops are fast. Its nmos
  at 0.15 µm carries more current at the trip point than at 0.13 µm, because the sg13_lv nmos has a
  strong reverse short-channel effect (at 0.54 V and slow_cold, 0.26 µm carries five times the current
  of 0.13 µm at the same width).
- **Coupling.** Each capacitor is 5.6 times its gate or more, Miller part included, at every corner
  (`coupling_min` in `buffer_sine.sp`: 5.6 at fast_cold, on stage 3, and 7.2 to 8.7 at the other
  corners).
- **Bias resistors.** The nmos feeds are 1 ns. The self-bias loops are 2.5 ns before the loop gain.
  With 20 kΩ on stage 3 (16 ns) the output's phase still moved by 0.07° from 100 to 150 LO periods,
  and at slow_cold 4.9 GHz it was 1.3° from its final value after 50 periods (design failure 3).
- **Instances.** The pmos of every stage is written as two-finger instances, so each has its own length
  draw (section "Mismatch"). The kit draws the length once per instance, and the pmos length carried
  the largest part of the delay spread.

## Results

Every figure is a design run of the buffer alone on the schematic, from `benches/buffer/` through
`signoff sim benches/buffer/kq_buffer_design.toml BENCH --corner C --at freq_ghz=F --samples 0`, one
thread a run. The link node is the model of link B's node that the buffer budgets ask for: a sine
through 100 fF, 50 fF to ground and 20 kΩ to half supply, the source set by the deck so that the node
carries the aimed amplitude with the buffer attached (within 0.3%). Unless a row says kq_bias, `ibias`
is a design-experiment current source at the typical 50 µA at every corner.

| budget | limit | figure | run | met |
|---|---|---|---|---|
| swing at the mixer gate from 0.5 Vpp, every corner, 4.9 to 5.9 GHz | ≥ 0.85 Vpp | 0.878 Vpp (slow_hot 5.9 GHz) | sine, 12 points, 480 s on 3 threads | yes |
| swing from 0.4 Vpp | margin shown | 0.785 Vpp (slow_hot 5.9 GHz), 0.825 (slow_cold 5.9 GHz) | sine | no margin at 5.9 GHz |
| edges 10 to 90% at slow_hot 5.9 GHz | 60 ps | 54.2 ps (64.1 ps at slow_cold 4.9 GHz) | sine | yes |
| AM-to-PM over 0.5 to 1.0 Vpp | ≤ 0.5°/dB | 1.3 to 3.2°/dB mean, 1.8 to 3.3°/dB steepest step | sine | no |
| delay σ per path, typ 5.4 GHz, 30 seeds | ≤ 0.31 ps | 0.50 ps; four-buffer I/Q σ 0.90° | iq, 30 seeds, 447 s on 3 threads | no |
| input capacitance, typ 5.4 GHz | about 25 fF | 25.0 fF (23.6 to 26.9 fF over all points) | sine | about |
| settled under signal after 50 LO periods | 0.01° | 0.13 to 0.80° (0.005 to 0.010° at fast_cold) | sine | no |
| start-up, 20 ns after a 1 µs ramp | 60 mV | 0.014 mV | startup, 4 corners, 2 s | yes |
| power of four buffers with their bias, typ 5.4 GHz | ≤ 6.3 mW | 8.79 mW (2.197 mW a buffer) | sine | no |

### Swing, edges and power (`buffer_sine.sp`, 84 to 110 s a point)

Swing at the mixer gate against the amplitude on the node (Vpp):

| corner, GHz | 0.4 | 0.5 | 0.6 | 0.8 | 1.0 | edges max | power at 0.5 | C_in at 0.5 |
|---|---|---|---|---|---|---|---|---|
| typ 4.9 | 1.228 | 1.242 | 1.251 | 1.264 | 1.273 | 42.3 ps | 2.085 mW | 25.5 fF |
| typ 5.4 | 1.220 | 1.237 | 1.248 | 1.263 | 1.273 | 42.6 ps | 2.197 mW | 25.0 fF |
| typ 5.9 | 1.203 | 1.227 | 1.241 | 1.259 | 1.270 | 42.5 ps | 2.294 mW | 24.7 fF |
| slow_cold 4.9 | 1.040 | 1.095 | 1.126 | 1.162 | 1.182 | 64.1 ps | 1.433 mW | 25.0 fF |
| slow_cold 5.4 | 0.940 | 1.023 | 1.071 | 1.126 | 1.155 | 59.6 ps | 1.466 mW | 24.7 fF |
| slow_cold 5.9 | 0.825 | 0.926 | 0.992 | 1.070 | 1.112 | 55.2 ps | 1.475 mW | 24.5 fF |
| slow_hot 4.9 | 0.992 | 1.047 | 1.078 | 1.111 | 1.130 | 62.6 ps | 1.453 mW | 24.1 fF |
| slow_hot 5.4 | 0.894 | 0.974 | 1.020 | 1.071 | 1.099 | 58.6 ps | 1.483 mW | 23.8 fF |
| slow_hot 5.9 | 0.785 | 0.878 | 0.940 | 1.012 | 1.051 | 54.2 ps | 1.493 mW | 23.6 fF |
| fast_cold 4.9 | 1.345 | 1.355 | 1.362 | 1.373 | 1.382 | 29.6 ps | 2.745 mW | 26.9 fF |
| fast_cold 5.4 | 1.345 | 1.355 | 1.363 | 1.375 | 1.384 | 29.9 ps | 2.914 mW | 26.5 fF |
| fast_cold 5.9 | 1.342 | 1.354 | 1.363 | 1.376 | 1.386 | 30.1 ps | 3.072 mW | 26.1 fF |

Power is that of vdd_buf with the 50 µA of the diode. The duty cycle is 52.8 to 56.8%.

With the present kq_bias in place of the current source (`buffer_iq.sp`, bias=1, four buffers on one
line fed by two of its buffer mirrors, so 4 × 49 µA at typical; 143 s for eight points on 3 threads),
the swing at 5.9 GHz is 0.840 Vpp at slow_cold and 0.839 Vpp at slow_hot. That reference gives 0.57 of
its typical current at slow_cold; the replacement reference holds 0.9 to 1.1, and 0.9 of the typical
current costs 0.008 Vpp at slow_hot 5.9 GHz (design experiment on the buffer alone). The four buffers
take 8.44 mW from vdd_buf at typical 5.4 GHz in that deck, and their line 0.24 mW from vdd.

**Class-B floor and class-A excess** (design experiment: a copy of the buffer with a 0 V source in the
drain and in the source of every MOS, typ, 5.4 GHz, 0.5 Vpp, 150 periods, 3 s). The floor is VDD times
the charge that a stage's drains deliver into what they drive, per second; the excess is the rest of the
stage's supply current (crowbar, rest current and its own junctions).

| stage | power | class-B floor | excess |
|---|---|---|---|
| 1 | 0.42 mW | 0.24 mW | 0.18 mW |
| 2 | 0.77 mW | 0.55 mW | 0.22 mW |
| 3 | 0.95 mW | 0.66 mW | 0.28 mW |
| diode | 0.06 mW | | 0.06 mW |
| buffer | 2.20 mW | 1.45 mW | 0.74 mW |

The four mixer gates and wires take about 0.64 mW each here (79 fF at 1.24 Vpp), stage 3 drives them,
and stage 2 drives about 82 fF of stage 3's gates through the coupling capacitor.

### Mismatch

**Class by class, on the first cut.** The first cut of the three-stage topology (diode 0.8/0.13 µm at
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

**Device by device.** A design-experiment copy of the buffer with a DC source in series with every gate
and the length and width of every MOS as parameters gives each device's one-sigma part of the delay
(`buffer_delay.sp`'s source at 0.5 Vpp, typ, 5.4 GHz, one run per device and class, about 1 s a run).
The diode moves the four paths of kq_top alike and is left out of the sum.

| device | first cut: threshold / length / mobility | final: threshold / length / mobility |
|---|---|---|
| stage 1 nmos | 0.316 / 0.029 / 0.100 ps | 0.266 / 0.013 / 0.091 ps |
| stage 1 pmos | 0.012 / 0.154 / 0.001 ps | 0.013 / 0.107 / 0.000 ps (2 instances) |
| stage 2 nmos | 0.134 / 0.062 / 0.029 ps | 0.113 / 0.074 / 0.026 ps |
| stage 2 pmos | 0.021 / 0.313 / 0.012 ps | 0.016 / 0.144 / 0.014 ps (4 instances) |
| stage 3 nmos | 0.078 / 0.050 / 0.012 ps | 0.076 / 0.040 / 0.013 ps |
| stage 3 pmos | 0.032 / 0.354 / 0.004 ps | 0.027 / 0.147 / 0.007 ps (6 instances) |
| sum over devices | 0.625 ps (1.21°) | 0.401 ps (0.78°) |

The pmos length sets most of the spread in stages 2 and 3: the self-bias cancels the pmos threshold, but
a pmos 1.5% longer is 1.5% weaker (the sg13_lv pmos has no reverse short-channel effect to soften it),
and that shifts the rising edge against the falling one. Writing the pmos as two-finger instances
divides that part by the root of their number. Stage 1's nmos threshold sets its current, and the
stage's delay follows the current; its input slope is the smallest in the buffer.

**With every class on** (final circuit, `buffer_iq.sp`, bias=1, typ, 5.4 GHz, 0.5 Vpp, 30 seeds, 447 s
on 3 threads): buffer I/Q σ 0.90°, path spread σ 0.43 ps, which is 0.50 ps a path (×√(4/3) for the mean
of four), against the device sum's 0.40 ps. The node I/Q σ of the source alone is 0.04°. One buffer
alone on its own diode and an ideal current (`buffer_delay.sp`, 30 seeds, 82 s on 3 threads) spreads by
1.22 ps, most of it the diode's threshold (0.97 ps by the device table), which the shared line of kq_top
moves on all four paths alike.

### Start-up (`buffer_startup.sp`, about 0.5 s a corner)

vdd_buf, the node's half-supply level and the bias current ramp together over 1 µs. The figure is the
largest distance of `ibias`, gn1, gp1, s1, gn2, gp2, s2, g3 and out from the DC point of a transient at
full supply, 20 ns after the ramp ends.

| corner | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| settle_err_mv | 0.0055 | 0.0058 | 0.014 | 0.0058 |

### Settling under signal

The sine deck compares the output's phase over periods 46 to 50 with periods 146 to 150 (`settle_deg`),
and counts a failure when it still moves by more than 0.003° from 100 to 150 periods. At the slow
corners the phase is 0.14° (0.5 Vpp) to 0.80° (1.0 Vpp) from its final value after 50 periods, and
0.02 to 0.05° after 100. A design-experiment deck that prints the mean of every bias node over four
periods shows where (slow_hot, 5.9 GHz, 1.0 Vpp): under signal gp1 rises by 43 mV and the bias line
falls by 15 mV, both with about 3 ns, and the phase moves by 7.7° between period 5 and its final value.
The node's own DC level (20 kΩ against 150 fF and stage 1's 349 fF of coupling, about 9 ns) adds a slow
tail: at 100 periods the phase is 0.041° from its final value with 20 kΩ and 0.003° with 5 kΩ, while
after 50 periods it is 0.57° and 0.51° off (same deck, 150 periods, about 3 s a run).

### Whole circuit (design experiment)

A copy of the project in which kq_top feeds the shared line from two of kq_bias's four buffer mirrors
(4 × 49 µA at typical) and sinks the other two in a dummy diode, with the core as it stands (quad, one
thread a run):

| corner, GHz | link B node b0 | outputs | phase error, outputs / core | power, vdd_buf / total | settled | time |
|---|---|---|---|---|---|---|
| typ 5.4 | 0.186 Vpp | 1.028 Vpp | 1.077 / 1.062° | 7.84 / 11.30 mW | yes | 181 s |
| slow_hot 5.9 | 0.107 Vpp | 0.211 Vpp | | | no, step 3 still 0.90° off | 181 s |
| slow_cold 5.9 | 0.105 Vpp | 0.155 Vpp | | | no, step 3 still 0.56° off | 181 s |

The core that these runs include still gives link B 0.10 to 0.19 Vpp, a fifth to a third of the 0.5 Vpp
that version 3's core must give and that this buffer is sized for, so the slow corners say nothing about
the buffer's swing there. At typical the outputs settle and the buffers add 0.015° to the core's error.

## What is not met

- **Power: 8.8 mW for four buffers against 6.3 mW.** The class-B floors alone are 1.45 mW a buffer
  (5.8 mW for four), and the two split-gate stages' rest currents, which slow_hot's gain needs, add
  0.74 mW. Cheaper combinations in the design experiments lost the swing at slow_hot 5.9 GHz: 1.88 mW
  a buffer gave 0.81 Vpp and 2.07 mW gave 0.86 Vpp (fast bias loops in both).
- **AM-to-PM: 1.3 to 3.2°/dB against 0.5°/dB.** Every stage's delay falls as its input grows: at typ
  5.4 GHz from 0.5 to 1.0 Vpp, stage 1 gave 3.5°, stage 2 6.4° and stage 3 7.1° of 17° in a
  three-stage design experiment with stage probes (5/10, 10/20 and 14/28 µm). Stage 3 is a plain inverter resting in weak inversion whose delay follows its input
  amplitude closely; the front stages do not limit hard enough at 5.4 GHz to hold that amplitude. A
  shorter pmos self-bias resistor (2.5 kΩ) took the slope from 3.0 to 1.85°/dB but cost 0.18 Vpp at
  slow_hot. At the 0.4 dB of core imbalance that the core is held to, the buffers would spend 0.5 to 1.3° of systematic
  phase error.
- **Delay σ: 0.50 ps a path against 0.31 ps** (I/Q 0.90° against 0.6°). What is left is stage 1's nmos
  threshold (0.27 ps) and the pmos length of each stage (0.11 to 0.15 ps). A 0.18 µm stage-1 nmos takes
  its part to 0.22 ps for 2 fF of input and 0.02 Vpp at slow_hot; 0.26 µm takes it to 0.16 ps for 4 fF
  and 0.06 Vpp. More pmos instances cost swing: the same width in more two-finger instances loses 0.01
  to 0.03 Vpp at slow_hot per stage in the kit's model, though the junction areas are the same.
- **Settling: 0.13 to 0.80° after 50 periods against 0.01°**, from the 2.5 ns self-bias loops, which
  have little loop gain under a large signal, and the bias line's shift under signal. Faster loops cost
  swing (2 ns on stage 3 alone, 500 fF and 4 kΩ, cost 0.06 Vpp at slow_hot 5.9 GHz against 16 ns); see
  design failure 3.
- **Swing margin at 0.4 Vpp** is negative at 5.9 GHz at the slow corners (0.785 and 0.825 Vpp).
- **Input capacitance** reaches 26.9 fF at fast_cold, against about 25 fF.

## Design failures

1. **Two stages.** A split-gate stage and a plain output stage gave 0.36 to 0.51 Vpp at slow_hot 5.9
   GHz from 0.5 Vpp. Cause: the plain stage rests in weak inversion and needs about 0.75 Vpp on its gate;
   one split-gate stage gains 1.0 to 1.3 there. Fix: a second split-gate stage.
2. **More current in the split-gate stages did not raise the swing.** At 100 µA/µm the rest point of the
   self-biased pmos fell to 0.29 V at slow_hot and the nmos left saturation. Fix: 77 µA/µm and a pmos of
   two to three times the nmos.
3. **Slow self-bias of the output stage.** With 20 kΩ and 818 fF (16 ns), the output stage's input
   moved by 107 mV between rest and signal at slow_cold 4.9 GHz and took about 100 periods; the phase
   was 1.29° off after 50. Cause: under a large signal the loop's gain from its input's DC level to the
   output's mean is below one, so the time constant is close to R·C. Fix: 4 kΩ and 620 fF (2.5 ns),
   with a larger stage 3 (14/36 µm) to win back the 0.06 Vpp that the faster loops cost. Not yet
   enough (see "What is not met").
4. **Splitting devices into two-finger instances cost swing.** Same total width, same finger width and
   the same junction areas, but 0.01 to 0.03 Vpp less at slow_hot for each stage split. Kept only for the
   pmos, where it pays most.
5. **Source calibration read the peak as peak-to-peak.** The first sine deck aimed the node at twice
   the amplitude asked for. Fix: the node's fundamental is taken as 4·|mean(v·e^(−jωt))| in Vpp, and the
   deck prints the node amplitude it reached (within 0.3% of the aim).
6. **Delay near the wrap of one period.** The three-stage delay is close to one LO period at typical,
   so delays printed modulo one period jumped between 0 and 185 ps across seeds. Fix: the decks print
   the delay within half a period of zero.

## The five-stage buffer it replaces

The second cut's buffer had five AC-coupled split-gate stages (4/8, 4/8, 6/12, 8/16 and 10/22 µm) on a
1.9 µm diode with a 3.7 kΩ / 1 pF filter on the front stages' bias. In the whole circuit (quad, typ,
5.4 GHz) the four took 10.07 of 13.68 mW as class-A current, from 205 to 510 µA a stage at rest; their
mismatch was 1.50° of the 1.53° phase_mismatch row with the shared bias line (2.78° with separate
lines); their AM-to-PM was 1.7 to 2.8°/dB; and quad did not settle within 108 periods at slow_cold and
slow_hot 5.9 GHz, because the five AC-coupled stages amplified link B's differential DC ring after
start-up. Per device, the pmos length of every stage (57% of the variance) and the nmos threshold of
stages 1 and 2 (41%) carried its delay spread.

## Benches

The decks in `benches/buffer/` are design decks, run by hand with `signoff sim` on
`benches/buffer/kq_buffer_design.toml` (the four corners of the specification and the crossings), not
by CI. Pass the frequency with `--at freq_ghz=F`; `--at ib=...` moves the stand-in bias current.

| deck | stimulus | figures |
|---|---|---|
| buffer_sine.sp | the link node model at seven amplitudes, 0.4 to 1.0 Vpp, 150 periods each | node_design_vpp, swing_design_vpp (0.5 Vpp), node_low_vpp, swing_low_vpp (0.4 Vpp), swing_min_vpp, edge_max_ps, duty_min_pct, duty_max_pct, power_design_mw, cin_design_ff, cin_max_ff, coupling_min, ampm_deg, ampm_mean_deg_per_db, ampm_slope_deg_per_db, settle_deg, failures |
| buffer_delay.sp | the link node model at one amplitude `amp_vpp` | in_vpp, delay_ps, swing_vpp, duty_pct |
| buffer_startup.sp | 1 µs ramp of supply, bias current and the node's level, node at rest | settle_err_mv, failures |
| buffer_iq.sp | four link node models in quadrature, four buffers on one line from kq_bias (bias=1) or an ideal 4 × ib (bias=0) | node_vpp, node_iq_deg, out_iq_deg, buffer_iq_deg, delay_ps, path_rel_ps, swing_vpp, power_buf_mw |

Each deck finds the source amplitude that gives the aimed node amplitude with the buffer attached, in a
first short run, and prints it. The node's DC path (`rnode` in `buffer_sine.sp`) is 20 kΩ.
