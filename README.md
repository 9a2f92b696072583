# kudu-quad

kudu-quad is a quadrature LO generator for the low-IF receiver of a 5 GHz WLAN radio, on IHP SG13G2 at
1.2 V with sg13_lv MOS. It takes a differential LO of 4.9 to 5.9 GHz and drives four phases (I+, Q+, I-,
Q-, each lagging the one before by 90 degrees) onto the gates of a quadrature passive mixer. It is an
inverter-based InC polyphase filter: the resistors of a two-link RC polyphase filter are CMOS inverters,
designed by effective transconductance, as in *A polyphase filter based on CMOS inverters* (Tillman and
Sjöland, Sections 2 and 3).

This is the second cut. One bias block, kq_bias, feeds every stage; the link inverters are limited on
both halves; the buffer is five split-gate stages; the filter core is drawn with equal neighbours on its
phase nets, DRC clean and LVS matched; and the band decoder goes through the stock OpenROAD flow. On the
schematic the whole generator meets the corner rows wherever it settles within the bench's window, but
two slow points do not settle there, the mismatch row is missed by the buffers, and the drawn core does
not work yet at its extracted wire loads. A timed real-number model of kq_top (`model/kq_top.sv`) takes
its parameters from the model bench's own whole-circuit runs and agrees with the transistors wherever
they settle; a logic bench and a reset test run around it in Icarus. Every open item stands in
`signoff/pending`, which CI prints.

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

## Results

The rows are judged on the schematic: the sign-off cannot load the extracted core for the corner rows
and the schematic for the mismatch row in one run (`signoff/pending`, quad_netlists), and the extracted
core does not yet do its job. The run behind every figure of the first table is the sign-off run that
`.ci/run` makes on a clean clone (`signoff run signoff/kudu_quad.toml`, kind models, 24 December 2026;
its tables are left in `build/signoff/kudu_quad/spec/`). The figure is the worst over the row's corners
and frequencies where quad gave one; "core" is the same figure read at link B's nodes b0 to b3 before
the buffers.

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| function_typ (order of the four outputs) | 1 | 1 | typ, 5.4 GHz | schematic | met |
| function_corners | 1 | 1 at ten points; no figure at slow_cold 5.9 GHz and slow_hot 5.9 GHz (not settled within 108 periods) | | schematic | pending |
| phase_error | ≤ 1.5° | 1.118° (core 1.53° at slow_cold 4.9 GHz); no figure at the two unsettled points | typ, 4.9 GHz | schematic | pending |
| phase_mismatch (sigma, 30 seeds) | ≤ 0.7° | 1.53° (core 0.36°, buffers 1.50°) | typ, 5.4 GHz | schematic | missed, pending |
| amplitude_imbalance | ≤ 0.5 dB | 0.038 dB (core 0.41 dB); no figure at the two unsettled points | slow_cold, 5.4 GHz | schematic | pending |
| output_swing | ≥ 0.85 V | 0.974 V; no figure at the two unsettled points | slow_hot, 5.4 GHz | schematic | pending |
| supply_power | ≤ 14 mW | 13.68 mW (vdd 3.61, vdd_buf 10.07) | typ, 5.4 GHz | schematic | met |
| startup_settle | ≤ 60 mV | 1.05 mV | slow_cold, 5.9 GHz | schematic | met |
| stability_idle | ≤ 10 mV | 0.048 mV | slow_cold, 5.9 GHz | schematic | met |
| phase_error_typ (the phase_error limit at one point, a row of the project's configuration) | ≤ 1.5° | 1.07° | typ, 5.4 GHz | schematic | met |
| model_agreement | ≤ 0.3° | 0.145° at ten points; no figure at the two unsettled points | slow_cold, 4.9 GHz | model against schematic | pending |
| logic_bench | 0 | 0 failed of 46 checks, RTL and gate netlist of the decoder | typ | model in Icarus | met |
| logic_reset | 0 | 0 unknown outputs | typ | model in Icarus | met |
| flow_setup_slack | ≥ 0 ns | 1.307 ns | slow corner of the flow (slow 1.08 V 125 °C, fast 1.32 V −40 °C, 5% derate) | routed decoder | met |
| flow_hold_slack | ≥ 0 ns | 3.136 ns | fast corner of the flow | routed decoder | met |
| flow_route | 0 | 0 violations | | routed decoder | met |
| phase_noise_floor (stretch, estimate from .noise) | ≤ -150 dBc/Hz | -153.7 dBc/Hz | slow_hot, 5.9 GHz | schematic | met |
| reverse_isolation (stretch) | ≥ 30 dB | 89.2 dB | fast_cold, 4.9 GHz | schematic | met |

The drawn core alone (`signoff run signoff/kq_core.toml`, in the same CI run): DRC 0 errors, LVS matched,
phase_net_balance 1.95% and phase_coupling_balance 1.82% (limits 2%), 70,730 µm²; its planted fault (a
dummy inverter tied to b3) is caught by phase_net_balance. The planted fault that leaves out the links'
damping inverters is not caught: the links are stable without them (idle ripple at most 0.078 mV in the
fault's run), and it stands in `signoff/pending`. The planted fault that writes one link capacitor at half
its size is caught by phase_error_typ, and the one that writes the decoder's `>` as `>=` by the logic bench.

The sign-off run of the final circuit (`.ci/run` on a clean clone of 5d41603, 24 Dec 18:16, 1756 s, 194.4 CPU-minutes for the whole generator) gave the
figures above. The model bench's figure equals the core's at every point, since each buffer path is
read at the model's own node amplitude (design notes, section "The real-number model", point by point).
Over the whole band at typical, every 10 MHz, the model gives at most 1.18° (5113 MHz) and 0.089 dB of
core imbalance (`make model-sweep`, 24 Dec 10:52, on the circuit before the buffers shared their bias
line), a figure of the model, not of the transistors. Against the LO amplitude, −3 to +2.9 dB around
0.4 Vpp per side at one settled point of each corner (`make model-lo-amplitude`, 24 Dec 17:01 to 17:54,
the final circuit), the model made of sets at three LO levels agrees with the transistors within 0.124°
at the two levels it did not read. The phase error at fast_cold 5.9 GHz rises to 1.72° at −3 dB (above
1.5° below about −1.75 dB), while at typical it stays within 1.043 to 1.072°.

On the extracted core, a design run of all twelve points (`signoff sim benches/kq_extracted.toml quad
--samples 0`, 24 December 06:21, not part of CI) settles and meets the rows only at fast_cold (at most
1.29°, 0.03 dB, 1.305 V); at typical the outputs reach 1.4 to 2.1° and 0.75 to 1.06 V without settling,
and at the slow corners 2.5 to 4.1° and 0.23 to 0.40 V. The design notes, section "The whole generator on
the extracted core", give every point and the reason. The crossing runs (`make crossings`, six corners at
5.9 GHz, schematic, 24 Dec 18:56 on the final circuit) all settle and meet the rows: at most 1.23° (ss,
1.08 V, −40 °C, fast passives).

![phase error](doc/plots/phase_error.png)
![amplitude imbalance](doc/plots/amplitude_imbalance.png)

The plots are drawn by `make plots` (`scripts/kq_plots.tcl`, gnuplot) from the sign-off run's records. The datasheet, `doc/datasheet.md`, is the user guide: pins, conditions, band table, every row with its run, and the curves.

## Using it

| pin | type | direction | lowest | highest | description |
|---|---|---|---|---|---|
| lo_p, lo_n | signal | input | AC-coupled | AC-coupled | differential LO, 0.4 Vpp per side from a 100 ohm differential source |
| band0, band1, band2 | digital | input | 0 V | vdd | static band code from the band table, CMOS levels |
| out_i_p, out_q_p, out_i_n, out_q_n | signal | output | 0 V | vdd_buf | the four phases in lagging order; each drives one sg13_lv nmos gate (W 40 um, L 0.13 um) and 20 fF |
| vdd | power | | 1.08 V | 1.32 V | input stage, links and decoder |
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
self-biased inverter hardly conducts there while at ff and 1.32 V it runs class A: its gm,eff moves 3.5 : 1
(see the design notes, section "Why the link inverter is split-gate and current-limited"). kudu-quad therefore:

- biases every stage from one reference, kq_bias (a delta-VGS cell with no zero-current state), mirrored
  to the input stage, to both links, to the damping inverters and to the four buffers, so that the
  currents track each other over the corners;
- splits each link inverter's gates: the nmos gate sits on a bias line, the pmos gate is self-biased from
  the output, and an nmos footer and a pmos header limit the current of both halves, so gm,eff follows
  the reference instead of the thresholds;
- AC-couples every inverter's gates through their own cap_cmim, each with its own rppd bias, so no
  trip-point offset passes from stage to stage;
- tunes gm with a band bank of seven switched unit segments in every link inverter, set by a decoder of
  kit standard cells from a 3-bit code, at every corner from the same table;
- damps the common-mode patterns of each link with Nauta's four-inverter arrangement, split-gate and
  biased from kq_bias;
- splits the gates of the input stage in the same way, which a plain self-biased inverter could not give
  gain at the slow corner;
- drives each mixer switch gate (40 um) through a buffer of five AC-coupled split-gate stages biased
  from kq_bias, from its own supply pin `vdd_buf`.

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
runs, about 40 minutes with 4 at a time), and draws `doc/plots/model_lo_amplitude.png`. `make plots` draws the
datasheet's curves from the last sign-off run. `.ci/run` builds everything, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, each sign-off run's wall
time and CPU-minutes, and its own time.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits |
| layout/ | the Magic script that draws kq_core, the EXTBlock fix-up, the layout picture and the phase-net balance bench |
| rtl/ | the band decoder, its synthesis script and netlist converter, and the band table package |
| model/ | the real-number model of kq_top, its run in the form of the quad deck, the logic bench and the reset test |
| flow/ | the decoder's OpenROAD configuration, constraints, flow script and slack script |
| benches/ | plain ngspice decks: quad, startup, idle, gm_eff, noise, isolation; model/ the model bench (its deck and script); logic/ the logic bench's script; the crossing configuration; buffer/ holds the buffer's design decks and their configuration |
| scripts/ | measurement scripts in Tcl, the project's own rule checks, the plot script |
| data/ | the band table |
| signoff/ | the sign-off configurations (the whole generator, and the drawn core alone), the locked limits, the shared benches and cells in parts/, and the pending list |
| tests/ | tests, their own inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design notes, the blocks' notes in notes/, the measurement definitions, the design review table, the plots in plots/ and the core's picture |
