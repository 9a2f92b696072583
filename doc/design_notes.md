# Design notes

These notes record how the first cut of kudu-quad was sized, the runs behind each choice, and each
design failure met on the way with its cause and fix. Every figure names the run that made it. A run
written as `signoff sim … BENCH --corner C --at …` is a deck of `benches/` run by the sign-off tool's
design mode. Runs named "design run" were made by hand while sizing, with the same decks and the kit
headers of the same corners; CI does not rerun them. The figures of the README's results table come from
the sign-off run that CI makes.

## Method: effective transconductance

The link inverters are judged by gm,eff and ξ, the fundamental of their drain current against the
fundamental of their gate voltage in a transient at the real amplitude (`benches/gm_eff.sp`). The bench
holds the drain at RF ground through 10 pF, so the inverter finds its own DC point, and drives a link
capacitor from the same gate signal, so that Γ = gm,eff / (ωC) uses the capacitor of that corner.
`scripts/kq_gm_eff.tcl` and `scripts/kq_gamma.tcl` take the fundamentals over the last 8 LO periods.

## Why the link inverter is split-gate and current-limited

The first trials were made on one inverter before the link block existed (design runs at amplitude
0.4 V, 5.4 GHz, all four locked corners):

| inverter | gm,eff slow_cold | gm,eff fast_cold | spread |
|---|---|---|---|
| plain self-biased, Wn/Wp 4/8 um | 0.95 mS | 3.36 mS | 3.5 : 1 |
| self-biased, nmos footer at an ideal 90 uA | 0.35 mS | 0.49 mS | 1.39 : 1 |
| split gates, nmos footer at an ideal 100 uA | 0.354 mS | 0.426 mS | 1.20 : 1 |
| split gates, footer current from vdd through an rppd (no ideal source) | 0.214 mS | 0.359 mS | 1.68 : 1 |

A plain self-biased inverter sits at its trip point, which at ss, 1.08 V and -40 C is close to both
thresholds, so it barely conducts there while it runs class A at ff and 1.32 V. Limiting the average
current by a footer makes every corner conduct in the same class, and so gm,eff follows the limit
current. Splitting the gates lets the nmos gate sit on a bias line that follows the nmos threshold
(a narrow diode), so the footer, not the inverter's own drive, sets the current at the slow corner.
The pmos gate stays self-biased from the inverter's own output through an rppd, which holds the output
where the pmos carries the footer's current. Every gate is AC-coupled through its own cap_cmim, as the
design review asked. This is a change from the plan's single self-biased gate; the plan's start-up and
stability benches cover it unchanged, and its review is recorded in the design review table.

The current limit of each link is a fraction of the supply across an rppd into a diode-connected nmos,
mirrored into the footers. That is the only real reference tried that fits 1.08 V at -40 C: a constant-gm
reference (design run, ss at 1.08 V) starved and gave a 1.83 : 1 spread, and the VGS/R references need
two stacked gate voltages, about 1.2 V at slow_cold. The supply-fraction current is the main cause of
the spread that remains: it falls at the slow corner (low supply, high threshold, high R) and rises at
the fast one, the wrong way for Γ.

## Γ table of the link inverter

`make gamma-table` (that is, `signoff sim signoff/kudu_quad.toml gm_eff --corner typ,slow_cold,slow_hot,fast_cold --at freq_ghz=4.9,5.4,5.9 --at amp=0.3,0.16`),
one link inverter with its own bias block, drain at RF ground, link capacitor of link A (4 um square).
The band code comes from the table: 4.9, 5.4 and 5.9 GHz are codes 0, 4 and 7. A gate drive of 0.3 V
gives the 0.27 V that link A's inverters see in the whole circuit.

| corner | code 0, 4.9 GHz | code 4, 5.4 GHz | code 7, 5.9 GHz | ξ at code 4 |
|---|---|---|---|---|
| typ | gm,eff 0.649 mS, Γ 0.854 | 0.709 mS, Γ 0.847 | 0.759 mS, Γ 0.830 | -20.8° |
| slow_cold | 0.336 mS, Γ 0.403 | 0.372 mS, Γ 0.405 | 0.416 mS, Γ 0.414 | -41.5° |
| slow_hot | 0.441 mS, Γ 0.529 | 0.499 mS, Γ 0.543 | 0.556 mS, Γ 0.554 | -30.0° |
| fast_cold | 0.830 mS, Γ 1.211 | 0.894 mS, Γ 1.183 | 0.946 mS, Γ 1.146 | -15.8° |

At link B's drive (gate 0.14 V) the figures are 3 to 20% lower, the most at slow_cold (Γ 0.329 at code 0).
The band bank does its job: Γ moves by at most 5% across the three codes at each corner, so one table
serves every corner. The corners do not: Γ moves 3.0 : 1 from slow_cold at code 0 (0.403) to fast_cold at
code 7 (1.146, or 1.211 at code 0), against the 1.7 : 1 that two links can hold within their 1.0° share.
The lever that is missing is a limit current that does not fall at the slow corner.

## Loaded estimate and the choice of the link capacitors

The loaded two-link estimate is the whole circuit itself on transistors: design runs of `benches/quad.sp`
with the core's phase nets written out, at slow_cold code 0 4.9 GHz, fast_cold code 7 5.9 GHz and typ
code 4 5.4 GHz. The link capacitors were chosen from these:

| link A / link B capacitor | typ 5.4 GHz | slow_cold 4.9 GHz | fast_cold 5.9 GHz |
|---|---|---|---|
| 4.4 / 4.4 um | 0.59° | 2.96° | 3.91° |
| 4.0 / 4.8 um (chosen) | 0.72° | 3.47° | 3.13° |
| 4.8 / 4.0 um | 1.59° | 1.11° | 3.85° |

These are phase errors at the core's outputs, before the buffers. The chosen stagger gives the smallest
worst case of the three. No choice of capacitors meets 1.0° at both corners, as the Γ table predicts, so
the phase error row stays open with this as its first recorded attempt; see the README's results for the
figures of the whole circuit with its buffers.

## The planted fault that leaves out the damping inverters

The common-mode damping inverters were designed in as the plan asks. With them left out (the copy that
`tests/faults/no_damping.patch` makes), the sign-off run's idle bench finds the pattern without signal
oscillating at slow_cold: 1045 mV peak-to-peak at 5.9 GHz, 2 of the 12 corner and frequency points over
the 10 mV limit. With the damping in place, the worst ripple is 2.2 mV (slow_hot, 4.9 GHz). Earlier
design runs, with the smaller first-cut inverters (2.4/4.8 um) and about 60 uA of limit current, had found no oscillation
without the damping at typ, slow_cold and fast_cold at 5.9 GHz; the larger inverters of the present cut
raise the loop gain of that pattern above one at slow_cold.

## Design failures

- **Input stage without gain at slow_cold.** Cause: a plain self-biased inverter at ss, 1.08 V and -40 C
  sits at a trip point near both thresholds; the input stage gave 0.09 V into link A from 0.2 V (design run
  at slow_cold 4.9 GHz). Fix: split gates with a mirrored nmos current, as in the links; the same run then
  gave 0.27 V.
- **Link nodes too small at typical.** Cause: the first limit current (about 30 uA, from 70 squares of rppd) and 2.4/4.8 um inverters
  left link B's outputs at 0.075 V. Fix: limit current about 95 uA, inverters 3.6/7.2 um and a larger input
  stage; link B's outputs now carry 0.19 V at typical.
- **Power figure multiplied by a waveform.** Cause: the deck named the supply `vdd`, which in ngspice's
  control language is also the node vector v(vdd), so the power came out as a vector. Fix: the supply
  voltage goes to the control block as `vsupply`.
- **Outputs toggling slowly in the first quad runs.** Cause: the buffers' five AC-coupled stages shift
  their DC points while the signal builds up, which took about 20 ns, and the first deck measured after
  30 LO periods (5.6 ns at 5.4 GHz), when the outputs still jumped from rail to rail every 1 to 2 ns.
  Fix: quad measures after 100 periods; the same run at typical then gave 0.77 deg.
- **Two buffer fixes that did not work.** A buffer whose stages after the first are DC-coupled latched
  at a rail (the first stage's trip point is not the next one's), and a split-gate buffer with a mirrored
  current per stage (design run, 35 uA per um of nmos) gave 8.7 deg at typical and still no swing at
  slow_hot. Both were left out; the buffer's own notes hold the sizing that stands.
- **Noise figure of an unknown vector.** Cause: vectors made before an analysis belong to that analysis'
  plot and vanish after the next one. Fix: carry numbers between analyses in control variables.
