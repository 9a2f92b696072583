# Output buffer kq_buffer

kq_buffer takes one link node of the filter and drives one gate of the quadrature passive mixer. It is a
chain of five inverters on sg13_lv MOS at L = 0.13 µm. Each inverter's gate is AC-coupled from the node
before it through its own cap_cmim, and an rppd from its own output to its own gate holds it at its own
trip point. The chain tapers by 1.55 per stage from a first stage that loads the link node with about
9 fF to an output stage sized for the switch gate and its wire. kq_top uses four copies, one per phase.

Five stages invert the signal. All four copies invert alike, so the phase order and the 90° steps at the
mixer are kept, and each output carries the phase of the opposite link node.

## Ports

| port | direction | description |
|---|---|---|
| in | input | link node of the filter, near-sine, DC-isolated by the stage-1 capacitor |
| out | output | one mixer switch gate (sg13_lv nmos, W 40 µm, L 0.13 µm) and 20 fF of wire |
| vdd_buf | supply | buffer supply, the same voltage as vdd |
| vss | ground | also the substrate pin of every rppd |

## Circuit

| stage | nmos W (fingers) | pmos W (fingers) | coupling C | bias R | R·(C + C_gate) |
|---|---|---|---|---|---|
| 1 | 2.0 µm (2) | 2.6 µm (2) | 7 × 7 µm, 75 fF | 72 µm × 0.5 µm, 36.7 kΩ | 3.0 ns |
| 2 | 3.1 µm (2) | 4.0 µm (2) | 8.5 × 8.5 µm, 110 fF | 49 µm, 25.0 kΩ | 3.0 ns |
| 3 | 4.8 µm (4) | 6.2 µm (4) | 10.5 × 10.5 µm, 167 fF | 32 µm, 16.4 kΩ | 3.0 ns |
| 4 | 7.4 µm (4) | 9.6 µm (4) | 13 × 13 µm, 256 fF | 21 µm, 10.8 kΩ | 3.0 ns |
| 5 | 11.6 µm (8) | 15.0 µm (8) | 16.5 × 16.5 µm, 411 fF | 13 µm, 6.7 kΩ | 3.0 ns |

Every MOS carries its junction areas and perimeters for its finger count (shared drains for even
counts). The time constants use a gate estimate of 1.5 fF per µm of total width and grow to 3.7 ns
with the worst-case passives at 85 °C. The stage-1 capacitor has its top plate on `in`, so that its
bottom plate does not load the link node, and the other four have their bottom plates on the driving
output. The kit's cap_cmim has no plate parasitic, so the schematic leaves it out.

## Sizing

**Gain per stage sets everything.** A self-biased sg13_lv inverter at fanout 1 has little gain at these
frequencies, and none in small signal at the slow corners, where the trip point sits in weak inversion
(`stage_gain.sp`, stage of 2.0/2.6 µm, gate driven at 0.8 Vpp for the large-signal figure):

| corner | trip point | bias current | small-signal gain 4.9 / 5.9 GHz | gain at 0.8 Vpp 4.9 / 5.9 GHz |
|---|---|---|---|---|
| typ | 0.596 V | 35 µA | 2.01 / 1.71 | 1.47 / 1.40 |
| slow_cold | 0.537 V | 2.8 µA | 0.60 / 0.54 | 1.15 / 1.06 |
| slow_hot | 0.536 V | 11.5 µA | 1.05 / 0.91 | 1.17 / 1.12 |
| fast_cold | 0.657 V | 83 µA | 3.34 / 2.83 | 1.67 / 1.65 |

The chain must go from about 9 fF at its input to 73 fF of switch gate and wire (typical), a fanout of
about 10 in all. A taper steeper than 1.55 loses gain at 5.9 GHz, and a gentler one adds a stage and
power. The pmos is 1.3 times the nmos, which gives the same gain as a ratio of 2 for less capacitance.
The trip point does not matter, because every stage biases itself. Stage 1 is the largest inverter
that keeps the input capacitance near 10 fF. A larger output stage (13.0/16.9 µm, with a 2.2 µm stage-1
nmos) gave 0.04 V more swing at 0.3 Vpp for 0.06 mW more.

**Coupling capacitors** are ten times the estimated gate. The divider ratio of each coupling, taken
from the fundamentals at the drive and the gate (`buffer_delay.sp`, 5.4 GHz, 0.55 Vpp), gives an
effective C_c/C_gate of at least 8.0 at typical, 9.6 at slow_hot, 9.7 at slow_cold and 6.5 at
fast_cold. That ratio includes the Miller part and the rppd's own capacitance, so every stage keeps
more than the five times of the architecture (section Biasing).

**Bias resistors** give 3.0 ns, which leaves the 4 ns of the start-up budget for the worst-case
passives. A smaller R loads the gate with its Miller current at 5.9 GHz, and a longer rppd adds its own
substrate capacitance to the gate (about 0.18 fF per kΩ at 0.5 µm width).

## Results

Figures are from the schematic. Each deck was run at each corner of the specification with the kit
header of that corner prepended. The swing is the smallest over inputs of 0.3, 0.55 and 0.8 Vpp from
a 1.5 kΩ source, and the other figures of `buffer_sine.sp` are the worst over the same three inputs.

| corner | GHz | swing min | edges 10-90 % | duty | power | C_in | AM-to-PM 0.3 to 0.8 Vpp | input for 0.85 Vpp |
|---|---|---|---|---|---|---|---|---|
| typ | 4.9 | 0.96 V | 61.6 ps | 50.8 to 52.8 % | 1.55 mW | 9.37 fF | 37.0° | 0.3 Vpp |
| typ | 5.4 | 0.67 V | 57.5 ps | 51.2 to 52.8 % | 1.57 mW | 9.36 fF | 31.2° | 0.4 Vpp |
| typ | 5.9 | 0.46 V | not switching at 0.3 Vpp | 51.9 to 53.0 % | 1.55 mW | 9.34 fF | 23.5° | 0.6 Vpp |
| slow_cold | 4.9 | 1.7 mV | not switching | | 0.11 mW | 8.67 fF | | none up to 1.2 Vpp (0.17 V) |
| slow_cold | 5.4 | 1.2 mV | not switching | | 0.10 mW | 8.68 fF | | none |
| slow_cold | 5.9 | 0.8 mV | not switching | | 0.10 mW | 8.69 fF | | none up to 1.2 Vpp (0.03 V) |
| slow_hot | 4.9 | 42 mV | not switching | | 0.34 mW | 8.80 fF | | none up to 1.2 Vpp (0.61 V) |
| slow_hot | 5.4 | 28 mV | not switching | | 0.30 mW | 8.81 fF | | none |
| slow_hot | 5.9 | 19 mV | not switching | | 0.27 mW | 8.82 fF | | none up to 1.2 Vpp (0.19 V) |
| fast_cold | 4.9 | 1.35 V | 39.6 ps | 50.4 % | 2.31 mW | 10.14 fF | 28.3° | 0.3 Vpp |
| fast_cold | 5.4 | 1.35 V | 39.9 ps | 50.4 % | 2.47 mW | 10.07 fF | 29.6° | 0.3 Vpp |
| fast_cold | 5.9 | 1.34 V | 40.0 ps | 50.4 to 50.5 % | 2.61 mW | 10.03 fF | 30.0° | 0.3 Vpp |

The last column is from `buffer_threshold.sp`, which steps the input from 0.3 to 1.2 Vpp in 0.1 V steps.
In parentheses is the swing that 1.2 Vpp gives. At typical and 5.4 GHz the buffer gives 0.67, 1.10 and
1.18 Vpp for 0.3, 0.55 and 0.8 Vpp in, and its power is 0.93, 1.34 and 1.57 mW. The worst slope of the
delay against input amplitude is 5.2° per dB at typical and 5.4 GHz, and 3.6° per dB at fast_cold.

**Start-up** (`buffer_startup.sp`, 1 µs supply ramp, link node following the ramp at half supply). The
figure is the largest distance of any of the ten gates and outputs from its DC operating point at full
supply, 20 ns after the ramp ends:

| corner | settle error |
|---|---|
| typ | 0.009 mV |
| slow_cold | 0.004 mV |
| slow_hot | 0.011 mV |
| fast_cold | 0.002 mV |
| ff, 1.08 V, 85 °C | 0.001 mV |
| ss, 1.32 V, −40 °C | 0.016 mV |
| tt, rppd wcs, cap_cmim bcs | 0.009 mV |
| tt, rppd bcs, cap_cmim wcs | 0.005 mV |

The worst is 0.016 mV against the 60 mV of the specification. As a harder case, a 1 ns supply step with
the input held at 0 V leaves 16 mV at typical, 39 mV at slow_cold and 68 mV at slow_hot after 20 ns.

**Mismatch** (`buffer_delay.sp`, typical, 5.4 GHz, mos, res and cap mismatch sections, `.option seed`
1 to 30). The delay is the phase of the output's fundamental against that of `in`, as a time:

| input | delay mean | delay sigma | from the source, sigma | duty sigma | swing sigma |
|---|---|---|---|---|---|
| 0.55 Vpp | 82.05 ps | 1.35 ps | 1.36 ps | 0.20 % | 16 mV |
| 0.8 Vpp | 73.41 ps | 1.31 ps | 1.32 ps | 0.14 % | 7 mV |

The MOS alone give about 1.0 ps (10 seeds). Threshold, mobility and the absolute width and length
draws each take a similar share, and no one of them dominates. MOS mismatch of stage 1 alone gives
0.62 ps and of the output stage alone 0.34 ps (10 seeds each).

**Crossings**, shortest benches at 0.55 Vpp: ff at 1.08 V and 85 °C gives 0.94 Vpp at 5.9 GHz, ss at
1.32 V and −40 °C gives 0.76 Vpp at 5.9 GHz, and tt with the passives crossed gives 1.11 and 1.10 Vpp
at 5.4 GHz. The low supply with slow MOS is what fails, not the cold or the passives.

## What is not met

These are the architecture's budgets for the buffer (section Blocks and section Budgets) and the
specification's swing row. None of them is met at every corner.

- **Swing at the slow corners.** No input up to 1.2 Vpp gives 0.85 Vpp at slow_cold or slow_hot, at
  any of the three frequencies. The best stage gain there is 1.06 to 1.17 at 0.8 Vpp and fanout 1
  with ideal coupling, and a fanout of 10 cannot be covered with it. More stages at a gentler taper
  do not help, because a stage loses gain faster with fanout than the taper saves. This holds for an
  inverter chain from a 9 fF input at any power, so the filter has to hand the buffer a near rail to
  rail signal at the slow corners, or the swing row needs another drive.
- **Swing at typical for small inputs.** 0.3 Vpp is enough at 4.9 GHz only. 5.4 GHz needs 0.4 Vpp and
  5.9 GHz needs 0.6 Vpp.
- **Edges at slow_hot.** There is no switching waveform to measure. At typical the edges are 52 to
  62 ps, at fast_cold 40 ps.
- **AM-to-PM.** The delay moves by 31° at 5.4 GHz from 0.3 to 0.8 Vpp, against 0.2°. The stages pass
  from near-linear to limiting over this range, and the phase of each moves with it (the output stage
  alone moves 21°). For the systematic phase error what counts is the slope, 5.2° per dB, times the
  amplitude difference between the four link nodes.
- **Mismatch.** 1.35 ps sigma against 0.15 ps. The same amplitude dependence turns every device's
  drive error into delay, and at L = 0.13 µm the sizes that the power and the input capacitance allow
  cannot average it down by a factor of nine.
- **Input capacitance** is 10.1 fF at fast_cold, just over the 10 fF aimed at.

Power at typical is 1.57 mW at 0.8 Vpp, inside the 1.75 mW budget. The fast corner draws 2.6 mW, which
no row limits.

## Design failures

1. **DC-coupled stages after the self-biased first stage latched to a rail** at every corner. Cause:
   each inverter has a DC gain of about 17 but a gain of about 1 to 1.7 at 5.4 GHz, so the shift of each
   stage's mean by rectification (tens of mV) grows faster from stage to stage than the signal. Fix:
   every stage is AC-coupled and biased at its own trip point.
2. **Swing read wrong after 40 cycles.** In an early six-stage version the bias loops settled together
   with a slow ring of about 7 ns period after the bench started from the operating point. Fix: the benches measure after 100
   cycles.
3. **Negative fall times.** A window that opened during a falling edge paired the wrong crossings. Fix:
   the edge is timed from the first crossing of one level to the next crossing of the other.
4. **Edges reported for a 20 mV sine.** 10 to 90 % of a small sine is a fixed fraction of the period.
   Fix: edges are measured only when the swing is at least 0.5 V, and otherwise counted as a failure,
   and `edge_max_ps` is not printed.

## Benches

Decks in `benches/buffer/` take the models, `.param vdd` and `.temp` from the sign-off tool and
instantiate `kq_buffer`. To run one by hand, put the kit header of the corner after the title line,
include `circuits/kq_buffer.spice`, and run ngspice in batch mode with one thread.

| deck | stimulus | figures |
|---|---|---|
| buffer_sine.sp | sine at `freq_ghz` through 1.5 kΩ, 0.3, 0.55 and 0.8 Vpp | swing_min_vpp, edge_max_ps, duty_min_pct, duty_max_pct, power_max_mw, cin_max_ff, ampm_deg, ampm_slope_deg_per_db, failures |
| buffer_delay.sp | the same at one amplitude `amp_vpp` | delay_ps, delay_source_ps, swing_vpp, duty_pct, coupling_ratio_min |
| buffer_threshold.sp | amplitude steps from 0.3 to 1.2 Vpp | amp_min_vpp, printed only when one step reaches `swing_goal` |
| buffer_startup.sp | 1 µs supply ramp, link node at rest | settle_err_mv, failures |
| stage_gain.sp | one inverter of the stage-1 size at fanout 1 | gain_small, gain_large |

Every sine deck measures over 10 whole cycles after 100, from the fundamental for delay and input
capacitance. The delay is a phase and is known only modulo one period. `buffer_delay.sp` is the deck
for a mismatch run.
