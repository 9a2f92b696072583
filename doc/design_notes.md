# Design notes

These notes record how the third cut of kudu-quad stands, the runs behind each choice, the attempts on
every row that is still missed, and the design failures met on the way with their cause and fix. The
blocks have notes of their own: `doc/notes/bias.md` (kq_bias), `doc/notes/core.md` (the input stage
and the links), `doc/notes/buffer.md` (kq_buffer) and `doc/notes/layout.md` (the drawn core). The
measurement definitions are in `doc/measurement.md`. The second cut's record and the first cut's
failures are kept at the end.

Every figure names the run that made it. "Sign-off run" is `signoff run signoff/kudu_quad.toml` on a
clean clone; the third cut's is the sign-off run of 25 Dec 05:20, on a clean clone of 99dc89b, whose
circuits and benches the commit of these notes keeps unchanged but for comments, and its configuration
but for the fault q_outputs_swapped (1296 s on 8 cores,
156.2 CPU-minutes, last line SIGNOFF PASS); its figures are the README's, and CI reruns it. "Design run" is `signoff sim CONFIG
BENCH --corner C --at freq_ghz=F --samples 0`, made by hand with the project's own decks and the kit's
headers of the same corner, one thread a run, while other runs shared the machine; CI does not rerun
design runs. "Design experiment" is a design run on a copy of the circuits with the change it names; no
experiment is part of the product. Times are wall times of one ngspice thread.

Every figure of the third cut is on the schematic with estimated wire loads: kq_top carries
`circuits/kq_wires.spice` on the phase nets, outside kq_core, at the drawn core's budget of the plan
(20 fF on each of a0 to b3, of which 2 fF to each neighbouring phase of its link, and 30 fF on p and
n). The drawn core is not yet redrawn to that budget, so no figure here is on its extraction; the LO
is a sine of 0.4 Vpp per side open-circuit, each side behind 50 ohm, wherever it runs.

## The third cut

| block | what it is | notes |
|---|---|---|
| kq_bias | a reference flat over the corners: the sum of an HBT delta-VBE current and an nmos VGS current, each over an rppd, mirrored by cascoded unit fingers to the input stage, to the gate, footer and header lines of both links and to the four buffers; every line within 0.914 to 1.035 of typical at the four corners | bias notes |
| kq_input | two split-gate inverters of 36 / 72 um, nmos gate on bin at 30 uA/um (1.08 mA at rest), pmos gate self-biased, both AC-coupled (462 / 634 fF, 1.6 ns) | core notes, "Input stage" |
| kq_link, kq_link_inverter, kq_segment, kq_band_switch | two InC links with capacitors of 71.5 and 89.1 fF at typical (6.8 and 7.6 um squares), at least three times their net's 20 fF at best-case passives; link inverters of 6.3 / 12.6 um with split gates, a footer and a header, and seven segments of 0.27 / 0.54 um set by the band code | core notes, "Links" |
| damping | none: the links are stable without it at every corner and test frequency | core notes, "Damping" |
| kq_buffer | two AC-coupled split-gate stages a path (6 / 15 um and 8 / 16 um), the output stage's pmos gate from a divider of its output; the four on one bias line; non-inverting, so I+ comes from b0 | buffer notes |
| kq_wires | the estimated wire loads above, in kq_top | |
| kq_core (drawn) | the second cut's floorplan drawn at the third cut's sizes by `layout/kq_core.tcl`: DRC clean and LVS matched, but 95.6 fF of wiring on each a net and 56 to 58 fF on each b net, and both balance rows missed | layout notes, "At the third cut's sizes" |

The power moved from the buffers to the filter: at typical 5.4 GHz the buffers take 5.50 mW on
vdd_buf against 10.07 mW in the second cut, and p, a0 and b0 carry 0.713, 0.615 and 0.629 Vpp
(sign-off run of 25 Dec 05:20) where the second cut's link B nodes carried 0.37 Vpp.

## Method

The link inverters are judged by gm,eff and ξ, the fundamental of an inverter pair's channel current
against the fundamental of its input net, read in the whole circuit at its real load and amplitude
(`benches/gm_eff.sp`, the last 8 of 108 LO periods). Γ = gm,eff/(ωC) uses a cap_cmim of the link's own
size at the same corner. The core was sized on a flat reference first (the core notes' interim parts),
with its stagger taken from settled whole-circuit runs at all twelve points, and then run on the new
kq_bias and buffer. Each stage's power is held against its class-B floor, the half-wave average of the
fundamental current it delivers (section "Power by block").

## Settled before measured

quad writes the last 25 of its LO periods and takes three 8-period windows (`doc/measurement.md`,
section "Settling"). It prints the change of every signed step, of the imbalance and of the swing from
window to window, for the outputs and for the core's phase nets b0 to b3, and refuses a record whose
figures do not decay or whose remaining phase error exceeds 0.02°.

The plan asked for bias time constants of 2 ns or less, so that quad settles in about 60 periods, and
for the window to be shortened to what the settling check then allows. Design runs of quad at its
parameter `periods` (the window's length; 108 in the sign-off):

| periods | points | settled | not settled | run |
|---|---|---|---|---|
| 60 | typ, slow_cold, slow_hot at 5.9 GHz | none | all three: the outputs still move by up to 0.5° from one window to the next | design run, 25 Dec 03:56 |
| 84 | all twelve | eleven | slow_hot 5.9 GHz: step 4 reads 89.593, 89.569 and 89.537° over the three windows | design run, 25 Dec 04:00 |
| 108 | all twelve | all twelve | | sign-off run of 25 Dec 05:20: at most 0.0016° still to come on any step (slow_hot 5.9 GHz) |

What settles slowly is no longer the core (its figures change by at most 0.0006° over the
sign-off run's windows) but the buffers' 2.5 ns pmos self-bias and kq_bias's cascode gate vcp
(10 to 15 ns) and master pg (2.4 to 3.5 ns), which the LO moves by up to 1.34 mV in the first periods
(bias notes, "Time constants"). The window therefore stays at 108 periods (`signoff/pending`,
settling_window).

## All twelve points

Sign-off run of 25 Dec 05:20: quad at the four corners and three test frequencies, the outputs and the core's
phase nets b0 to b3, with the amplitude at p, n, a0 and b0 that quad prints beside them. "b min" is the
narrowest of b0 to b3.

| corner | GHz | code | phase error | imbalance | swing | core error | core imbalance | p, Vpp | a0, Vpp | b0, Vpp | b min, Vpp | power, mW (vdd + vdd_buf) | still to come, largest step | transient |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 4.9 | 0 | 0.416° | 0.002 dB | 1.202 V | 0.376° | 0.033 dB | 0.765 | 0.659 | 0.668 | 0.656 | 12.65 (7.53 + 5.12) | 0.0003° | 120 s |
| typ | 5.4 | 4 | 0.478° | 0.007 dB | 1.191 V | 0.391° | 0.019 dB | 0.713 | 0.615 | 0.629 | 0.621 | 13.29 (7.78 + 5.50) | 0.0003° | 112 s |
| typ | 5.9 | 7 | 0.564° | 0.013 dB | 1.165 V | 0.424° | 0.018 dB | 0.665 | 0.566 | 0.580 | 0.574 | 13.81 (7.94 + 5.86) | 0.0003° | 117 s |
| slow_cold | 4.9 | 0 | 1.162° | 0.038 dB | 1.063 V | 0.467° | 0.124 dB | 0.678 | 0.572 | 0.566 | 0.543 | 9.41 (5.72 + 3.69) | 0.0002° | 121 s |
| slow_cold | 5.4 | 4 | 1.091° | 0.047 dB | 1.042 V | 0.469° | 0.116 dB | 0.642 | 0.543 | 0.544 | 0.526 | 9.92 (5.99 + 3.93) | 0.0003° | 117 s |
| slow_cold | 5.9 | 7 | 0.995° | 0.056 dB | 1.008 V | 0.446° | 0.118 dB | 0.609 | 0.510 | 0.513 | 0.497 | 10.34 (6.20 + 4.14) | 0.0004° | 123 s |
| slow_hot | 4.9 | 0 | 0.594° | 0.069 dB | 1.000 V | 0.087° | 0.185 dB | 0.646 | 0.510 | 0.498 | 0.478 | 9.54 (5.71 + 3.83) | 0.0004° | 115 s |
| slow_hot | 5.4 | 4 | 0.576° | 0.079 dB | 0.950 V | 0.126° | 0.169 dB | 0.606 | 0.480 | 0.474 | 0.458 | 9.99 (5.96 + 4.03) | 0.0006° | 119 s |
| slow_hot | 5.9 | 7 | 0.484° | 0.095 dB | 0.879 V | 0.094° | 0.169 dB | 0.567 | 0.446 | 0.441 | 0.428 | 10.32 (6.14 + 4.18) | 0.0016° | 112 s |
| fast_cold | 4.9 | 0 | 0.404° | 0.014 dB | 1.330 V | 0.225° | 0.036 dB | 0.857 | 0.770 | 0.781 | 0.774 | 15.90 (9.19 + 6.71) | 0.0003° | 122 s |
| fast_cold | 5.4 | 4 | 0.382° | 0.009 dB | 1.328 V | 0.250° | 0.047 dB | 0.797 | 0.714 | 0.729 | 0.725 | 16.68 (9.43 + 7.25) | 0.0002° | 115 s |
| fast_cold | 5.9 | 7 | 0.235° | 0.005 dB | 1.321 V | 0.175° | 0.052 dB | 0.743 | 0.656 | 0.670 | 0.668 | 17.35 (9.57 + 7.78) | 0.0001° | 114 s |

Every point settles: the largest change still to come on any step is 0.0016° (slow_hot 5.9 GHz), and
on the core 0.0006°. The outputs' phase error is at most 1.162° (slow_cold 4.9 GHz) against 1.5°, the
imbalance at most 0.095 dB against 0.5 dB and the swing at least 0.879 V against 0.85 V (both at
slow_hot 5.9 GHz, where the swing has 3.4% to spare, the narrowest margin of any corner row). The core's
own error is 0.087 to 0.469°; the outputs' error lies 0.55 to 0.69° above it at slow_cold and 0.39 to
0.51° above it at slow_hot, from the third harmonic of the nodes on which the buffers switch and from
their AM-to-PM (buffer notes, "The buffers' share of the systematic error"). p carries 0.567 to 0.857 Vpp against the plan's 0.8 Vpp and link B's
narrowest node 0.428 to 0.774 Vpp against 0.5 Vpp (`signoff/pending`, link_b_amplitude). The power is
13.29 mW at typical 5.4 GHz, the specification's point, and 9.41 to 17.35 mW over the twelve points;
fast_cold at 1.32 V takes the most.

## Power by block

Design experiment `quad_split` (`benches/links/quad_split.sp`, the quad deck with each block of kq_top on
a supply of its own; typ, 1.2 V, 27 °C, 5.4 GHz, code 4; 25 Dec 04:14), against the plan's split. Each
floor is the half-wave average of the stage's fundamental current into its load times VDD (core notes,
"Power and class-B floors", and buffer notes, "Power by stage").

| block | power, mW | plan, mW | class-B floor, mW | class-A excess, mW |
|---|---|---|---|---|
| kq_bias, its own branches | 0.316 | 0.3 | | |
| kq_bias, the buffers' four mirrors | 0.245 | with the buffers | | |
| input stage | 3.441 | 2.5 | 1.67 | 1.77 |
| link A | 1.937 | 2.0 | 1.60 | 0.34 |
| link B | 1.844 | 1.7 | 1.41 | 0.43 |
| four buffers, vdd_buf | 5.504 | 6.3 with their mirrors | 2.4, the mixer gates' charge alone (0.61 mW a buffer) | 3.1 |
| whole circuit | 13.29 | under 14 | | |

The sign-off run's quad at the same point gives 13.29 mW too (vdd 7.78, vdd_buf 5.50 mW). The
buffers and link A are within their split; the input stage takes 0.94 mW more than its share and link
B 0.14 mW more. The input stage runs class A at twice its floor because its gates see only 0.29 to
0.31 Vpp of LO; the swing at p follows its current as about its 0.55th power whatever its sizes, so
the amplitude the plan asks for at p would take more, not less (core notes, design failure V3-1). In
the buffers both stages run near class A: the output stage's rest current is about what the mixer
gates' charge needs on average, and stage 1 (0.54 mW a buffer) was not split into floor and excess.

## Mismatch by block

phase_mismatch, the sign-off run of 25 Dec 05:20: quad at typ 5.4 GHz with the 30 fixed seeds of the kit's
mismatch draws, schematic with the wire loads. Read from the same seeds at the outputs, at the core's
phase nets b0 to b3 (core_phase_iq_deg), and as their difference seed by seed (the buffers' part):

| read at | σ over 30 seeds | mean | plan's share (architecture, "Budgets") |
|---|---|---|---|
| outputs (phase_iq_deg), the row's figure | 0.645° | 0.497° | 0.7°, the row |
| core, b0 to b3 | 0.200° | 0.406° | 0.25° |
| buffers, outputs less core | 0.590° | 0.091° | 0.6° |

The two parts are nearly independent (correlation 0.12 over the 30 seeds), so their squares add to
0.62° against the outputs' 0.645°. The row is met with 8% to spare; the σ of 30 seeds is itself known
to about ±13% (one standard error, √(1/(2·29))), so the margin is within what 30 seeds resolve. The
same seed numbers on the circuit as the buffer notes ran it (section "Whole circuit": I+ from b2, and
kq_bias before its present start-up devices; design run of 25 Dec) gave 0.559° (core 0.162°, buffers
0.561°), while that circuit's nominal figures agree with the sign-off run's within 0.005° at all twelve points. The cause of the
difference was not isolated; it is within the sampling error of 30 seeds, and the kit's draws need not
fall alike on two netlists with different instances. The second cut gave 1.53°
(core 0.36°, buffers 1.50°). The class-by-class record behind the buffer's two stages is in the buffer
notes, "Mismatch"; the classes were not rerun on the two-stage buffer.

## Crossing runs

`make crossings` (`signoff run benches/kq_crossings.toml`, quad and startup at 5.9 GHz on the schematic
with the wire loads, at the six corners inside the specification's ranges that the locked corners leave
out; 25 Dec 04:11, SIGNOFF PASS, its spec rows in 222 s):

| corner | phase error | imbalance | swing | b0, Vpp | startup |
|---|---|---|---|---|---|
| sf, 1.2 V, 27 °C | 0.356° | 0.004 dB | 1.182 V | 0.627 | 1.50 mV |
| fs, 1.2 V, 27 °C | 0.721° | 0.025 dB | 1.141 V | 0.541 | 1.37 mV |
| ff, 1.08 V, 85 °C, bcs passives | 0.536° | 0.008 dB | 0.979 V | 0.496 | 1.04 mV |
| ss, 1.32 V, −40 °C, wcs passives | 0.548° | 0.011 dB | 1.328 V | 0.694 | 2.81 mV |
| ss, 1.08 V, −40 °C, bcs passives | 0.591° | 0.002 dB | 1.003 V | 0.533 | 3.20 mV |
| ff, 1.32 V, −40 °C, wcs passives | 0.834° | 0.034 dB | 1.307 V | 0.564 | 2.03 mV |

Every crossing settles and meets the specification's rows there; none needed a mend. b0 falls below
the plan's 0.5 Vpp at ff, 1.08 V, 85 °C, as at slow_hot.

## Attempts on the rows still missed

The first attempt at the specification's corner rows is the first cut, the second the second cut as
committed at 4b0d7dc, the third the second cut's redrawn neighbours and buffer experiments (section
"Second cut record"), and the fourth this cut, with a changed design: low impedance and high amplitude
in the filter, a flat reference, and two buffer stages in place of five.

**function_corners, phase_error, amplitude_imbalance, output_swing.** Fourth attempt: met at all twelve
points on the schematic with the wire loads (sign-off run of 25 Dec 05:20, section "All twelve points"; at most
1.162°, 0.095 dB and at least 0.879 V). On the drawn core they stay open (`extracted_rows`): the present
drawing carries 95.6 fF on each a net against the 20 fF the filter is sized for, and with its extraction
in kq_top in place of the schematic and kq_wires (a run outside CI, no deck committed; README, "Results")
the output swing fails at both slow corners and at typical 5.9 GHz, while phase error and imbalance hold.

**phase_mismatch.** Limit 0.7° (σ, 30 seeds, typ 5.4 GHz). Attempts 1 to 3: 1.99°, 2.99° and 1.53°
(section "Second cut record"). Fourth attempt: 0.645° in the sign-off run, with the core's phase nets
at 0.200° and the buffers at 0.590° (section "Mismatch by block"). Met on the schematic, with 8% to spare, inside the ±13% to which 30 seeds
know a σ; on the
extracted core the samples do not run yet (`quad_netlists`, a fault of the sign-off tool, and
`extracted_rows`). The class-by-class record that chose the two stages is in the buffer notes,
"Mismatch".

The plan's version 3 adds budgets for the blocks, which `signoff/pending` holds where they are missed.
Each was met at its first attempt in part; the analysis of what is left:

- **link_b_amplitude.** p and n at 0.8 Vpp and link B's nodes at 0.5 Vpp at every corner. On the sign-off
  run p and n carry 0.567 to 0.857 Vpp and link B's narrowest node 0.428 to 0.774 Vpp (section "All
  twelve points"). The input stage sees only 0.29 to 0.31 Vpp of LO at its gates, so it runs class A at
  about twice its class-B floor, and the swing at p grows as about the 0.55th power of its current
  whatever its sizes (core notes, "Input stage" and design failure V3-1): 0.8 Vpp at slow_hot 5.9 GHz
  would take about 5.5 mW at typical, which the 14 mW row does not leave beside the buffers. Tried: input
  inverters from 10 / 20 µm to 36 / 72 µm and their current from 0.3 to 1.08 mA (core notes, "Input
  stage"). Left: a larger LO at the gates, a preamplifier, or lighter gates on p.
- **power_split.** Whole circuit within 14 mW (13.29 mW); link A and the buffers within their shares;
  the input stage 0.94 mW and link B 0.14 mW over theirs (section "Power by block"), for the reason
  above.
- **buffer_budgets.** Two stages within the power and the swing, but the output stage is split-gate,
  not the plan's plain self-biased inverter, which rests in weak inversion at slow_hot (0.53 against
  0.70 Vpp at the same power); AM-to-PM 1.5 to 2.8°/dB against 0.5; delay σ 0.33 ps a path against
  0.31 (the mismatch row is met); input capacitance 34 to 39 fF against 25 (buffer notes, "What is not
  met").
- **settling_window.** Section "Settled before measured": the window stays at 108 periods.
- **The CPU budget.** Met as CI prints it (132.9 and 124.6 CPU-minutes), but the sign-off run of 05:20
  took 156.2 for the same work (section "CPU"): the margin is smaller than the machine's spread,
  because quad and the model's runs keep their 108 periods (settling_window); a coarser time step would
  add margin but breaks the measurement's 2 ps accuracy, and was not taken.

## CPU

The plan holds the whole sign-off to 150 CPU-minutes or less, so that CI ends well inside 120 minutes on
a machine of 2 cores. The sign-off run of 25 Dec 05:20 (`time signoff run signoff/kudu_quad.toml` on 8 cores,
eight runs at a time, nothing else on the machine) took 1296 s of wall time and **156.2 CPU-minutes**
(155.6 user, 0.6 system), and `signoff run signoff/kq_core.toml` 14 s and 0.5 CPU-minutes: 6.7
CPU-minutes over the budget. CI's run of 25 Dec 06:13 (`.ci/run` on a fresh clone of b977d14 with an empty HOME, exit 0 in 1184 s) printed 132.9 CPU-minutes for the same sign-off, with the
same figures to the last digit: its quad runs took 98.2 s mean against 116.8 s, its model points 194 to
217 s against 219 to 260 s, about 16% less in quad and the model and 2 to 16% less in the short
benches, with the same eight runs at a time and nothing
else on the machine. CI's run of 25 Dec 06:41 on df34f9e, which changed only documents, printed 124.6,
and its run on 8e1b205 131.7. CI's run of 25 Dec 14:47 on 0843cf2 (`.ci/run` on a fresh clone with an
empty HOME, exit 0 in 2866 s), whose changes from 8e1b205 are documents and comments, printed
**319.9 CPU-minutes** with the same figures: its 42 quad runs, each of the same 11,240 time points,
took 209 s of transient analysis on average (166 to 265 s) against about 114 s, and its model points
487 to 574 s of CPU against 194 to 260 s, so this machine's threads ran about half as fast as those of
the earlier runs. The budget is therefore missed as CI prints it (`signoff/pending`, cpu_budget); the
window below is the lever. Run by run, from the run folders' file
times (the wall time of one ngspice thread, eight sharing the machine) and, for the model bench, its
own cpu_s:

| runs | count | each | sum, minutes | CI's run of 06:13, minutes | plan's target |
|---|---|---|---|---|---|
| quad, 4 corners × 3 frequencies and 30 mismatch samples, schematic with the wire loads | 42 | 116.8 s mean, 103 to 132 s (transient 114 s mean) | 81.8 | 68.8 (98.2 s mean) | 63, at 90 s each |
| model, 12 points, a nominal and an amplitude-step whole-circuit run each | 12 | 219 to 260 s a point | 48.1 | 40.2 (194 to 217 s) | 36, at 90 s a run |
| startup | 12 | 23.2 s mean | 4.6 | 4.5 | 16 for the four short benches |
| idle | 12 | 31.0 s mean | 6.2 | 5.5 | |
| noise | 12 | 35.3 s mean | 7.1 | 6.0 | |
| isolation | 12 | 28.8 s mean | 5.8 | 5.7 | |
| faults link_cap_half (quad at typ 5.4 GHz) and decoder_extra_segment (logic bench) | 2 | 123 s and 2 s | 2.1 | 1.6 (95 s and 2 s) | 20 |
| fault q_outputs_swapped (quad at typ 5.4 GHz), added after these runs | 1 | 93 s (design run, alone on the machine) | about 1.6 | | |
| decoder flow (command bench; OpenROAD runs several threads) and logic bench | 2 | 39 s and 2 s of wall time | about 1 | about 1 (33 s and 1 s) | 8 with kq_core |
| kq_core: DRC, LVS, extraction, both rows, its fault | | | 0.5 (`time`) | 0.5 (CI's print) | |

The runs add to about 157 minutes against the 156.2 that `time` gives, and to about 134 in CI's run
against its printed 132.9. What sets the count is the
window: quad and the model's runs last 108 LO periods, where the plan counted about 60 (section "Settled
before measured" and `signoff/pending`, settling_window); scaled by the number of periods, quad and the model
would take about 72 CPU-minutes at 60 periods and the whole run about 100, at 84 periods about 127. The model's two runs a point cost 2.1 times a quad run.

A coarser time step was tried and not taken. A design experiment with quad's largest step at period/64
in place of period/104 (eight points, typ, slow_cold, slow_hot and fast_cold at 5.4 and 5.9 GHz, eight
at a time, 25 Dec 05:46, 1 min 40 s of wall time and 11.0 CPU-minutes) took 70 to 96 s of transient
analysis a run against 111 to 123 s, about a third less, and moved the phase error by up to 0.011°
(fast_cold 5.4 GHz: 0.371 against 0.382°) and the swing at slow_hot 5.9 GHz from 0.879 to 0.876 V. The
measurement definitions ask for a largest step of 2 ps or less (`doc/measurement.md`, "Method"),
which period/104 meets at 4.9 GHz and period/64 does not (3.2 ps), so the figures would lose the
accuracy that the settling check's 0.02° assumes.

On a machine of 2 cores, two runs at a time run faster each than eight (the second cut measured 107
against 139 s a quad run; section "Second cut record", "CPU"), so 156 CPU-minutes there would be about 80 minutes of wall time for the two
sign-off runs, inside CI's 120 minutes with `make test` beside them; this was not run on such a machine.
Once the core is redrawn, its extraction will add to every quad run; the plan's table is to be recounted
from the first settled quad run on that extraction.

## The planted faults

Each fault is a patch that the sign-off applies to a copy; each names the row that must fail with it.

- **link_cap_half** (`tests/faults/link_cap_half.patch`, row phase_error_typ): capacitor 1 of both links
  drawn at half its length, which moves the model's figure and the transistors' alike (section "The
  real-number model", second cut record). Sign-off run of 25 Dec 05:20: phase_error_typ 7.018° with the fault against 0.478° without it, caught.
- **decoder_extra_segment** (`tests/faults/decoder_extra_segment.patch`, row logic_bench, a `>` written
  `>=` in the decoder): sign-off run of 25 Dec 05:20: 27 of the logic bench's 46 checks fail with it, against 0 without it; caught.
- **q_outputs_swapped** (`tests/faults/q_outputs_swapped.patch`, row function_typ): the two Q buffers
  wired to each other's output pins in kq_top, so the outputs run I+, Q−, I−, Q+. The specification asks
  for two planted faults in circuits, and removing the damping cells had left one; this one was added
  after the sign-off run of 25 Dec 05:20. Design run on a patched copy (`signoff sim
  signoff/kudu_quad.toml quad --corner typ --at freq_ghz=5.4 --samples 0`, 25 Dec 07:01, 93 s):
  order_ok 0 and phase error 180.48°, while the core's phase nets stay in order (core_order_ok 1,
  0.391°), so the core figures beside the outputs place the fault after link B. CI's sign-off run
  judges it on function_typ.
- **dummy_on_b3** (`tests/faults/dummy_on_b3.patch`, kq_core's phase_net_balance): link B's right-hand
  dummy inverter tied to b3 takes the row to 60.3% (sign-off run of `signoff/kq_core.toml`), but the row
  fails without it on the present drawing (3.34% against 2%), so the fault catches nothing and stands in
  `signoff/pending` until the core is redrawn.
- **no_damping** is gone with the damping cells it removed (core notes, "Damping"): the third cut's idle
  bench runs without them and meets stability_idle at all twelve points (at most 0.011 mV against 10 mVpp, sign-off run of 25 Dec 05:20).

## The real-number model

`model/kq_top.sv` is a timed real-number model of kq_top with the transistor circuit's pins, the
supplies as real values and the band decoder's own RTL inside. Once per LO period it takes the LO's
period and amplitude from its zero crossings and extremes, solves the eight node equations of both InC
links together, and drives each output as a sine at the fundamental with the phase and amplitude of its
buffer path. Node k of a link, fed by its capacitor from input k and by inverter k whose gate is input
k+1:

    Yc_k (x_k - v_k) - G_k x_(k+1) - Yo_k v_k - Yl_k v_k - [link A] YcB_k (a_k - b_k) = 0

with G_k = gm_k e^(-j w tau_k) the inverter's effective transconductance and lag, Yo_k its output
admittance, Yc_k the link capacitor and Yl_k everything else on the node (the next link's gates, the
buffer's input, junctions, the wire loads and bias resistors). Each buffer path adds its phase and
amplitude against its link B node's amplitude in dB, as straight lines through the values measured in
the run, placed at the node amplitude of the model's own solution of that run (section "Second cut record",
"Buffer paths at the model's own node amplitude").

A parameter file may hold several sets, each from the model bench at one LO amplitude. Each set, solved
alone at its own LO amplitude, gives the amplitude at which each of its parameters was taken: the LO for
the input stage, the gate for an inverter's gm, lag and output admittance, the node itself for its
capacitor and load. At another LO amplitude each parameter is read from the sets at its own amplitude,
on a straight line in ln(amplitude) between the two sets around it and held at the end sets outside
them, and the node equations are solved again, each new amplitude taken 0.7 of the way, until no
amplitude moves by more than 1e-10 of itself (10 to 19 solves in the runs below). This is a describing
function of each element. At a set's own LO amplitude the model is that set's alone; with one set, as in
the model bench, every parameter keeps its value.

**Where its parameters come from.** The model bench (`benches/model/kq_model.tcl`, the command bench
`model`) makes two whole-circuit runs at the row's corner, frequency and band code, through the
corner's header and the cells that quad uses: nominal, and with one more kit capacitor of 20 fF from
each of the eight phase nets to vss (`benches/model/model_run.sp`). The known step moves every
inverter's drain against its gate and link B's amplitude by 2.2 to 2.7 dB (model_load_step_db). From the fundamentals over
the last 8 periods (`scripts/kq_model_params.tcl`):

- each inverter's G and Yo from its channel current i = -G g - Yo d in the two runs (the channel
  currents of its base and seven segments, as in the gm_eff bench), a 2 × 2 complex solve per inverter;
- each link capacitor's admittance from the current of its four unit cells over its voltage;
- each node's load Yl as one admittance fitted by least squares to both runs from the node's current
  balance; the fit leaves 3.6 to 4.8% of the node's current between the two runs in this cut's sign-off
  run (6 to 10% in the second cut) (printed as
  model_load_fit_pct), because the gates and junctions on the node are not linear;
- the input stage p, n against the LO at the pins, and each buffer path's phase and amplitude and
  their slopes against its node's amplitude.

Then the model runs in Icarus (`model/tb_kq_model.sv`) at the same frequency, code, supply and LO
amplitude, and the quad measurement script reads both the nominal run and the model's outputs. The
row's figure, phase_diff_deg (`scripts/kq_model_compare.tcl`), is the largest difference of the four
signed steps, never of the unsigned errors; the core's steps are compared beside it. The bench stops
when the two runs or the model took different band codes.

What this comparison shows, and what it does not: every parameter comes from the same two runs as the
transistor figures it is held against, so the agreement checks the node equations, the two-pair split
of link A, the fitted node loads, the buffer term and the model's own timing, not a prediction at a
condition the parameters never saw. At the run's own point only the load fit's residual separates the
model from the transistors. The sweep below is the model's own figure between those points.


**Runs.** The sign-off run of 25 Dec 05:20, model_agreement at all twelve points, signed steps of the outputs
and of the core ("load step" is link B's amplitude in the amplitude-step run against the nominal one;
"bench time" is the bench's own cpu_s for its two whole-circuit runs, the model and the comparisons):

| corner | GHz | transistors | model | phase_diff_deg | core | load fit | load step | buffer AM-to-PM | bench time |
|---|---|---|---|---|---|---|---|---|---|
| typ | 4.9 | 0.416° | 0.431° | 0.016 | 0.016 | 4.1% | -2.361 dB | 2.23°/dB | 240 s |
| typ | 5.4 | 0.478° | 0.493° | 0.015 | 0.015 | 4.1% | -2.481 dB | 2.19°/dB | 260 s |
| typ | 5.9 | 0.564° | 0.581° | 0.017 | 0.017 | 4.3% | -2.587 dB | 2.16°/dB | 258 s |
| slow_cold | 4.9 | 1.162° | 1.196° | 0.036 | 0.036 | 4.4% | -2.200 dB | 1.36°/dB | 249 s |
| slow_cold | 5.4 | 1.091° | 1.120° | 0.029 | 0.029 | 4.3% | -2.328 dB | 1.31°/dB | 249 s |
| slow_cold | 5.9 | 0.995° | 1.025° | 0.030 | 0.030 | 4.3% | -2.466 dB | 1.24°/dB | 254 s |
| slow_hot | 4.9 | 0.594° | 0.636° | 0.043 | 0.043 | 4.8% | -2.476 dB | 1.44°/dB | 238 s |
| slow_hot | 5.4 | 0.576° | 0.620° | 0.044 | 0.044 | 4.7% | -2.611 dB | 1.31°/dB | 242 s |
| slow_hot | 5.9 | 0.484° | 0.532° | 0.048 | 0.048 | 4.7% | -2.728 dB | 1.08°/dB | 230 s |
| fast_cold | 4.9 | 0.404° | 0.405° | 0.002 | 0.002 | 3.6% | -2.191 dB | 2.68°/dB | 219 s |
| fast_cold | 5.4 | 0.382° | 0.374° | 0.008 | 0.008 | 3.6% | -2.244 dB | 2.78°/dB | 221 s |
| fast_cold | 5.9 | 0.235° | 0.227° | 0.008 | 0.008 | 3.7% | -2.298 dB | 2.77°/dB | 223 s |

Every point settles and agrees within 0.048° (slow_hot 5.9 GHz) against 0.3°; the outputs' difference
equals the core's at every point, because each buffer path is read at the model's own node amplitude.
The slow_hot corner carries the largest load-fit residual and the largest difference, as the slow
corners did in the second cut (0.12 to 0.15° there, on link nodes of 0.23 to 0.36 Vpp).

**The model-moving fault.** A planted circuit fault must move the model's figure and the transistors'
alike and be caught by a row where the circuit passes without it. The fault, capacitor 1 of both links
at half its length (`tests/faults/link_cap_half.patch`), was chosen on the second cut from four
candidates (section "Second cut record", "The real-number model on the second cut"), and is judged on
phase_error_typ, the specification's 1.5° at typical and 5.4 GHz alone, which shares quad's run there.
Sign-off run of 25 Dec 05:20: 7.018° with the fault against 0.478° without it; caught.

**Held figure: the band at typical.** `make model-sweep` runs the model bench at one frequency inside
each of the eight band codes at typical (4.935, 5.042, 5.185, 5.328, 5.471, 5.614, 5.757 and 5.864 GHz;
16 whole-circuit runs, 25 Dec 05:49 to 05:54 on the circuits of the sign-off run, 4 min 39 s on 8 cores
and 28.4 CPU-minutes), then the model every 10 MHz over each code's band with that code's parameters,
113 points from 4900 to 5900 MHz (`scripts/kq_model_sweep.tcl`). At its eight runs the bench agreed
within 0.016 to 0.017°, with the transistors at 0.433 to 0.549°. The model gives 0.326 to 0.664° of phase
error over the band, the most at 5828 MHz, the top of code 6, at most 0.014 dB of output imbalance
(5826 MHz) and at most 0.026 dB of core imbalance (5113 MHz). Each code's error rises by 0.20 to 0.26°
from its lowest frequency to its highest in codes 1 to 6 (0.13° and 0.10° in the narrower codes 0 and 7),
and falls back at the next code. Between its runs the model holds gm, the lag as a delay, and each
admittance as a conductance and a capacitance, so the sweep is the model's figure, not the transistors'.

![model sweep](plots/model_sweep_typ.png)

**Held figure: phase against LO amplitude.** `make model-lo-amplitude LO_JOBS=5` runs the model bench at
0.28, 0.34, 0.4, 0.48 and 0.56 V peak-to-peak per side at the LO source (about −3.1, −1.4, 0, +1.6 and
+3.0 dB at the pins) at one point of each corner: typ 5.4 GHz, slow_cold 4.9 GHz (where the sign-off run
has its largest phase error), slow_hot 5.4 GHz and fast_cold 5.9 GHz (20 points, 40 whole-circuit runs;
25 Dec 05:54 to 06:11 on the circuits of the sign-off run, five at a time, 17 min 9 s and 70.6
CPU-minutes). The model is made of the 0.28, 0.4 and 0.56 V sets (`scripts/kq_model_merge.tcl`); the
0.34 and 0.48 V runs are checks, whose parameters the model does not read.
`scripts/kq_model_lo_amplitude.tcl` compares the model with the transistors at every run, compares the
0.4 V set alone beside it, and sweeps the model in 0.25 dB steps over the fit runs' range. Every run
settled.

| corner, GHz | LO, Vpp per side open-circuit | LO at the pins | role | transistors | model | phase_diff_deg | 0.4 V set alone |
|---|---|---|---|---|---|---|---|
| typ 5.4 | 0.28 | -3.1 dB | fit | 0.155° | 0.165° | 0.011 | 0.387 |
|  | 0.34 | -1.4 dB | check | 0.321° | 0.290° | 0.031 | 0.195 |
|  | 0.4 | +0.0 dB | fit | 0.478° | 0.493° | 0.015 | 0.015 |
|  | 0.48 | +1.6 dB | check | 0.635° | 0.495° | 0.141 | 0.168 |
|  | 0.56 | +3.0 dB | fit | 0.711° | 0.729° | 0.018 | 0.265 |
| slow_cold 4.9 | 0.28 | -3.2 dB | fit | 0.632° | 0.654° | 0.022 | 0.462 |
|  | 0.34 | -1.5 dB | check | 0.890° | 0.879° | 0.011 | 0.260 |
|  | 0.4 | +0.0 dB | fit | 1.162° | 1.196° | 0.036 | 0.036 |
|  | 0.48 | +1.6 dB | check | 1.490° | 1.482° | 0.008 | 0.240 |
|  | 0.56 | +3.0 dB | fit | 1.747° | 1.792° | 0.046 | 0.452 |
| slow_hot 5.4 | 0.28 | -3.1 dB | fit | 0.504° | 0.541° | 0.038 | 0.032 |
|  | 0.34 | -1.4 dB | check | 0.535° | 0.533° | 0.001 | 0.047 |
|  | 0.4 | +0.0 dB | fit | 0.576° | 0.620° | 0.044 | 0.044 |
|  | 0.48 | +1.6 dB | check | 0.650° | 0.648° | 0.002 | 0.013 |
|  | 0.56 | +3.0 dB | fit | 0.734° | 0.788° | 0.054 | 0.035 |
| fast_cold 5.9 | 0.28 | -3.1 dB | fit | 0.854° | 0.860° | 0.006 | 0.750 |
|  | 0.34 | -1.4 dB | check | 0.527° | 0.560° | 0.032 | 0.356 |
|  | 0.4 | +0.0 dB | fit | 0.235° | 0.227° | 0.008 | 0.008 |
|  | 0.48 | +1.6 dB | check | 0.044° | 0.082° | 0.126 | 0.335 |
|  | 0.56 | +2.9 dB | fit | 0.180° | 0.194° | 0.014 | 0.524 |

At its checks the model of three sets agrees within 0.141° (typ +1.6 dB), where the 0.4 V set alone
misses by up to 0.750°: the inverters' gm,eff and the input stage's gain move with the amplitude, and the
phase error follows them. What the LO amplitude does to the circuit:

- At typ 5.4 GHz the phase error rises from 0.155° at −3.1 dB to 0.711° at +3.0 dB, and at slow_hot
  5.4 GHz from 0.504 to 0.734°.
- At slow_cold 4.9 GHz it rises from 0.632° at −3.2 dB to 1.747° at +3.0 dB and passes the
  specification's 1.5° at about +1.7 dB (transistors 1.490° at +1.64 dB; model 1.504° at +1.75 dB). The
  model's core error falls over the same range (0.50° at 0 dB, 0.33° at +3.0 dB) while its outputs'
  error rises: what grows is the buffers' part, which the buffer notes trace to the third harmonic of
  link B's nodes and to AM-to-PM ("The buffers' share of the systematic error").
- At fast_cold 5.9 GHz it falls from 0.854° at −3.1 dB to 0.044° at +1.6 dB and is 0.180° at +2.9 dB.

The second cut's circuit had the opposite weakness, 1.72° at fast_cold and −3 dB (section "Second cut
record"). The LO sine at 0.4 Vpp per side open-circuit is where the specification holds the circuit;
these four points stay within 1.5° from −3 to +1.6 dB, and a user whose LO may rise more than about
1.5 dB above it, or who drives a square wave of the same peak-to-peak (up to 2.1 dB more fundamental),
should expect more than 1.5° at the slow, cold corner. No other corner or frequency was run against the LO.

![phase against LO amplitude](plots/model_lo_amplitude.png)

**Logic bench and reset test** (`benches/logic/kq_logic.sh`, the command bench `logic`). The logic bench
(`model/tb_kq_logic.sv`, 46 checks) drives every band code and checks the decoder's thermometer outputs
and their complements against values written in the bench, runs the LO at 4899, 4900, 5399, 5400, 5401,
5900 and 5901 MHz and checks the model's measured frequency, the table's code (none outside the table)
and its band status, and checks that a wrong code at 5400 MHz is flagged. The reset test
(`model/tb_kq_reset.sv`) ramps the supplies from 0 with the band pins driven and counts every output
left unknown (X, Z, or a real output that is NaN or never leaves vss) after power-up. Both run twice,
with the decoder's RTL and with its gate netlist over the kit's cell models. Sign-off run of 25 Dec 05:20: 0 of the 46
checks failed and 0 outputs were left unknown, with the RTL and with the gate netlist. The planted logic
fault (`tests/faults/decoder_extra_segment.patch`, `>` written `>=`) failed 27 of the 46 checks on a copy.
In Icarus 13.0, `$isunknown` on a concatenation returned 1 with every bit known, so the benches test
for X and Z bit by bit.

## Design failures of the third cut

The blocks' own failures are in their notes (bias notes "Design failures", core notes "Design failures
of version 3", buffer notes "Design failures", layout notes "Design failures"). Those of the whole
generator:

- **A reference merged before its loads.** The flat kq_bias went to main alone (f9d8eb5), on the second
  cut's links and five-stage buffers. Its CI run failed after 1985 s: at slow_cold the operating point
  of the whole circuit failed ("Transient op failed, timestep too small") in quad, noise and isolation;
  the model bench stopped at five points with an error on its expression of the link inverters' channel
  currents; and with stability_idle failing, the no_damping fault could catch nothing (187.0
  CPU-minutes). Cause: the cell's start-up let go while the solver's node shunts starved its core (bias
  notes, "What failed"), and the block was merged on circuits it was not sized for, without a
  whole-circuit run at all twelve points. Fix: the start-up and the copies on their own diode (bias
  notes), and the three blocks joined on one branch and run by quad at all twelve points before the
  merge. The model bench's error was not isolated on that commit, which was replaced; the model bench
  runs at all twelve points in the sign-off run of this cut.
- **A first buffer over the power row.** The three-stage buffer of version 3 (3743d01) took 8.73 mW on
  vdd_buf and 16.48 mW in all at typical 5.4 GHz (quad, 100 s). Cause: it was sized alone on a node
  model that hid the cost of its input capacitance, with a plain output stage that rests in weak
  inversion at slow_hot and so needed a large stage before it. Fix: two split-gate stages (buffer
  notes, design failures 1 to 3): 5.50 mW.
- **A planted fault that stopped applying.** The size table of `layout/kq_core.tcl` moved with the third
  cut's sizes, and `tests/faults/dummy_on_b3.patch`, cut against the old lines, no longer applied to a
  copy. Fix: the patch recut on the present script (99dc89b). It applies and moves phase_net_balance to
  60.3%, but the row fails without it on this drawing, so it stays listed (`signoff/pending`).
- **A settling window that was not shortened.** The plan's 2 ns time constants were meant to let quad
  settle in about 60 periods. The link and input gates were set to 1.5 to 1.6 ns, but the buffers'
  pmos self-bias (2.5 ns) and kq_bias's internal nodes vcp and pg were not, and quad did not settle
  within 60 or 84 periods (section "Settled before measured"). Not fixed: the window stays at 108
  periods; shortening vcp would take five to eight times its replica's current, and a faster buffer
  self-bias cost swing at slow_hot (buffer notes, "What was traded"). With it the sign-off takes 125 to 156
  CPU-minutes against 150 (section "CPU").
- **A circuit fault lost with the cells it removed.** The specification asks for two planted faults in
  circuits. no_damping went out with the damping cells, and link_cap_half was left alone, which went
  unseen through the sign-off run of 25 Dec 05:20 because the sign-off counts only the faults it is
  given. Cause: the faults were reviewed one by one, not against the specification's count. Fix: the
  swapped Q outputs in kq_top (q_outputs_swapped), judged by function_typ.
- **A record lost in a rewrite.** When the buffer notes were rewritten for the two-stage buffer, the
  class-by-class mismatch record of the buffer before it was dropped with the old text. Fix: restored
  (buffer notes, "Mismatch"), with the remark that the class runs were not repeated on the two-stage
  buffer.
- **A drawing that kept its floorplan.** The drawn core was redrawn at the third cut's sizes on the second
  cut's floorplan, whose equal neighbours were set for the old cells; with the new cells link B's four
  nets differ by 3.34% and link A's couplings by 2.19%, against 2% (layout notes). Not fixed: the core is
  to be redrawn for the phase nets in its own step.

## Second cut record

The second cut as it stood (sign-off run of 24 Dec 18:16 on a clean clone of 5d41603), kept for the
record of the attempts above; its figures are of the second cut's circuits, without wire loads.

### The second cut

| block | what it is | notes |
|---|---|---|
| kq_bias | a delta-VGS reference (no zero-current state, so no start-up device) mirrored to the input stage, to the footer, header and gate lines of both links, to the damping lines and to the four buffers | core notes, "kq_bias" |
| kq_input | two split-gate inverters: nmos gate on kq_bias's line bin, pmos gate self-biased, both AC-coupled | core notes |
| kq_link, kq_link_inverter, kq_segment, kq_band_switch | two InC links; each link inverter has split gates, an nmos footer and a pmos header from kq_bias, and seven switched segments set by the band code | core notes, "Links" |
| kq_damping | Nauta's four inverters on each opposite pair, split-gate, biased at 0.13 to 0.16 of the link's gm at rest | core notes, "Damping" |
| kq_buffer | five AC-coupled split-gate stages, nmos gates from the buffer's own diode through a 3.8 ns filter, pmos gates self-biased | buffer notes |
| kq_core (drawn) | links A and B, drawn by `layout/kq_core.tcl` from the kit's generators, DRC clean and LVS matched | layout notes |

Link A's capacitors are 4.8 µm squares (35 fF at typ), link B's 5.8 µm (51.5 fF), each drawn as four
unit cells; the stagger came from fourteen settled runs of the whole circuit (core notes, "Stagger").

### Method: effective transconductance in the whole circuit

The link inverters are judged by gm,eff and ξ, the fundamental of an inverter pair's channel current
against the fundamental of its input net, read in the whole circuit at its real load and amplitude
(`benches/gm_eff.sp`, 108 LO periods, the last 8 taken). Γ = gm,eff/(ωC) uses a cap_cmim of the link's
own size at the same corner. The first cut's bench, a lone inverter with its drain pinned through 10 pF
and measured after 40 periods, gave a table that spread 2.85 : 1 and did not describe the circuit; it is
gone. The in-situ table, from design runs of the gm_eff bench on the committed sizes and on the sizes
before the last fix of link B's self-bias, is in the core notes, section "Gamma in situ": at typ
5.4 GHz Γ is 1.358 and 1.207 for link A's two pairs and 0.908 and 0.919 for link B's (119 s). The output
admittance per pair, which the model needs, is not measured yet.

### Settled before measured

quad writes the last 25 of 108 LO periods and takes three 8-period windows (`doc/measurement.md`,
section "Settling"). It prints the change of every signed step, of the imbalance and of the swing from
window to window, for the outputs and for the core's phase nets b0 to b3, and refuses a record whose
figures do not decay or whose remaining phase error exceeds 0.02°.

On the schematic the core settles at every corner within the window (at most 0.008° remaining). The
outputs do not at slow_cold 5.4 and 5.9 GHz and at slow_hot 5.9 GHz, so quad gives no figure there. Two
design runs of the quad deck lengthened to 200 periods (its last 24 taken) show why, at 5.9 GHz:

| corner | outputs: steps, last window | remaining | core: steps | run |
|---|---|---|---|---|
| slow_cold | 89.835, 90.159, 89.838, 90.167° | at most 0.0054° | 89.226, 90.775, 89.225, 90.775° | 200 periods, 24 Dec 06:42 |
| slow_hot | 90.050, 89.945, 90.052, 89.953° | at most 0.0035° | 89.655, 90.346, 89.655, 90.345° | 200 periods, 24 Dec 06:42 |

Read period by period at slow_cold, the outputs' DC levels ring by ±20 mV with a cycle of about 30 LO
periods until about period 100, and then the first step still drifts by 0.1° over the next 90 periods
(89.94° at period 109, 89.83° at 197), while link B's DC levels move by 0.2 mV. The ring is link B's
differential DC mode after start-up, amplified by the buffers' five AC-coupled stages; the drift is a
slower one of b1 and b3 against b0 and b2. At 200 periods both corners meet every output row (0.17° and
0.06°, 0.94 and 0.90 V, 0.07 dB), but a 200-period quad would nearly double the sign-off's CPU time, so
quad keeps 108 periods and the three points stay without a figure (see the attempts below).

### The whole generator on the extracted core

`benches/kq_extracted.toml` is the sign-off configuration with kq_core taken from its layout, extracted
with capacitance only. A design run of all twelve points of the corner rows on this layout
(`signoff sim benches/kq_extracted.toml quad --samples 0 -j 7`, 24 December 06:21 to 06:32, 10.7 min
wall, 299 to 324 s of transient analysis a run with seven sharing the machine):

| corner | GHz | outputs: phase error | imbalance | swing | core: phase error | imbalance | swing at b0 to b3 | settled |
|---|---|---|---|---|---|---|---|---|
| typ | 4.9 | 1.48° | 0.11 dB | 1.058 V | 1.13° | 0.27 dB | 0.041 Vpp | no (outputs) |
| typ | 5.4 | 1.43° | 0.10 dB | 0.927 V | 1.39° | 0.17 dB | 0.041 Vpp | no (outputs) |
| typ | 5.9 | 2.09° | 0.21 dB | 0.746 V | 1.43° | 0.14 dB | 0.038 Vpp | no (outputs) |
| slow_cold | 4.9 | 4.06° | 0.80 dB | 0.399 V | 4.05° | 0.80 dB | 0.026 Vpp | no |
| slow_cold | 5.4 | 3.68° | 0.86 dB | 0.305 V | 2.94° | 0.65 dB | 0.025 Vpp | no |
| slow_cold | 5.9 | 3.44° | 1.08 dB | 0.261 V | 2.61° | 0.60 dB | 0.024 Vpp | no |
| slow_hot | 4.9 | 3.84° | 0.76 dB | 0.362 V | 3.78° | 0.77 dB | 0.025 Vpp | no |
| slow_hot | 5.4 | 2.87° | 0.72 dB | 0.269 V | 2.62° | 0.61 dB | 0.025 Vpp | no |
| slow_hot | 5.9 | 2.45° | 0.95 dB | 0.227 V | 2.28° | 0.57 dB | 0.024 Vpp | no |
| fast_cold | 4.9 | 0.89° | 0.01 dB | 1.323 V | 1.03° | 0.13 dB | 0.061 Vpp | yes |
| fast_cold | 5.4 | 0.92° | 0.01 dB | 1.319 V | 0.56° | 0.18 dB | 0.062 Vpp | yes |
| fast_cold | 5.9 | 1.29° | 0.03 dB | 1.305 V | 0.88° | 0.19 dB | 0.059 Vpp | yes |

The figures of an unsettled point are those of its last window and are no figure of a row. On the
extracted core only fast_cold meets the corner rows; the core's phase nets carry a tenth of their
schematic swing, and the buffers cannot make 0.85 V from 25 mV at the slow corners.

**Where the amplitude goes.** Peak-to-peak swing along the chain at typ 5.4 GHz, 40-period design runs
of a deck that probes each node (not settled, so for the ratios only):

| core netlist | p | a0 | b0 | a0 / p | b0 / a0 | vdd mW |
|---|---|---|---|---|---|---|
| schematic | 0.547 V | 0.393 V | 0.373 V | 0.72 | 0.95 | 3.61 |
| schematic with the extracted totals as capacitors to vss (design experiment) | 0.366 V | 0.119 V | 0.076 V | 0.32 | 0.64 | |
| extracted | 0.302 V | 0.080 V | 0.046 V | 0.26 | 0.58 | 3.39 |
| schematic, link inverters, damping and link capacitors three times, input stage twice, wiring 1.6 times (design experiment) | 0.303 V | 0.141 V | 0.120 V | 0.46 | 0.85 | 7.58 |

At its centre frequency a link node passes about 2C/C_tot of its input, C being its link capacitor and
C_tot everything on the node: link A's 35 fF against about 97 fF on the schematic's a node gives 0.72,
and the extraction's 103 fF of wiring takes it to about a third. Scaling the core's devices and
capacitors by three recovers only part of it, because the wiring is fixed and the input stage then
carries three times the load, and it doubles the vdd power (the experiment's whole circuit took 17.0 mW
against the 14 mW limit). The core needs both a denser drawing (the cells alone put about 60 fF on an a
net, layout notes) and link capacitors that are large against what is left, with the buffer's power
brought down to pay for the core's.

### Crossing runs

`make crossings` (`signoff run benches/kq_crossings.toml -j 7`, 24 December 06:32, SIGNOFF PASS in
125 s), quad and startup at 5.9 GHz on the schematic, at the six corners inside the specification's
ranges that the locked corners leave out:

| corner | phase error | imbalance | swing | startup |
|---|---|---|---|---|
| sf, 1.2 V, 27 °C | 0.96° | 0.0004 dB | 1.232 V | 0.35 mV |
| fs, 1.2 V, 27 °C | 1.15° | 0.0002 dB | 1.204 V | 0.13 mV |
| ff, 1.08 V, 85 °C, bcs passives | 0.74° | 0.0014 dB | 1.074 V | 0.05 mV |
| ss, 1.32 V, −40 °C, wcs passives | 1.16° | 0.0005 dB | 1.373 V | 1.95 mV |
| ss, 1.08 V, −40 °C, bcs passives | 1.27° | 0.0118 dB | 0.947 V | 0.09 mV |
| ff, 1.32 V, −40 °C, wcs passives | 0.92° | 0.0004 dB | 1.389 V | 4.61 mV |

Every crossing settles and meets the specification's rows there; none needed a mend.

Rerun on the final circuit, with the four buffers on one bias line (`make crossings`, 24 Dec 18:56,
SIGNOFF PASS, spec in 271 s): sf 0.95°, fs 1.12°, ff 1.08 V 85 °C 0.74°, ss 1.32 V wcs 1.13°, ss 1.08 V bcs
1.23° (0.011 dB, 0.947 V), ff 1.32 V wcs 0.92°; imbalance at most 0.011 dB, swing at least 0.947 V,
start-up at most 4.61 mV. Every crossing still settles and meets the rows.

### Attempts on the rows still missed

The first attempt is the first cut, the second is the second cut as committed at 4b0d7dc, and the third
is this layout and the buffer experiments below.

**function_corners, phase_error, amplitude_imbalance, output_swing** (slow_cold 5.9 GHz and slow_hot
5.9 GHz unsettled on the schematic; every slow and typical point on the extracted core). Since the four
buffers share one bias line (phase_mismatch, attempt 3), slow_cold 5.4 GHz settles within 108 periods
and meets every row (0.303°, 0.038 dB, 1.008 V; sign-off run of 24 Dec 18:16); the other two still do not.

1. First cut: no quadrature at slow_cold, 41.7° at slow_hot 5.9 GHz, 5.41° at fast_cold 5.9 GHz
   (sign-off run of the first cut).
2. Second cut: the schematic settles and meets every row at nine of the twelve points (sign-off run,
   README); the three others do not settle within 108 periods.
3. Third: the drawn core's neighbours made equal (layout notes). On this layout fast_cold meets the rows
   on the extracted core (1.29° at 5.9 GHz, table above; the former layout was not run at fast_cold),
   and the slow and typical points stay unsettled and short of swing. Buffer experiments against the slow ring at slow_cold and slow_hot 5.9 GHz, each
   a design experiment of 108 periods:

   | change to kq_buffer | slow_cold 5.9 GHz | slow_hot 5.9 GHz |
   |---|---|---|
   | nmos gate bias resistors of stages 2 to 5 a quarter | step 1 89.88, 89.95, 89.85° over the windows, swing 0.82 V | step 1 still 0.027° to go; 5.4 GHz: met, 0.11°, 0.87 V |
   | the same and the pmos self-bias resistors halved | step 2 90.533, 90.528, 90.558° | |
   | pmos self-bias resistors halved only | settled, 0.45°, but 0.789 V | |
   | nmos gate bias resistors of stages 2 to 5 an eighth | step 4 still 0.40° to go | step 4 does not decay |
   | a quarter, and the bias filter's resistor halved | step 1 89.89, 89.95, 89.86° | step 1 still 0.029° to go |

   Every change that speeds the buffer's settling costs swing at slow_cold, where it has no margin
   (0.94 V settled), because the buffers make 0.9 V from link B's 0.2 Vpp. None was kept.

Analysis: the remaining points need either the buffer's low-frequency gain cut, which needs link B's
amplitude raised towards the plan's 0.5 Vpp, or quad's window moved to about 200 periods, which costs
about 90 CPU-minutes more than the budget holds. On the extracted core both the amplitude and the
settling are ten times worse, for the reason in "Where the amplitude goes".

**phase_mismatch.** Limit 0.7° (sigma, 30 seeds, typ 5.4 GHz).

1. First cut: 1.99° (sign-off run of the first cut).
2. Second cut, three-stage buffer: each buffer path's delay sigma 1.55 ps against its 0.15 ps share
   (buffer notes).
   Five-stage buffer (sign-off run of 24 Dec 14:18): 2.99°, of which the core's phase nets carried 0.38°
   and the buffers 2.78°. Not an attempt on the buffers' matching: the five stages were added for swing.
3. The four buffers' bias lines joined into one (buffer notes, "Shared bias for matching"): a draw of
   any buffer diode or kq_bias buffer mirror now moves the four paths alike. 1.53° in the design run
   (30 seeds, 20 minutes on four threads) and 1.53° in the sign-off run (core 0.36°, buffers 1.50°;
   section "Mismatch by block"). Taken, although it adds up to 0.067° of systematic error at the slow
   corners, where the error has the most margin. Longer stage-1 and stage-2 nmos on top of it gave 1.34°
   but 0.23° more systematic error at slow_cold and left 0.08 mW of the power row; not taken.

Analysis: what remains is each buffer stage's own draw, 0.73 ps per path by a sensitivity run of the
buffer alone: the pmos length of every stage (57% of the variance; the kit draws one length error per
instance and the pmos self-bias does not cancel drive strength) and the nmos thresholds of stages 1 and 2
(41% with the other nmos). The row leaves the buffers about 0.6°, six times less variance than now, and
the plan's 0.3° share 25 times less. Device area in five stages costs power the row does not leave
(13.68 of 14 mW), and longer devices load every node; the lever is fewer stages, which needs link B's
amplitude near the plan's 0.5 Vpp (link_b_amplitude in `signoff/pending`).

### Mismatch by block

The sign-off run's 30 fixed seeds (typ, 5.4 GHz) print the signed I/Q error both at the outputs and at
link B's nodes b0 to b3, so each seed gives the core's share and the buffers' share of one draw. Read from
the 30 post logs of that run (24 Dec 18:16, `build/signoff/kudu_quad/spec/quad/typ_freq_ghz_5.4_sample_*`):

| read at | mean | sigma (30 seeds) | share in the plan |
|---|---|---|---|
| outputs (the row's figure) | 0.82° | 1.53° | 0.7° in all |
| core's phase nets b0 to b3 (link A, link B, damping, capacitors, input stage) | 0.94° | 0.36° | 0.43° (RSS of 0.35, 0.2, 0.1, 0.1, 0.05) |
| buffers, outputs minus core for each seed | −0.12° | 1.50° | 0.3° |

With separate bias lines (sign-off run of 24 Dec 14:18) the same read gave 2.99°, 0.38° and 2.78°, with the
two shares correlated by 0.47; with the joined line they correlate by −0.05. The core meets its share; the
buffers take five times theirs. The buffer alone (three-stage version,
30 seeds, buffer notes "Mismatch") gave a delay sigma of 1.55 ps per path against 0.15 ps, which is about
3.0° of I/Q error at 5.4 GHz, the same order as the 2.78° read here on five stages. Every buffer stage
draws its threshold and length alone, and each stage's delay follows its own current at 17 ps per unit of
ln(I); a lower delay spread needs fewer stages, which needs link B's amplitude.

### CPU

The plan holds the whole CI run to about 150 CPU-minutes, so that it ends well inside 120 minutes on a
machine of 2 cores. Run by run, from the sign-off run of `.ci/run` on a clean clone (8 cores; each time is
the wall time of one ngspice run on one thread, from its run folder's files, with eight sharing the
machine; CI printed 96.4 CPU-minutes for the whole of `signoff run signoff/kudu_quad.toml` and
0.6 CPU-minutes for `signoff/kq_core.toml`, and the whole of `.ci/run` took 833 s of wall time):

| runs | count | each | sum | plan |
|---|---|---|---|---|
| quad, 4 corners × 3 frequencies and 30 mismatch samples, schematic | 42 | 95.7 s mean, 82 to 112 s | 67.0 min | 63 min at 90 s each, with the corners on the extracted core |
| startup | 12 | 19.8 s mean | 4.0 min | 16 min for the four short benches |
| idle | 12 | 26.8 s mean | 5.3 min | |
| noise | 12 | 47.5 s mean | 9.5 min | |
| isolation | 12 | 27.4 s mean | 5.5 min | |
| fault no_damping (idle) | 12 | 24.2 s mean | 4.8 min | 20 min for every fault |
| kq_core: DRC, LVS, extraction, both rows, its fault | | | 0.6 min (CI's figure) | 8 min with the flow |
| decoder flow (command bench; OpenROAD uses several threads) | 1 | 37 s wall | about 1 to 2 min | |
| the flow again in `make test`, before the sign-off | 1 | | about 1 to 2 min (outside the sign-off's CPU-minutes) | |
| model, 12 points, two whole-circuit runs each (design run, 24 Dec 10:38, eight sharing the machine) | 12 | 250 to 290 s a point | about 54 min | 36 min |
| faults link_cap_half (quad at typ 5.4 GHz) and decoder_extra_segment (logic bench) | 2 | about 100 s and 2 s | about 2 min | |

About 100 CPU-minutes with the flow before the model, and about 155 with it by that count. The sign-off
run of the commit before the shared buffer bias (`.ci/run` on a clean clone, 24 Dec 14:18) printed 146.2
CPU-minutes for the whole generator with the model (its model bench points took 204 to 228 s each) and
0.7 for the drawn core, in 1324 s of wall time. The sign-off run of the final circuit (24 Dec 18:16,
nothing else running) printed 194.4 and 0.8 CPU-minutes in 1756 s: quad runs took 139 s mean (122 to
157 s), model bench points 256 to 282 s, startup 30 s, idle 36 s, noise 67 s and isolation 38 s, each
30 to 50% longer than at 14:18, isolation and noise as much as quad. Run on
the same machine two at a time (24 Dec 18:50), quad at typ 5.4 GHz took 107.3 s on the circuit before
the change and 107.5 s on the final circuit: the rise is the machine's speed with eight runs sharing
it, not the circuit. At 14:18 the run was inside the plan's 150
CPU-minutes with little margin; at 18:16 it was 30% over it, and a quad run is above its 90 s target
either way (`signoff/pending`, quad_cpu_time). On a machine of 2 cores, with no eight-way sharing, the
runs' times at two sharing (107 s a quad run) put the whole generator at about 150 CPU-minutes, about 75
minutes of wall time. The model's runs cost more than quad's because each saves the
channel currents of 128 transistors and the currents of 32 capacitors; its second run exists only to
give the output admittances and the buffers' slopes. One settled quad run on the extracted core at
slow_cold was asked for by the plan (R2-3): none settled there; the unsettled runs took 299 to 307 s at
slow_cold and 299 to 324 s over all twelve points (design run with seven sharing the machine, 24 Dec
06:21), about 2.7 times a schematic run under the same load (116 s mean in the first sign-off run of this cut, which shared the machine alike) and 3.4 times the 90 s target. The corner rows
on the extracted core would add about 40 CPU-minutes on top of the schematic's quad runs, and the model's
24 runs at the schematic's 96 s about 38 more, so the budget does not hold both as the benches stand (quad_cpu_time in `signoff/pending`).

quad runs at its maximum step of a period/104 nearly all the time (11,240 points for 108 periods). A
coarser step was tried in design runs at 5.4 GHz (four corners at once, each with four runs sharing the
machine, 24 Dec 07:25), against the sign-off run's figures at period/104:

| step | typ | slow_hot | fast_cold | slow_cold | phase error moved by |
|---|---|---|---|---|---|
| period/104 (sign-off run) | 101 s, 1.0717° | 100 s, 0.0266° | 102 s, 0.8235° | 102 s, not settled | |
| period/64 | 60 s, 1.0761° | 62 s, 0.0447° | 116 s, 0.8123° | 61 s, not settled | up to 0.018° |
| period/48 | 86 s, 1.0772° | 48 s, 0.0677° | 118 s, 0.8071° | 52 s, not settled | up to 0.041° |

At fast_cold the simulator's own error control sets the step, so the coarser bound saves nothing there;
elsewhere period/64 saves about 40 s a run and moves the figures by up to 0.018°, the size of the
settling floor. It was not adopted in this cut, because the budget's settling share is 0.02° in all.

### The planted faults

- **no_damping** (`tests/faults/no_damping.patch`, row stability_idle): not caught. In the fault's run of
  the sign-off the idle ripple without the damping inverters is 0.0040 to 0.093 mV at the twelve points,
  against 0.0013 to 0.058 mV with them: the links are stable without their damping. The cause is in the
  core notes, failures 7 and 8: the link inverter's pmos self-bias resistor, halved to 15.6 kOhm to stop
  link B ringing at the slow corners, loads each link node enough to hold the common-mode loop below unity
  gain. The fault stays, listed in `signoff/pending` as a miss.

  The damping does not move the corner rows either. quad on a copy with the fault's patch (design runs,
  schematic, 24 Dec 07:40, eight sharing the machine):

  | corner | GHz | phase error without damping | with (sign-off run) |
  |---|---|---|---|
  | typ | 4.9 | 1.07° | 1.12° |
  | typ | 5.9 | 1.09° | 1.07° |
  | slow_cold | 4.9 | 0.87° | 0.71° |
  | slow_hot | 4.9 | 0.74° | 0.58° |
  | fast_cold | 4.9 | 0.33° | 0.16° |
  | fast_cold | 5.9 | 0.46° | 1.10° |

  slow_cold and slow_hot at 5.9 GHz do not settle either way; 5.4 GHz was not run. So, at the points run, the damping inverters cost about 0.2 mW (vdd 3.43 against 3.23 mW at typ 4.9 GHz, 3.73 against 3.54 mW at 5.9 GHz)
  and, on the drawn core, 11 fF of wiring on each phase net (layout notes) for no row that they hold in
  this cut. Whether to keep them is a choice for the next sizing of the core: without them the links
  rely on the self-bias resistors' loading for their common-mode stability, which is what made the fault
  invisible.
- **dummy_on_b3** (`tests/faults/dummy_on_b3.patch`, kq_core's phase_net_balance): caught, 49.8% against
  the 2% limit (layout notes).

### The real-number model on the second cut

**Runs.** Design run of the model bench at the twelve points of the row (`signoff sim
signoff/kudu_quad.toml model --corner typ,slow_cold,slow_hot,fast_cold --at freq_ghz=4.9,5.4,5.9 -j 8`,
24 Dec 10:38, eight sharing the machine), signed steps of the outputs and of the core:

| corner | GHz | transistors | model | phase_diff_deg | core | load fit | buffer AM-to-PM | bench time |
|---|---|---|---|---|---|---|---|---|
| typ | 4.9 | 1.121° | 1.155° | 0.034 | 0.050 | 8.0% | 2.33°/dB | 279 s |
| typ | 5.4 | 1.072° | 1.078° | 0.006 | 0.035 | 8.0% | 2.36°/dB | 281 s |
| typ | 5.9 | 1.075° | 1.075° | 0.000 | 0.032 | 8.2% | 2.32°/dB | 290 s |
| slow_cold | 4.9 | 0.711° | 0.496° | 0.216 | 0.145 | 10.0% | 1.76°/dB | 286 s |
| slow_cold | 5.4, 5.9 | not settled | | no figure | | 10.2, 10.4% | 1.63, 1.53°/dB | |
| slow_hot | 4.9 | 0.584° | 0.395° | 0.190 | 0.137 | 9.8% | 1.42°/dB | 265 s |
| slow_hot | 5.4 | 0.027° | 0.146° | 0.160 | 0.122 | 9.9% | 1.26°/dB | 286 s |
| slow_hot | 5.9 | not settled | | no figure | | 10.2% | 1.11°/dB | |
| fast_cold | 4.9 | 0.163° | 0.238° | 0.077 | 0.011 | 6.4% | 2.76°/dB | 258 s |
| fast_cold | 5.4 | 0.824° | 0.926° | 0.103 | 0.027 | 6.4% | 2.90°/dB | 259 s |
| fast_cold | 5.9 | 1.101° | 1.220° | 0.119 | 0.036 | 6.5% | 2.98°/dB | 250 s |

The slow corners carry the largest load-fit residual and the largest difference at the core, 0.12 to
0.15°; the buffers' AM-to-PM adds to it at the outputs. At the three points where quad finds the
transistors unsettled, the model bench stops with them (`signoff/pending`, model_agreement). The same
bench at typical and 5.4 GHz alone, run first, gave 0.0058° (24 Dec 09:28).

**The model-moving fault.** A planted circuit fault must move the model's figure and the transistors'
alike and be caught by a row where the circuit passes without it. Design runs of the model bench at typ
5.4 GHz on patched copies (24 Dec, 09:50 to 10:20), signed steps 1 to 4 and the phase error:

| copy | transistors | model | phase_diff_deg | caught at typ 5.4 GHz |
|---|---|---|---|---|
| none (above) | 91.07, 88.93, 91.07, 88.93; 1.07° | 1.08° | 0.006 | |
| capacitor 1 of both links 9% small (length cw/2.2) | 91.01, 89.85, 90.23, 88.90; 1.10° | 1.11° | 0.017 | no: the steps move by up to 0.92° but the largest error stays |
| link B drawn at link A's capacitor size | 0.64° | 0.70° | 0.066 | no: the error falls |
| link A drawn at link B's capacitor size | 0.20° | 0.28° | 0.084 | no: the error falls |
| capacitor 1 of both links half size (length cw/4) | 6.60° | 6.63° | 0.060 | yes |

The last is the planted fault (`tests/faults/link_cap_half.patch`). The phase_error row still holds
points that do not settle without any fault, so a fault judged there would fail without it too; the
fault is judged on phase_error_typ, the specification's 1.5° limit at typical and 5.4 GHz alone, a row
of the project's configuration that the clean circuit meets (1.07°) and that shares quad's run there.
The two falling errors show that the stagger of the two links is not centred at typical 5.4 GHz; they
were not pursued in this cut.

**Held figure: the band at typical.** `make model-sweep` runs the model bench at one frequency inside
each of the eight band codes at typical (4.935, 5.042, 5.185, 5.328, 5.471, 5.614, 5.757 and 5.864 GHz;
16 whole-circuit runs, 24 Dec 10:52), then the model every 10 MHz over each code's band with that code's
parameters, 113 points from 4900 to 5900 MHz (`scripts/kq_model_sweep.tcl`). At its eight runs the bench
agreed within 0.003 to 0.037°. The model gives at most 1.18° of phase error, at 5113 MHz, the top of code
1, and at most 0.089 dB of core imbalance, at 4970 MHz; each code's error rises by about 0.1° from its
lowest frequency to its highest. Between its runs the model holds gm, the lag as a delay, and each
admittance as a conductance and a capacitance, so the sweep is the model's figure, not the
transistors'.

(The plot `doc/plots/model_sweep_typ.png` now shows the third cut's run.)

**Buffer paths at the model's own node amplitude.** The first model read each buffer path's line at
the transistors' node amplitude. The model's own node amplitude is 0.05 to 0.11 dB off it (the load
fit's residual, printed by the model for each set), and through the path's AM-to-PM of 1.3 to 3.0°/dB
that miss came back as phase at the outputs: the difference at the outputs exceeded the core's by up to
0.07° at the slow corners and at fast_cold. Now each path takes its measured phase and amplitude at the
node amplitude of the model's own solution of that run, so that the outputs' difference equals the
core's. The model rerun on the parameter files of the twelve-point run above (24 Dec 15:40, the same
parameters and transistors' figures): phase_diff_deg at most 0.145° (slow_cold 4.9 GHz, against
0.216°), 0.137° at slow_hot 4.9 GHz, 0.122° at slow_hot 5.4 GHz, 0.011 to 0.036° at fast_cold, and 0.032
to 0.050° at typ, where the old reading was 0.0004 to 0.034° because the two errors happened to cancel
there. The sign-off run of the final circuit (shared buffer bias, 24 Dec 18:16) gave at most 0.145°
(slow_cold 4.9 GHz), 0.133° at slow_cold 5.4 GHz, which now settles, 0.136 and 0.122° at slow_hot 4.9 and
5.4 GHz, 0.011 to 0.036° at fast_cold and 0.032 to 0.050° at typ, each equal to the core's difference;
no figure at slow_cold and slow_hot 5.9 GHz, where the transistors do not settle.

**Held figure: phase against LO amplitude.** `make model-lo-amplitude` runs the model bench at 0.28,
0.34, 0.4, 0.48 and 0.56 V peak-to-peak per side at the LO source (about −3, −1.4, 0, +1.6 and +2.9 dB
at the pins) at one settled point of each corner: typ 5.4 GHz, slow_cold 4.9 GHz, slow_hot 5.4 GHz and
fast_cold 5.9 GHz (20 points, 40 whole-circuit runs). The model is made of the 0.28, 0.4 and 0.56 V sets
(`scripts/kq_model_merge.tcl`); the 0.34 and 0.48 V runs are checks, whose parameters the model does not
read. A fit run whose transistors do not settle is left out of the model. `scripts/kq_model_lo_amplitude.tcl`
compares the model with the transistors at every run, compares the 0.4 V set alone beside it, and sweeps
the model in 0.25 dB steps over the fit runs' range. Run on the final circuit (the four buffers on one
bias line) with `make model-lo-amplitude LO_JOBS=3` (24 Dec 17:01 to 17:54, 126 to 226 s per whole-circuit
run while a CI run shared the machine); an earlier run of the same commands on the circuit with separate
buffer bias lines (15:22 to 16:05) gave the same picture within 0.05° at typ and fast_cold:

| corner, GHz | LO, Vpp per side open-circuit | role | transistors | model | phase_diff_deg | 0.4 V set alone |
|---|---|---|---|---|---|---|
| typ 5.4 | 0.28 | fit | 1.043° | 1.073° | 0.030 | 0.102 |
| | 0.34 | check | 1.058° | 1.083° | 0.026 | 0.063 |
| | 0.4 | fit | 1.066° | 1.100° | 0.035 | 0.035 |
| | 0.48 | check | 1.072° | 1.088° | 0.016 | 0.008 |
| | 0.56 | fit | 1.054° | 1.101° | 0.047 | 0.007 |
| slow_cold 4.9 | 0.28 | fit | 0.517° | 0.382° | 0.135 | 0.208 |
| | 0.34 | check | 0.625° | 0.512° | 0.114 | 0.041 |
| | 0.4 | fit | 0.760° | 0.616° | 0.145 | 0.145 |
| | 0.48 | check | 0.975° | 0.853° | 0.124 | 0.414 |
| | 0.56 | fit | 1.202° | 1.036° | 0.167 | 0.687 |
| slow_hot 5.4 | 0.28, 0.34 | fit, check | not settled | | no figure | |
| | 0.4 | fit | 0.094° | 0.046° | 0.122 | 0.122 |
| | 0.48 | check | 0.229° | 0.134° | 0.096 | 0.315 |
| | 0.56 | fit | 0.393° | 0.259° | 0.134 | 0.529 |
| fast_cold 5.9 | 0.28 | fit | 1.715° | 1.754° | 0.039 | 0.582 |
| | 0.34 | check | 1.422° | 1.430° | 0.008 | 0.289 |
| | 0.4 | fit | 1.096° | 1.133° | 0.037 | 0.036 |
| | 0.48 | check | 0.681° | 0.730° | 0.050 | 0.452 |
| | 0.56 | fit | 0.343° | 0.346° | 0.003 | 0.790 |

At its checks the model of three sets agrees within 0.124°, where the 0.4 V set alone misses by up to
0.452°: the inverters' gm,eff and the input stage's gain move with the amplitude, and the phase error
follows them. What the LO amplitude does to the circuit:

- At typ 5.4 GHz the phase error stays within 1.043 to 1.072° (transistors) over −3 to +2.9 dB.
- At fast_cold 5.9 GHz it falls from 1.72° at −3 dB to 0.34° at +2.9 dB, about −0.23°/dB: the
  specification's 1.5° is exceeded below about −1.75 dB (model sweep: 1.55° at −2.0 dB, 1.50° at
  −1.75 dB). Over the same range the model's core error falls from 0.94° to 0.07° and the core's
  imbalance from 0.30 to 0.13 dB, and the buffers' AM-to-PM of about 3°/dB at fast_cold turns the
  imbalance into the rest of the outputs' error.
- At slow_cold 4.9 GHz it rises from 0.52° at −3 dB to 1.20° at +2.9 dB; at slow_hot 5.4 GHz from
  0.09° at 0 dB to 0.39° at +2.9 dB. There the buffers take part of the core's error away (the model's
  core: 1.00 to 2.01° at slow_cold, 0.41 to 0.82° at slow_hot). At slow_hot −3 and −1.4 dB the
  transistors do not settle within quad's 108 periods: the same slow settling as at the two points of
  `signoff/pending`, worse with less drive. (With separate buffer bias lines slow_cold did not settle at
  −3 dB either.)

The LO sine at 0.4 Vpp per side open-circuit is where the specification holds the circuit; a user whose
LO may fall 2 dB below it should expect more than 1.5° at the fast corner.

(The plot `doc/plots/model_lo_amplitude.png` now shows the third cut's run.)

### Design failures of the second cut

The blocks' own failures are in their notes (core notes "Design failures", buffer notes "Design
failures", layout notes "Design failures"). Those of the whole generator:

- **Outputs measured before they settled.** Cause: the first cut's quad measured after 100 periods with
  one window; at typ 5.4 GHz the outputs read 0.77° there and 0.08° after 300 periods. Fix: three
  windows with a remainder check (C1 of the design review).
- **A core that works only on the schematic.** Cause: the core was sized without its wiring, and the
  drawn core puts 103 fF on each a net and 68 fF on each b net against link capacitors of 35 and 51.5 fF,
  so its nodes pass a tenth of their schematic swing (above). Not fixed: it needs new cells and larger
  link capacitors, with the power moved from the buffers to the core.
- **Equal totals, unequal neighbours.** Cause: the balance row summed each phase net's capacitance, and
  the layout gave a1-a2 three times the coupling of a3-a0. Fix: shields between the phase lines, a
  circulant capacitor square and a row on the couplings (layout notes).
- **A settling fix that costs swing.** Cause: faster gate bias in the buffer lowers its gain at slow_cold,
  where it has no margin. Not fixed (attempt 3 above).
- **A model that ran on after its LO stopped.** Cause: the model set its lock at a zero crossing and never
  cleared it, and drove its outputs with the parameters of another band code. Fix: an LO that stops for
  two periods unlocks it, and the outputs stay at vss unless the parameters are those of the code on the
  pins.
- **A model whose buffer term turned its own node error into phase.** Cause: each buffer path's line was
  read at the transistors' node amplitude, which the model misses by 0.05 to 0.11 dB, and the path's
  AM-to-PM of up to 3°/dB made that miss into up to 0.07° at the outputs. Fix: each path takes its measured
  values at the model's own solved amplitude of its run (model_agreement 0.216 to 0.145°).
- **A test of the LO-amplitude sets that asked for a property the model need not have.** Cause: the test
  expected the phase error between two sets to lie between the two sets' own errors; link A and link B
  are read at different amplitudes, so the mix can fall outside (0.649° against 0.662 and 0.680°). Fix:
  the test checks that the solution is a fixed point, by a set written from its amplitudes by hand.
- **An LO-amplitude range flag that failed at its own end sets.** Cause: the model measures its LO from
  sampled extremes, 1e-5 below the set's amplitude, and the flag compared exactly. Fix: 0.1% allowance.
- **A mismatch change held back by a rule drawn too tight.** Cause: the buffer matching attempt was run
  under "no figure of the whole circuit gets worse", and the joined bias line, which halves the mismatch
  row, adds up to 0.067° at the slow corners where the margin is largest. Fix: weighed as the product's
  figure and taken (buffer notes, "Shared bias for matching").
- **A model test that expected the wrong physics.** Cause: the test made one link B capacitor 10% large
  in two ideal links and expected a phase error; fed with exact quadrature, an InC node's response to its
  own capacitor is a real ratio, so only its amplitude moves. Fix: the test now expects the amplitude
  (0.18 dB) and no phase from link B, and a phase error (0.68°) from the same error on link A.

## First cut

The first cut's sizing record (isolated gm_eff bench, supply-fraction limits, and the loaded estimate
that chose its link capacitors) was replaced by the runs above and by the block notes. Its design failures, kept for the
record:

- **Input stage without gain at slow_cold.** Cause: a plain self-biased inverter at ss, 1.08 V and -40 C
  sits at a trip point near both thresholds; the input stage gave 0.09 V into link A from 0.2 V (design run
  at slow_cold 4.9 GHz). Fix: split gates with a mirrored nmos current, as in the links; the same run then
  gave 0.27 V.
- **Link nodes too small at typical.** Cause: the first limit current (about 30 uA, from 70 squares of
  rppd) and 2.4/4.8 um inverters left link B's outputs at 0.075 V. Fix: limit current about 95 uA,
  inverters 3.6/7.2 um and a larger input stage; link B's outputs then carried 0.19 V at typical.
- **Power figure multiplied by a waveform.** Cause: the deck named the supply `vdd`, which in ngspice's
  control language is also the node vector v(vdd), so the power came out as a vector. Fix: the supply
  voltage goes to the control block as `vsupply`.
- **Two buffer fixes that did not work.** A buffer whose stages after the first are DC-coupled latched
  at a rail (the first stage's trip point is not the next one's), and a split-gate buffer with a mirrored
  current per stage gave 8.7 deg at typical and still no swing at slow_hot. The second cut's buffer is
  split-gate with one diode per buffer and AC-coupled gates (buffer notes).
- **Noise figure of an unknown vector.** Cause: vectors made before an analysis belong to that analysis'
  plot and vanish after the next one. Fix: carry numbers between analyses in control variables.
