# kudu-quad

kudu-quad is a quadrature LO generator for the low-IF receiver of a 5 GHz WLAN radio, on IHP SG13G2 at
1.2 V with sg13_lv MOS. It takes a differential LO of 4.9 to 5.9 GHz and drives four phases (I+, Q+, I-,
Q-, each lagging the one before by 90 degrees) onto the gates of a quadrature passive mixer. It is an
inverter-based InC polyphase filter: the resistors of a two-link RC polyphase filter are CMOS inverters,
designed by effective transconductance, as in *A polyphase filter based on CMOS inverters* (Tillman and
Sjöland, Sections 2 and 3).

This is the third cut. One bias block, kq_bias, makes a reference flat over the corners and feeds
every stage through cascoded mirrors; the filter runs at low impedance and high amplitude, with link
capacitors of 71.5 and 89 fF and no damping cells; each of the four buffers is two AC-coupled
split-gate stages, on one shared bias line; and the band decoder goes through the stock OpenROAD flow.
Every row is judged on the schematic with estimated wire loads at the drawn core's budget
(`circuits/kq_wires.spice` in kq_top: 20 fF on each of a0 to b3, 30 fF on p and n), because the drawn
core is still the second cut's floorplan at the new sizes and carries far more than that budget. On that
schematic the whole generator meets every row of the specification at all twelve points; the plan's
budgets for link B's amplitude, the power split, the buffer, the settling window and the CPU are
missed, and the drawn core's two balance rows too; with the drawn core's extraction in place of the
schematic and its wire loads, the output swing fails at both slow corners and at typical 5.9 GHz. A
timed real-number model of kq_top (`model/kq_top.sv`) takes its parameters from the model bench's own
whole-circuit runs and agrees with the transistors at every point; a logic bench and a reset test run
around it in Icarus. Every open item stands in `signoff/pending`, which CI prints.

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

## Results

Every figure below is on the schematic with the estimated wire loads of `circuits/kq_wires.spice` in
kq_top (20 fF on each of a0 to b3, 30 fF on p and n), not on the drawn core, which is not yet redrawn to
that budget (`signoff/pending`, extracted_rows). The run behind every figure of the first table, but for its last row, is the
sign-off run of 25 Dec 05:20 (`signoff run signoff/kudu_quad.toml` on a clean clone of 99dc89b, whose
circuits and benches this commit keeps unchanged but for comments, and its configuration but for the
fault q_outputs_swapped; 1296 s on 8 cores, 156.2 CPU-minutes, last line SIGNOFF PASS); `.ci/run`
reruns it and leaves its tables in `build/signoff/kudu_quad/spec/`. The figure is the worst over the
row's corners and frequencies; "core" is the same figure read at link B's nodes b0 to b3 before the
buffers. The benches that run the LO (quad, noise, isolation, gm_eff and the model bench) drive it as a
sine of 0.4 Vpp per side open-circuit (0.2 V peak), each side behind 50 ohm; startup and idle hold it
still.

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| function_typ (order of the four outputs) | 1 | 1 | typ, 5.4 GHz | schematic with wire loads | met |
| function_corners | 1 | 1 at all twelve points | | schematic with wire loads | met |
| phase_error | ≤ 1.5° | 1.162° (core at most 0.469°) | slow_cold, 4.9 GHz | schematic with wire loads | met |
| phase_mismatch (sigma, 30 seeds) | ≤ 0.7° | 0.645° (core 0.200°, buffers 0.590°) | typ, 5.4 GHz | schematic with wire loads | met |
| amplitude_imbalance | ≤ 0.5 dB | 0.095 dB (core at most 0.185 dB) | slow_hot, 5.9 GHz | schematic with wire loads | met |
| output_swing | ≥ 0.85 V | 0.879 V | slow_hot, 5.9 GHz | schematic with wire loads | met |
| supply_power | ≤ 14 mW | 13.29 mW (vdd 7.78, vdd_buf 5.50) | typ, 5.4 GHz | schematic with wire loads | met |
| startup_settle | ≤ 60 mV | 3.12 mV | slow_hot, 4.9 GHz | schematic with wire loads | met |
| stability_idle | ≤ 10 mV | 0.011 mV | slow_cold, 5.9 GHz | schematic with wire loads | met |
| phase_error_typ (the phase_error limit at one point, a row of the project's configuration) | ≤ 1.5° | 0.478° | typ, 5.4 GHz | schematic with wire loads | met |
| model_agreement | ≤ 0.3° | 0.048° | slow_hot, 5.9 GHz | model against schematic with wire loads | met |
| logic_bench | 0 | 0 failed of 46 checks, RTL and gate netlist of the decoder | typ | model in Icarus | met |
| logic_reset | 0 | 0 unknown outputs | typ | model in Icarus | met |
| flow_setup_slack | ≥ 0 ns | 1.307 ns | slow corner of the flow (slow 1.08 V 125 °C, fast 1.32 V −40 °C, 5% derate) | routed decoder | met |
| flow_hold_slack | ≥ 0 ns | 3.136 ns | fast corner of the flow | routed decoder | met |
| flow_route | 0 | 0 violations | | routed decoder | met |
| phase_noise_floor (stretch, estimate from .noise at the core node b0, before the buffers, with L = S/(2A²)) | ≤ −150 dBc/Hz | −160.3 dBc/Hz | slow_hot, 4.9 GHz | schematic with wire loads | met |
| reverse_isolation (stretch) | ≥ 30 dB | 75.7 dB | typ, 5.9 GHz | schematic with wire loads | met |
| the same rows on the extracted core | as above | output swing fails at both slow corners and at typical 5.9 GHz (a run outside CI, not the sign-off run; below) | | extracted core: kq_top with kq_core's extraction | pending (extracted_rows) |

The extracted core was run outside CI, on a copy of kq_top with kq_core's extraction (capacitances, as
kq_core's sign-off extracts it) in place of its schematic and without kq_wires, since the extraction
carries the core's wiring; no wiring was added outside the core, so the run is if anything kind. It ran
the twelve points with the sine LO and the specified loads; no deck for it is committed. The output swing
fails at both slow corners and at typical 5.9 GHz, because the drawn core carries 95.6 fF of wiring on
each a net and 56 to 58 fF on each b net against the 20 fF that the filter is sized for; phase error and
imbalance hold there. extracted_rows stays in `signoff/pending` until the core is redrawn.

The phase-noise row reads the core node b0, before the buffers, so the buffers' noise is not in it, and
takes L = S/(2A²), 3 dB below the usual L = S/A² for additive noise of one-sided density S on a carrier
of peak amplitude A. At the outputs the estimate has no margin to the −150 dBc/Hz stretch limit at
slow_hot 4.9 GHz. The row is a stretch row and gates nothing.

The planted faults of the whole generator: one link capacitor at half its size takes phase_error_typ to
7.02°, and the decoder's `>` written as `>=` fails 27 of the logic bench's 46 checks, both caught in the
sign-off run above; the two Q buffers wired to each other's output pins in kq_top turn the outputs' order
round (order_ok 0, 180.48°, with the core's nets still in order; design run of 25 Dec 07:01 on a
patched copy), a fault added after that run and judged by function_typ in CI's sign-off. The power at the other points is 9.41 to 17.35 mW (fast_cold at 1.32 V the most); the
specification sets its limit at typical alone.

The drawn core alone (`signoff run signoff/kq_core.toml`, the same clean clone, 25 Dec 05:20, 14 s, last
line SIGNOFF OPEN): DRC 0 errors, LVS matched, 56,405 µm², but phase_net_balance 3.34% and
phase_coupling_balance 2.19% against 2%, because it is the second cut's floorplan drawn at the third
cut's sizes, with 95.6 fF of wiring on each a net against the 20 fF that the filter is sized for; its
planted fault (a dummy inverter tied to b3) moves phase_net_balance to 60.3% but cannot be caught while
the row fails without it. All three stand in `signoff/pending` until the core is redrawn.

The plan's budgets for the blocks are missed in part, each in `signoff/pending` with its figure: p and n
carry 0.567 to 0.857 Vpp against 0.8 and link B's narrowest node 0.428 to 0.774 Vpp against 0.5
(link_b_amplitude); the input stage takes 3.44 mW against its 2.5 mW share (power_split); the buffer's
output stage is split-gate and its AM-to-PM, delay σ and input capacitance miss their budgets
(buffer_budgets); and quad needs its 108 periods, not 60 (settling_window). The CPU budget of 150
minutes is missed (cpu_budget): CI's run of 25 Dec 14:47 on 0843cf2 (`.ci/run` on a fresh clone with an
empty HOME, exit 0 in 2866 s) printed 319.9 CPU-minutes for the same runs and figures for which its
runs on b977d14, df34f9e and 8e1b205 printed 132.9, 124.6 and 131.7 and the sign-off run of 05:20 took
156.2; each quad run's 11,240 time points took 209 s of transient analysis on average against about
114 s, so the machine's threads ran about half as fast (design notes, "CPU").

Beside the sign-off, outside CI: the crossing runs (`make crossings`, quad and startup at 5.9 GHz at the
six corners that the locked ones leave out, 25 Dec 04:11 on the same circuits, SIGNOFF PASS) all settle
and meet the rows, with at most 0.834° (ff, 1.32 V, −40 °C, worst-case passives), 0.034 dB, at least
0.979 V and at most 3.20 mV of start-up distance. The real-number model over the whole band at
typical, every 10 MHz (`make model-sweep`, 25 Dec 05:49, on the same circuits), gives 0.326 to 0.664° of
phase error and at most 0.026 dB of core imbalance, a figure of the model, which agreed with the
transistors within 0.017° at its eight runs. Against the LO amplitude at the pins, −3 to +3 dB around
what the 0.4 Vpp open-circuit sine gives there, at one point of each corner (`make model-lo-amplitude`,
25 Dec 05:54 to 06:11), every run settles; the phase error at slow_cold 4.9 GHz rises from 0.63° to
1.75° and passes 1.5° at about +1.7 dB, while the other three points stay within 0.86°.

![phase error](doc/plots/phase_error.png)
![amplitude imbalance](doc/plots/amplitude_imbalance.png)

The plots are drawn by `make plots` (`scripts/kq_plots.tcl`, gnuplot) from the sign-off run's records.
The datasheet, `doc/datasheet.md`, is the user guide: pins, conditions, band table, every row with its
run, and the curves. The design notes, `doc/design_notes.md`, give every point and the runs behind the
choices.

## Using it

| pin | type | direction | lowest | highest | description |
|---|---|---|---|---|---|
| lo_p, lo_n | signal | input | AC-coupled | AC-coupled | differential LO, a sine of 0.4 Vpp per side open-circuit (0.2 V peak), each side behind 50 ohm (a 100 ohm differential source); a square wave of the same peak-to-peak, or a generator set to 0.4 Vpp into 50 ohm, carries more fundamental and fails the phase-error row at slow_cold 4.9 GHz |
| band0, band1, band2 | digital | input | 0 V | vdd | static band code from the band table, CMOS levels |
| out_i_p, out_q_p, out_i_n, out_q_n | signal | output | 0 V | vdd_buf | the four phases in lagging order; each drives one sg13_lv nmos gate (W 40 um, L 0.13 um) and 20 fF |
| vdd | power | | 1.08 V | 1.32 V | bias, input stage, links and decoder |
| vdd_buf | power | | 1.08 V | 1.32 V | the four output buffers, at the same voltage as vdd |
| vss | ground | | 0 V | 0 V | |

The default conditions are those of the typical corner: tt, 1.2 V, 27 C, 5.4 GHz, band code 4. The band
code for a frequency comes from one table, `data/kq_band_table.spice`, in whole MHz: take
mhz = round(1000 f_GHz) and the highest code whose lowest frequency is at most mhz. A frequency outside
4900 to 5900 MHz is an error. Every bench prints the code it used as `band_code`.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| lowest frequency, MHz | 4900 | 4971 | 5114 | 5257 | 5400 | 5543 | 5686 | 5829 |

## What changed from 130 nm at 10 GHz

The reference design runs plain self-biased inverters at 1.2 V in a 130 nm process and tunes by width
alone. On sg13_lv at 1.08 V and -40 C, the sum of the two thresholds is close to the supply, so a plain
self-biased inverter hardly conducts there while at ff and 1.32 V it runs class A: the first cut, built
that way, gave no quadrature at slow_cold and 41.7 degrees of error at slow_hot 5.9 GHz (design notes,
"Second cut record"). kudu-quad therefore:

- biases every stage from one reference, kq_bias, the sum of an HBT delta-VBE current and an nmos VGS
  current over rppd, which holds within 0.914 to 1.035 of typical at the four corners, mirrored through
  cascoded unit fingers to the input stage, to both links and to the four buffers;
- splits each link inverter's gates: the nmos gate sits on a bias line, the pmos gate is self-biased from
  the output, and an nmos footer and a pmos header limit the current of both halves, so gm,eff follows
  the reference instead of the thresholds;
- AC-couples every inverter's gates through their own cap_cmim, each with its own rppd bias at 1.5 to
  1.6 ns, so no trip-point offset passes from stage to stage;
- tunes gm with a band bank of seven switched unit segments in every link inverter, set by a decoder of
  kit standard cells from a 3-bit code, at every corner from the same table;
- runs at 4.9 to 5.9 GHz with link capacitors of 71.5 and 89 fF (link A, link B), at least three times
  the 20 fF of wiring that each phase net may carry, so that the filter keeps its amplitude when drawn:
  link B's nodes carry 0.428 to 0.774 Vpp on the schematic with the wire loads (sign-off run of 25 Dec
  05:20), against 0.23 to 0.36 Vpp in the second cut without them;
- leaves out the common-mode damping: the self-biased pmos gates' resistors load each link node enough
  to keep the links stable at every corner;
- splits the gates of the input stage in the same way, which a plain self-biased inverter could not give
  gain at the slow corner;
- drives each mixer switch gate (40 um) through a buffer of two AC-coupled split-gate stages, the output
  stage's pmos gate biased from a divider of its output, from its own supply pin `vdd_buf` and one bias
  line shared by the four buffers, so that a draw of the bias moves the four paths alike.

## Building and testing

The project needs the `signoff` command, the project's sign-off tool, installed on this machine; only its
last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that failed stands in
`signoff/pending`. It also needs ngspice 45, Magic, Netgen, KLayout's Python module (`$PYTHON_EXE`), Yosys
with `read_slang`, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 with
tcllib, gnuplot, and the IHP SG13G2 kit under `$PDK_ROOT`.
Both commands below install the Debian packages they use when they are missing (`make deps`).

Run the main job, the whole circuit at typical and 5.4 GHz, which prints its figures:

    make quad

Run the tests (band table readers in Tcl, SystemVerilog and ngspice, the decoder's RTL and gate
netlist, the measurement scripts on synthetic waveforms, the model in Icarus, its parameter extraction
on synthetic runs of a known network and its signed comparison, the rule checks and the phase-net balance bench
on generated layouts, the rule checks on the drawn core, and the decoder's flow with its slack script on
constraints that leave outputs untimed):

    make test

`make layout` draws the core into `build/layout/kq_core.gds`, and `make layout-png` redraws its
picture. `make flow` takes the decoder through the stock OpenROAD flow (`flow/kq_flow.sh`, about 1 to 2
minutes) and prints its slacks. `make gamma-table` reruns the in-situ gm_eff bench at every corner and test frequency.
`make crossings` runs quad and startup at the six crossing corners (outside CI). `make logic-bench` runs
the logic bench and the reset test of the model. `make model-sweep` runs the model bench at one frequency
in each band code at typical and the model every 10 MHz over the band (outside CI, about 5 minutes on 8
cores), and draws `doc/plots/model_sweep_typ.png`. `make model-lo-amplitude` runs the model bench at
five LO levels at one point of each corner and the model between them (outside CI, 40 whole-circuit
runs, about 17 minutes with `LO_JOBS=5`, five at a time), and draws `doc/plots/model_lo_amplitude.png`. `make plots` draws the
datasheet's curves from the last sign-off run. `.ci/run` builds everything, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, each sign-off run's wall
time and CPU-minutes, and its own time.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits, and the estimated wire loads (kq_wires) |
| layout/ | the Magic script that draws kq_core, the EXTBlock fix-up, the layout picture and the phase-net balance bench |
| rtl/ | the band decoder, its synthesis script and netlist converter, and the band table package |
| model/ | the real-number model of kq_top, its run in the form of the quad deck, the logic bench and the reset test |
| flow/ | the decoder's OpenROAD configuration, constraints, flow script and slack script |
| benches/ | plain ngspice decks: quad, startup, idle, gm_eff, noise, isolation; model/ the model bench (its deck and script); logic/ the logic bench's script; the crossing configuration; the design decks of each block with their configuration, in bias/, links/ and buffer/ |
| scripts/ | measurement scripts in Tcl, the project's own rule checks, the plot script |
| data/ | the band table |
| signoff/ | the sign-off configurations (the whole generator, and the drawn core alone), the locked limits, the shared benches and cells in parts/, and the pending list |
| tests/ | tests, their own inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design notes, the blocks' notes in notes/, the measurement definitions, the design review table, the plots in plots/ and the core's picture |
