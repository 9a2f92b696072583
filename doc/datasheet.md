# kudu-quad datasheet

Quadrature LO generator for the low-IF receiver of a 5 GHz WLAN radio. IHP SG13G2, sg13_lv MOS, 1.2 V.

This is the datasheet of the second cut. It is a user guide: what the block does, how to connect it, and
what it has been shown to do, with the run behind every figure. Where a figure is missing or missed, it
says so; the list of open items is `signoff/pending`.

## What it is

kudu-quad takes a differential LO of 4.9 to 5.9 GHz and drives four phases, I+, Q+, I− and Q−, each
lagging the one before by 90°, onto the gates of a quadrature passive mixer. It is an inverter-based InC
polyphase filter: a two-link RC polyphase filter whose resistors are CMOS inverters, designed by their
effective transconductance (*A polyphase filter based on CMOS inverters*, Tillman and Sjöland, Sections 2
and 3). A 3-bit band code scales the inverters' transconductance with frequency. Its main figure is the
quadrature phase error, because the receiver's image rejection follows IRR = 4/(ε² + θ²).

```
            cap_cmim                       kq_core (drawn)
 lo_p ──||──►[INV]─ p ─┐    ┌───────────────┐      ┌───────────────┐      ┌─[BUF]──► out_i_p
 lo_n ──||──►[INV]─ n ─┴──► │  InC link A   │ ───► │  InC link B   │ ───► ├─[BUF]──► out_q_p
           kq_input         │ 4 inv + 4 C   │      │ 4 inv + 4 C   │      ├─[BUF]──► out_i_n
               ▲            │ + band bank   │      │ + band bank   │      └─[BUF]──► out_q_n
               │            │ + damping     │      │ + damping     │     kq_buffer, 5 stages
               │            └──▲────────▲───┘      └──▲────────▲───┘     (vdd_buf)    ▲
 kq_bias ──────┴───────────────┴─limits │   ──────────┴─limits │                      │
    └─────────────────────────────────────────────────────────────────────────────────┘
 band[2:0] ──► kq_band_decoder ─────────┴── en[7:1], en_b[7:1] ┴
```

| block | function |
|---|---|
| kq_bias | one delta-VGS reference current, mirrored to every stage |
| kq_input | two split-gate inverters, AC-coupled from the LO pins |
| kq_core | InC links A and B, each four split-gate inverters with footer and header limits, seven band segments and four link capacitors, and common-mode damping inverters; drawn in Magic |
| kq_band_decoder | 3-bit band code to seven thermometer lines and their complements, kit standard cells |
| kq_buffer | four buffers, five AC-coupled split-gate stages each, from their own supply pin |

## Pins

| pin | type | direction | lowest | highest | description |
|---|---|---|---|---|---|
| lo_p, lo_n | signal | input | AC-coupled | AC-coupled | differential LO, 0.4 Vpp per side from a 100 ohm differential source |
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

"Sign-off run" is the run of `signoff run signoff/kudu_quad.toml` that `.ci/run` makes on a clean clone
(24 Dec 18:16, on commit 5d41603); its tables are in `build/signoff/kudu_quad/spec/`. "Design run" is a run of the same
benches made outside CI. The figure is the worst over the corners and frequencies where quad gave
one. Every row is judged on the schematic of the core; the extracted core's figures stand beside them.

| row | limit | figure | where | from | run | status |
|---|---|---|---|---|---|---|
| function, typical | order I+, Q+, I−, Q− | met | typ, 5.4 GHz | schematic | sign-off run | met |
| function, every corner | order | met at 10 of 12 points; no figure at slow_cold 5.9 GHz and slow_hot 5.9 GHz (not settled within 108 periods) | | schematic | sign-off run | open |
| systematic phase error | ≤ 1.5° | 1.118° where settled | typ, 4.9 GHz | schematic | sign-off run | open |
| systematic phase error, extracted core | ≤ 1.5° | 1.29° at fast_cold; 1.4 to 2.1° at typ and 2.5 to 4.1° at the slow corners, none of them settled | fast_cold, 5.9 GHz | extracted core | design run of `benches/kq_extracted.toml` | missed |
| phase error from mismatch, sigma | ≤ 0.7° | 1.53° (core 0.36°, buffers 1.50°) | typ, 5.4 GHz, 30 seeds | schematic | sign-off run | missed |
| amplitude imbalance | ≤ 0.5 dB | 0.038 dB where settled | slow_cold, 5.4 GHz | schematic | sign-off run | open |
| amplitude imbalance, extracted core | ≤ 0.5 dB | 0.03 dB at fast_cold; up to 1.08 dB at the slow corners, not settled | | extracted core | design run | missed |
| output swing | ≥ 0.85 Vpp | 0.974 V where settled | slow_hot, 5.4 GHz | schematic | sign-off run | open |
| output swing, extracted core | ≥ 0.85 Vpp | 1.305 V at fast_cold; 0.23 to 0.40 V at the slow corners, not settled | | extracted core | design run | missed |
| start-up, 20 ns after a 1 µs ramp | ≤ 60 mV | 1.05 mV | slow_cold, 5.9 GHz | schematic | sign-off run | met |
| idle ripple (stability) | ≤ 10 mVpp | 0.048 mV | slow_cold, 5.9 GHz | schematic | sign-off run | met |
| supply power | ≤ 14 mW | 13.68 mW (vdd 3.61, vdd_buf 10.07) | typ, 5.4 GHz | schematic | sign-off run | met |
| model against transistors (largest difference of the four signed steps) | ≤ 0.3° | 0.145° at the ten points where the schematic settles; no figure at slow_cold 5.9 GHz and slow_hot 5.9 GHz | slow_cold, 4.9 GHz | model against schematic | sign-off run | open |
| logic bench | 0 failures | 0 of 46 checks, with the decoder's RTL and its gate netlist | typ | model in Icarus | sign-off run | met |
| reset test | 0 unknown outputs | 0 | typ | model in Icarus | as above | met |
| decoder flow: setup slack | ≥ 0 ns | 1.307 ns | slow Liberty, 5% derate | routed decoder | `make flow`, design run of 24 Dec; sign-off run | met |
| decoder flow: hold slack | ≥ 0 ns | 3.136 ns | fast Liberty, 5% derate | routed decoder | as above | met |
| decoder flow: route violations | 0 | 0 | | routed decoder | as above | met |
| added phase-noise floor at 10 MHz (stretch) | ≤ −150 dBc/Hz | −153.7 dBc/Hz, an estimate from .noise at the operating point, not a periodic noise analysis | slow_hot, 5.9 GHz | schematic | sign-off run | met |
| reverse isolation, output to input (stretch) | ≥ 30 dB | 89.2 dB | fast_cold, 4.9 GHz | schematic | sign-off run | met |

At the six crossing corners (sf and fs at 1.2 V and 27 °C; ff at 1.08 V and 85 °C with best-case
passives; ss at 1.32 V and −40 °C with worst-case passives; ss with best-case and ff with worst-case
passives), quad and startup at 5.9 GHz on the schematic all settle and meet the rows: phase error 0.74
to 1.23°, imbalance at most 0.011 dB, swing at least 0.947 V, start-up at most 4.6 mV (`make crossings`,
24 Dec 18:56 on the final circuit, design notes).

## Curves

Phase error and amplitude imbalance against frequency at every corner, outputs and the core's phase nets
b0 to b3, schematic, from the sign-off run's records (`make plots`, which runs `scripts/kq_plots.tcl`
with gnuplot). Points where quad refused the record as not settled are left out and named under the plot.

![phase error](plots/phase_error.png)

![amplitude imbalance](plots/amplitude_imbalance.png)

The outputs and the core's phase nets at typical and 5.4 GHz over the last three LO periods of the
sign-off run's 108:

![waveforms](plots/waveforms_typ_5g4.png)

The drawn core, 305.8 µm × 232.1 µm, link A at the bottom, link B upside down at the top, the capacitor
arrays and the phase lines between them (`make layout-png`, `layout/kq_render.py`):

![kq_core layout](kq_core_layout.png)

The real-number model over the whole band at typical, every 10 MHz, with each band code's parameters
from a model bench run inside that code (`make model-sweep`, 24 Dec 10:52): at most 1.18° of phase error
(5113 MHz) and 0.089 dB of core imbalance. This curve is the model's, not the transistors'; at its eight
runs the model bench agreed with the transistors within 0.003 to 0.037°.

![model sweep](plots/model_sweep_typ.png)

Phase error against the LO amplitude at the pins, −3 to +2.9 dB around the 0.4 Vpp-per-side LO, at one
settled point of each corner (`make model-lo-amplitude`, 24 Dec 17:01 to 17:54, the final circuit;
design notes "The real-number model"). Lines: the model made of the model bench's sets at 0.28, 0.4 and 0.56 V
per side; dots: the transistors at all five LO levels, two of which the model did not read (it agreed
there within 0.124°). At fast_cold and 5.9 GHz the phase error rises to 1.72° at −3 dB and passes 1.5°
below about −1.75 dB; at typical it stays within 1.043 to 1.072°, and at slow_cold 4.9 GHz it rises from
0.52° at −3 dB to 1.20° at +2.9 dB. At slow_hot 5.4 GHz, −3 and −1.4 dB, the transistors do not settle
within 108 periods, so those points have no figure.

![phase against LO amplitude](plots/model_lo_amplitude.png)

## Using it

- Drive lo_p and lo_n from a 100 ohm differential source at 0.4 Vpp per side; the pins are AC-coupled
  inside and need no DC level.
- Set band[2:0] from the band table for the LO frequency. The pins are static; the decoder is kit logic
  on vdd.
- Give vdd_buf the same voltage as vdd. It carries about three quarters of the power (10.1 of 13.7 mW at
  typical, 5.4 GHz).
- Hold the LO near 0.4 Vpp per side: at the fast corner and 5.9 GHz the phase error passes 1.5° about
  1.75 dB below it (curve above).
- Allow 100 to 200 LO periods after the LO starts before the phases are used: on the schematic the outputs
  settle to within 0.02° by about 100 periods at typical and fast_cold, and need up to about 200 periods
  at slow_cold and slow_hot at 5.4 and 5.9 GHz (design runs, design notes "Settled before measured").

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

- biases every stage from one reference, kq_bias, mirrored to the input stage, both links, the damping
  inverters and the four buffers, so that the currents track each other over the corners;
- splits each link inverter's gates: the nmos gate on a bias line, the pmos gate self-biased from the
  output, with an nmos footer and a pmos header that limit both halves, so that gm,eff follows the
  reference and not the thresholds;
- AC-couples every inverter's gates through their own cap_cmim with their own rppd bias, so that no
  trip-point offset passes from stage to stage;
- tunes gm with seven switched segments in every link inverter, set by a kit-cell decoder from a 3-bit
  code, from one table at every corner;
- damps the common-mode patterns of each link with four split-gate inverters per opposite pair;
- runs at 4.9 to 5.9 GHz rather than 10 GHz, with link capacitors of 35 and 51.5 fF (link A, link B)
  staggered for the band;
- drives each mixer gate through five AC-coupled split-gate stages, because link B's nodes carry 0.23 to
  0.36 Vpp at the slow and typical corners on the schematic, against the full swing the mixer needs.

## Limits of this cut

- The drawn core does its job only at fast_cold: its wiring leaves the phase nets a tenth of their
  schematic swing at the other corners (design notes, "The whole generator on the extracted core").
- Mismatch is 1.53° sigma, set by the buffers.
- Two slow points do not settle within the sign-off bench's 108 periods.
- The real-number model takes its parameters at one frequency in each band code, and at one LO
  amplitude unless sets of several are merged; it has no figure where the transistors do not settle.
