# kudu-quad datasheet

Quadrature LO generator for the low-IF receiver of a 5 GHz WLAN radio. IHP SG13G2, sg13_lv MOS, 1.2 V.

This is the datasheet of the third cut. It is a user guide: what the block does, how to connect it, and
what it has been shown to do, with the run behind every figure. Where a figure is missing or missed, it
says so; the list of open items is `signoff/pending`. Every figure of this cut is on the schematic with
estimated wire loads at the drawn core's budget (`circuits/kq_wires.spice` in kq_top: 20 fF on each of
a0 to b3, 30 fF on p and n). On the drawn core's extraction the output swing fails at both slow corners
and at typical 5.9 GHz ("Limits of this cut").

## What it is

kudu-quad takes a differential LO of 4.9 to 5.9 GHz and drives four phases, I+, Q+, I− and Q−, each
lagging the one before by 90°, onto the gates of a quadrature passive mixer. It is an inverter-based InC
polyphase filter: a two-link RC polyphase filter whose resistors are CMOS inverters, designed by their
effective transconductance (*A polyphase filter based on CMOS inverters*, Tillman and Sjöland, Sections 2
and 3). A 3-bit band code scales the inverters' transconductance with frequency. Its main figure is the
quadrature phase error, because the receiver's image rejection follows IRR = 4/(ε² + θ²).

```
            cap_cmim                  kq_core (drawn)                            kq_buffer,
 lo_p ──||──►[INV]─ p ─┐    ┌───────────────┐      ┌───────────────┐      ┌─[BUF]──► out_i_p  (b0)
 lo_n ──||──►[INV]─ n ─┴──► │  InC link A   │ ───► │  InC link B   │ ───► ├─[BUF]──► out_q_p  (b1)
           kq_input         │ 4 inv + 4 C   │      │ 4 inv + 4 C   │      ├─[BUF]──► out_i_n  (b2)
               ▲            │ + band bank   │      │ + band bank   │      └─[BUF]──► out_q_n  (b3)
               │            └──▲────────▲───┘      └──▲────────▲───┘     2 stages each,  ▲
               │    kq_wires on p, n, a0 to a3 and b0 to b3 (estimated)             vdd_buf │
 kq_bias ──────┴───────────────┴─limits │   ──────────┴─limits │          one bias line ─┘
 band[2:0] ──► kq_band_decoder ─────────┴── en[7:1], en_b[7:1] ┴
```

| block | function |
|---|---|
| kq_bias | a reference flat over the corners (an HBT delta-VBE current and an nmos VGS current, each over rppd), mirrored by cascoded unit fingers to every stage; each line within 0.914 to 1.035 of typical at the four corners |
| kq_input | two split-gate inverters, AC-coupled from the LO pins |
| kq_core | InC links A and B, each four split-gate inverters with footer and header limits, seven band segments and four link capacitors (71.5 and 89.1 fF at typical); no damping cells; drawn in Magic |
| kq_band_decoder | 3-bit band code to seven thermometer lines and their complements, kit standard cells |
| kq_buffer | four buffers, two AC-coupled split-gate stages each, on one bias line, from their own supply pin |
| kq_wires | the estimated wire loads of the phase nets, in kq_top beside kq_core, until the drawn core meets the same budget |

## Pins

| pin | type | direction | lowest | highest | description |
|---|---|---|---|---|---|
| lo_p, lo_n | signal | input | AC-coupled | AC-coupled | differential LO, a sine of 0.4 Vpp per side open-circuit (0.2 V peak), each side behind 50 ohm (a 100 ohm differential source); a square wave of the same peak-to-peak, or a generator set to 0.4 Vpp into 50 ohm, carries more fundamental and fails the phase-error row at slow_cold 4.9 GHz |
| band0, band1, band2 | digital | input | 0 V | vdd | static band code from the band table, CMOS levels |
| out_i_p, out_q_p, out_i_n, out_q_n | signal | output | 0 V | vdd_buf | the four phases in lagging order; each drives one sg13_lv nmos gate (W 40 µm, L 0.13 µm) and 20 fF |
| vdd | power | | 1.08 V | 1.32 V | bias, input stage, links and decoder |
| vdd_buf | power | | 1.08 V | 1.32 V | the four output buffers, at the same voltage as vdd |
| vss | ground | | 0 V | 0 V | |

Default conditions: tt, 1.2 V, 27 °C, 5.4 GHz, band code 4. The corners are typ (tt, 1.2 V, 27 °C),
slow_cold (ss, 1.08 V, −40 °C, worst-case passives), slow_hot (ss, 1.08 V, 85 °C, worst-case passives)
and fast_cold (ff, 1.32 V, −40 °C, best-case passives).

## Band table

One table, `data/kq_band_table.spice`, in whole MHz, read by the benches, the measurement scripts and the
SystemVerilog package alike: take mhz = round(1000·f_GHz) and the highest code whose lowest frequency is
at most mhz. A frequency outside 4900 to 5900 MHz is an error. The same code serves every corner.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| lowest frequency, MHz | 4900 | 4971 | 5114 | 5257 | 5400 | 5543 | 5686 | 5829 |

## Performance

"Sign-off run" is `signoff run signoff/kudu_quad.toml` on a clean clone of 99dc89b, 25 Dec 05:20 (last
line SIGNOFF PASS), whose circuits and benches this commit keeps unchanged but for comments, and its
configuration but for the fault q_outputs_swapped; `.ci/run` reruns it and leaves its tables in
`build/signoff/kudu_quad/spec/`. "Design run" is a run of the same benches made outside CI. The figure is
the worst over the corners and test frequencies (4.9, 5.4 and 5.9 GHz). "Schematic with wire loads" is
the transistor schematic with `circuits/kq_wires.spice` in kq_top. Every run with the LO running drives
it as a sine of 0.4 Vpp per side open-circuit, each side behind 50 ohm.

| row | limit | figure | where | from | run | status |
|---|---|---|---|---|---|---|
| function, typical | order I+, Q+, I−, Q− | met | typ, 5.4 GHz | schematic with wire loads | sign-off run | met |
| function, every corner | order | met at all twelve points | | schematic with wire loads | sign-off run | met |
| systematic phase error | ≤ 1.5° | 1.162° (core at most 0.469°) | slow_cold, 4.9 GHz | schematic with wire loads | sign-off run | met |
| phase error from mismatch, sigma | ≤ 0.7° | 0.645° (core 0.200°, buffers 0.590°) | typ, 5.4 GHz, 30 seeds | schematic with wire loads | sign-off run | met |
| amplitude imbalance | ≤ 0.5 dB | 0.095 dB | slow_hot, 5.9 GHz | schematic with wire loads | sign-off run | met |
| output swing | ≥ 0.85 Vpp | 0.879 V | slow_hot, 5.9 GHz | schematic with wire loads | sign-off run | met |
| the rows above on the extracted core | as above | output swing fails at both slow corners and at typical 5.9 GHz; phase error and imbalance hold | | kq_top with kq_core's extraction, without kq_wires | run outside CI ("Limits of this cut") | open |
| start-up, 20 ns after a 1 µs ramp | ≤ 60 mV | 3.12 mV | slow_hot, 4.9 GHz | schematic with wire loads | sign-off run | met |
| idle ripple (stability) | ≤ 10 mVpp | 0.011 mV | slow_cold, 5.9 GHz | schematic with wire loads | sign-off run | met |
| supply power | ≤ 14 mW | 13.29 mW (vdd 7.78, vdd_buf 5.50) | typ, 5.4 GHz | schematic with wire loads | sign-off run | met |
| model against transistors (largest difference of the four signed steps) | ≤ 0.3° | 0.048° | slow_hot, 5.9 GHz | model against schematic with wire loads | sign-off run | met |
| logic bench | 0 failures | 0 of 46 checks, with the decoder's RTL and its gate netlist | typ | model in Icarus | sign-off run | met |
| reset test | 0 unknown outputs | 0 | typ | model in Icarus | sign-off run | met |
| decoder flow: setup slack | ≥ 0 ns | 1.307 ns | slow Liberty, 5% derate | routed decoder | sign-off run | met |
| decoder flow: hold slack | ≥ 0 ns | 3.136 ns | fast Liberty, 5% derate | routed decoder | sign-off run | met |
| decoder flow: route violations | 0 | 0 | | routed decoder | sign-off run | met |
| added phase-noise floor at 10 MHz (stretch), at the core node b0 before the buffers, L = S/(2A²) | ≤ −150 dBc/Hz | −160.3 dBc/Hz, an estimate from .noise at the operating point, not a periodic noise analysis | slow_hot, 4.9 GHz | schematic with wire loads | sign-off run | met |
| reverse isolation, output to input (stretch) | ≥ 30 dB | 75.7 dB | typ, 5.9 GHz | schematic with wire loads | sign-off run | met |

The phase-noise row leaves out the buffers' noise, and its L = S/(2A²) is 3 dB below the usual L = S/A²
for additive noise of one-sided density S on a carrier of peak amplitude A. At the outputs the estimate
has no margin to the −150 dBc/Hz stretch limit at slow_hot 4.9 GHz. The row is a stretch row and gates
nothing.

Over the twelve points the power is 9.41 to 17.35 mW, the most at fast_cold (1.32 V); the specification
sets its limit at typical. The drawn core alone (`signoff run signoff/kq_core.toml`, same clone and time)
is DRC clean and matches its schematic, but its two balance rows are missed (3.34% and 2.19% against 2%):
it is the second cut's floorplan at the third cut's sizes, to be redrawn for the phase nets.

At the six crossing corners (sf and fs at 1.2 V and 27 °C; ff at 1.08 V and 85 °C with best-case
passives; ss at 1.32 V and −40 °C with worst-case passives; ss with best-case and ff with worst-case
passives), quad and startup at 5.9 GHz on the schematic with wire loads all settle and meet the rows:
phase error 0.356 to 0.834°, imbalance at most 0.034 dB, swing at least 0.979 V, start-up at most
3.20 mV (`make crossings`, 25 Dec 04:11 on the same circuits, design notes "Crossing runs").

## Curves

Phase error and amplitude imbalance against frequency at every corner, outputs and the core's phase nets
b0 to b3, schematic with wire loads, from the sign-off run's records (`make plots`, which runs
`scripts/kq_plots.tcl` with gnuplot). Every point settled; a point that quad refused as not settled would
be left out and named under the plot.

![phase error](plots/phase_error.png)

![amplitude imbalance](plots/amplitude_imbalance.png)

The outputs and the core's phase nets at typical and 5.4 GHz over the last three LO periods of the
sign-off run's 108:

![waveforms](plots/waveforms_typ_5g4.png)

The drawn core as it stands, the second cut's floorplan at the third cut's sizes, 276.5 µm × 204.0 µm,
link A at the bottom, link B upside down at the top, the capacitor arrays and the phase lines between them (`make layout-png`, `layout/kq_render.py`):

![kq_core layout](kq_core_layout.png)

The real-number model over the whole band at typical, every 10 MHz, with each band code's parameters
from a model bench run inside that code (`make model-sweep`, 25 Dec 05:49, on the circuits of the
sign-off run): 0.326 to 0.664° of phase error (the most at 5828 MHz), at most 0.014 dB of output
imbalance and 0.026 dB of core imbalance. This curve is the model's, not the transistors'; at its eight
runs the model bench agreed with the transistors within 0.016 to 0.017°.

![model sweep](plots/model_sweep_typ.png)

Phase error against the LO amplitude at the pins, −3 to +3 dB around what the 0.4 Vpp open-circuit sine
gives there, at one point of each corner (`make model-lo-amplitude`, 25 Dec 05:54 to 06:11, on the
circuits of the sign-off run; design notes "The real-number model"). Lines: the model made of the model
bench's sets at 0.28, 0.4 and 0.56 Vpp per side open-circuit; dots: the transistors at all five LO
levels, two of which the model did not read (it agreed there within 0.141°). At slow_cold and 4.9 GHz the
phase error rises from 0.63° at −3.2 dB to 1.75° at +3.0 dB and passes 1.5° at about +1.7 dB; at typical
5.4 GHz it rises from 0.16 to 0.71°; at fast_cold 5.9 GHz it falls from 0.85° at −3.1 dB to 0.04° at
+1.6 dB. Every run settled.

![phase against LO amplitude](plots/model_lo_amplitude.png)

## Using it

- Drive lo_p and lo_n with a sine of 0.4 Vpp per side open-circuit (0.2 V peak), each side behind
  50 ohm (a 100 ohm differential source); the pins are AC-coupled inside and need no DC level. A
  square-wave LO of the same peak-to-peak, or a generator set to 0.4 Vpp into 50 ohm (0.8 Vpp
  open-circuit), carries more fundamental and fails the phase-error row at slow_cold 4.9 GHz.
- Set band[2:0] from the band table for the LO frequency. The pins are static; the decoder is kit logic
  on vdd.
- Give vdd_buf the same voltage as vdd. It carries 5.50 of the 13.29 mW at typical and 5.4 GHz (sign-off
  run).
- Hold the LO near that sine: the phase error grows with the LO's fundamental at the slow, cold corner
  and passes 1.5° about 1.7 dB above it there (curve above), and a square wave of the same
  peak-to-peak carries up to 2.1 dB (4/π) more fundamental than the sine; from −3 to +1.6 dB the four
  points run stay within 1.5°.
- Allow about 110 LO periods after the LO starts before the phases are used: on the schematic with wire
  loads the outputs settle to within 0.002° of their final steps by 108 periods at every corner, but not
  by 84 at slow_hot and 5.9 GHz (design runs, design notes "Settled before measured"), because the
  buffers' and the bias block's slowest nodes take longer than the links.
- Route the phase nets of the core with at most 20 fF on each of a0 to b3 and 30 fF on p and n: the
  filter is sized for that load, and the present drawing of kq_core does not yet meet it.

## The real-number model

`model/kq_top.sv` is a timed real-number SystemVerilog model of kq_top for the chip's simulations, with
the same pins (lo_p, lo_n, band0 to band2, the four outputs, and vdd, vdd_buf and vss as `real`) and the
band decoder's own RTL inside. Compile it with `rtl/kq_band_table.sv` and `rtl/kq_band_decoder.sv`
(`iverilog -g2012`, timescale 1 fs) and give it a parameter file with `+kq_params=FILE`; the band table
is read from `data/kq_band_table.spice` (`+kq_band_table=FILE`). A parameter file holds one corner and
one band code; the model bench writes one at every point it runs (`kq_model.params` in its run folder).
To follow the LO amplitude, merge the files of model bench runs at several LO levels of one corner,
frequency and code (`tclsh scripts/kq_model_merge.tcl OUT FILE FILE ...`, as `make model-lo-amplitude`
does): the model then reads each inverter's gm,eff and lag at its own gate amplitude, and each node's
admittances at that node's amplitude, and solves again until the amplitudes settle. It flags
`lo_in_range` when the LO lies within the merged sets' range; outside it holds the end set's
parameters. With one set it holds them at that set's LO amplitude.
The model locks on the LO after two rising zero crossings, measures its frequency in whole MHz, solves
both InC links at that frequency, and drives each output as a sine at the fundamental with its buffer
path's phase and amplitude, around the output's mean. It flags `band_ok` when the code on the band pins
is the table's code for the LO it measures, and drives its outputs only when the parameters are those of
the code on the pins, the supplies are above half their calibrated value and the LO runs; otherwise the
outputs sit at vss. It carries no noise, no harmonics and no start-up transient.

## What changed from the 130 nm, 10 GHz design, and why

The reference design runs plain self-biased inverters at 1.2 V in a 130 nm process and tunes by width
alone. On sg13_lv at 1.08 V and −40 °C the sum of the two thresholds is close to the supply, so a plain
self-biased inverter hardly conducts there, while at ff and 1.32 V it runs class A: its gm,eff moves
3.5 : 1 over the corners (design notes and core notes). kudu-quad therefore:

- biases every stage from one reference, kq_bias, the sum of an HBT delta-VBE current and an nmos VGS
  current over rppd, flat within 0.914 to 1.035 of typical at the four corners, mirrored through
  cascoded unit fingers to the input stage, both links and the four buffers;
- splits each link inverter's gates: the nmos gate on a bias line, the pmos gate self-biased from the
  output, with an nmos footer and a pmos header that limit both halves, so that gm,eff follows the
  reference and not the thresholds;
- AC-couples every inverter's gates through their own cap_cmim with their own rppd bias at 1.5 to
  1.6 ns, so that no trip-point offset passes from stage to stage;
- tunes gm with seven switched segments in every link inverter, set by a kit-cell decoder from a 3-bit
  code, from one table at every corner;
- runs at 4.9 to 5.9 GHz rather than 10 GHz, at low impedance: link capacitors of 71.5 and 89.1 fF
  (link A, link B), at least three times the 20 fF of wiring that each phase net may carry at best-case
  passives, so that the filter keeps its amplitude when drawn; link B's nodes carry 0.428 to 0.774 Vpp on
  the schematic with the wire loads, against 0.23 to 0.36 Vpp in the second cut without them;
- leaves out the common-mode damping: the pmos self-bias resistors load each link node enough to keep
  the links stable at every corner (idle ripple at most 0.011 mV);
- drives each mixer gate (40 µm) through two AC-coupled split-gate stages, the output stage's pmos gate
  biased from a divider of its output, on one bias line for the four buffers, so that the buffers take
  5.50 mW rather than 10.07 mW and the mismatch falls from 1.53° to 0.645°.

## Limits of this cut

- Every figure is on the schematic with estimated wire loads. The drawn core is the second cut's
  floorplan at the new sizes: it carries 95.6 fF on each a net and 56 to 58 fF on each b net, and misses
  both balance rows. Because of that wiring, the output swing fails at both slow corners and at typical
  5.9 GHz with the core extracted, while phase error and imbalance hold there: a run outside CI, on a
  copy of kq_top with kq_core's extraction (capacitances, as kq_core's sign-off extracts it) in place of
  its schematic and without kq_wires, no wiring added outside the core, at the twelve points with the
  sine LO and the specified loads; no deck for it is committed.
- p and n carry 0.567 to 0.857 Vpp and link B's narrowest node 0.428 to 0.774 Vpp, below the plan's 0.8
  and 0.5 Vpp at the slow corners; the output swing at slow_hot 5.9 GHz has 3.4% to spare.
- The input stage takes 3.44 mW against its 2.5 mW share of the power; the whole is within 14 mW at
  typical.
- The mismatch row is met with 8% to spare on 30 seeds.
- quad needs 108 LO periods to settle, not the 60 planned, and the sign-off took 125 to 156
  CPU-minutes on 8 cores in four runs of the same work and 320 in CI's run of 25 Dec 14:47, on a machine
  whose threads ran about half as fast, against a budget of 150.
- The real-number model takes its parameters at one frequency in each band code, and at one LO
  amplitude unless sets of several are merged.
