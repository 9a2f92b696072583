# Measurement of the quadrature and transconductance figures

Every figure of the quad and gm_eff benches is taken from the fundamental of a transient waveform, never
from peaks or zero crossings, because the outputs of an inverter chain carry strong harmonics and their
edges are not symmetric. The bench writes its nodes with ngspice's `wrdata`, and a Tcl script reads the
file, chooses a window of whole LO periods and projects each signal onto the LO frequency.

## Method

For a signal v(t) and the LO frequency f, the fundamental over a window [t0, t1] holding a whole number of
periods is

    a = (2 / (t1 - t0)) * integral of v(t) cos(2 pi f (t - t0)) dt
    b = (2 / (t1 - t0)) * integral of v(t) sin(2 pi f (t - t0)) dt
    V = (a - j b) exp(-j 2 pi f t0)

so that v(t) is approximately |V| cos(2 pi f t + arg V) near the fundamental. Amplitude means |V|, the peak
of the fundamental. Phase means arg V in degrees, referred to t = 0 and wrapped to (-180, 180]. Because
the window holds whole periods, the DC level and every harmonic drop out.

The integrals use the trapezoid rule on the simulator's own time points, which are not uniform. The
values at t0 and t1 are interpolated linearly between the neighbouring samples, so the window does not
have to fall on a time point. The error grows with the square of the largest time step. At 5.9 GHz with
8 periods, a largest step of 2 ps costs at most 0.002 degrees and 0.0003 dB, and 4 ps costs 0.01 degrees,
so you should hold the transient's maximum step to 2 ps or less.

The quad script takes three equally long windows in a row, 8 whole LO periods each by default, the last
one ending at the last sample: its figures come from the last window, and the other two show whether the
circuit has settled (section Settling). You can ask for another window length with `--periods N`, for
windows that start at a given time with `--from TIME_NS` (the whole periods from there to the end, split
into three), or for the last window alone with `--windows 1`. The gm_eff script takes the last 8 periods.
The file must cover at least 2 whole periods and at least the periods asked for.

## Input files

Write the file from the ngspice control block with both variables set, so that it has one time column
and a line of vector names:

    set wr_singlescale
    set wr_vecnames
    wrdata quad.txt v(out_i_p) v(out_q_p) v(out_i_n) v(out_q_n)

The scripts find each column by its name, in any order. A voltage may be written as `v(NAME)` or as a
bare `NAME`, and a name matches when it equals the expected node or ends with it after a subcircuit
prefix (`v(xdut.out_i_p)`). A current may be written as `i(NAME)` or `NAME#branch`, with the same rule
(`i(v.xdut.vd)`). Lines starting with `#` above the vector names are skipped.

A script stops with a message on stderr and a non-zero exit status, and prints no figure, when the file
is missing or empty, has no vector names or a first vector other than time, names time more than once
(written without `wr_singlescale`), lacks an expected vector or matches it twice, has a row with the wrong
number of fields or a field that is not a finite number, has a time that does not increase, or covers
too few periods.

## Quadrature figures

Run the script on the quad bench's file with the LO frequency in GHz:

    tclsh scripts/kq_quad.tcl quad.txt 5.4
    tclsh scripts/kq_quad.tcl quad.txt 5.4 --periods 4 --core b0,b1,b2,b3

It reports progress on stderr and prints each figure once on stdout as `name = value`. The four outputs
are taken in their lagging order I+, Q+, I-, Q- (`out_i_p`, `out_q_p`, `out_i_n`, `out_q_n`). The lag of
an output behind the one before it is the phase of the earlier output minus its own, wrapped to
(-180, 180], so that a correct generator gives four steps of +90 degrees.

| figure | unit | definition |
|---|---|---|
| order_ok | 1 = met | 1 when each of the four steps I+ to Q+, Q+ to I-, I- to Q- and Q- to I+ is a lag between 45 and 135 degrees, else 0 |
| phase_err_deg | degree | the largest distance of the four steps from 90 degrees |
| phase_iq_deg | degree | the lag of (Q+ - Q-) behind (I+ - I-), minus 90 degrees, signed |
| amp_imb_db | dB | 20 log10 of the largest fundamental amplitude over the smallest, over the four outputs |
| swing_min_vpp | V | the smallest single-ended peak-to-peak of the four outputs |
| step_1_deg to step_4_deg | degree | the four lags I+ to Q+, Q+ to I-, I- to Q- and Q- to I+ |
| amp_i_p_v, amp_q_p_v, amp_i_n_v, amp_q_n_v | V | the fundamental amplitude of each output |

With `--core I_P,Q_P,I_N,Q_N` the script also reads the core's four phase nets, in the same lagging order
(the quad bench passes `b0,b1,b2,b3`, link B's outputs before the buffers), and prints every figure of the
table again for them with the prefix `core_` (`core_phase_err_deg`, `core_amp_imb_db`,
`core_swing_min_vpp`, `core_step_1_deg` and so on). A miss can then be placed in the filter core or in the
buffers. A named core net that is absent from the file stops the script like a missing output.

**order_ok** tells whether the generator works at all. A swapped pair of outputs or a reverse rotation
makes at least one step negative or close to a half period, and the figure drops to 0.

**phase_err_deg** is the systematic phase error that the specification limits. Each of the four steps is
taken from the fundamentals alone, so a harmonic that shifts the zero crossings does not move it. The
figure is never negative. When the order is wrong, steps near 180 degrees make its value depend on
rounding, and only order_ok should be read.

**phase_iq_deg** is the quadrature error of the two differential signals that the mixer uses, and the
quantity whose spread over the mismatch samples the specification limits. It is positive when the Q pair
lags the I pair by more than 90 degrees. A 1 degree extra lag of Q+ alone gives +0.5 degrees, and a
Q- alone 1 degree early gives -0.5 degrees.

**amp_imb_db** is the amplitude imbalance of the specification, taken from the fundamentals. A peak
reading would report an output with more harmonic content as larger even at an equal fundamental.

**swing_min_vpp** is the largest sample minus the smallest sample of each output over the same window,
including the interpolated window ends, and the smallest of the four. Unlike the other figures it is a
peak value, because the specification's swing is the voltage that the mixer switch sees. A time step of
2 ps reads the peak-to-peak of a 0.6 V sine at 5.9 GHz low by at most 0.8 mV.

## Settling

A figure taken before the circuit has settled under signal is not a figure. The first cut read 0.77
degrees after 100 LO periods and 0.08 degrees after 300, because its buffers' bias moved with a time
constant near 16 ns, and a check of the difference between two windows passes such a slow drift. The
script therefore measures every figure in each of the three windows, F1, F2 and F3, and takes the
changes d1 = F2 - F1 and d2 = F3 - F2. For a figure that settles exponentially, the ratio r = d2 / d1 lies
between -1 and 1, and F3 is still d2 r / (1 - r) from its end value. That remainder is printed for each
signed step, for the imbalance and for the swing, of the outputs and of the core:

| figure | unit | definition |
|---|---|---|
| settle_step_1_deg to settle_step_4_deg | degree | what is still to come on each step, d2 r / (1 - r) |
| settle_amp_imb_db | dB | the same for amp_imb_db |
| settle_swing_min_vpp | V | the same for swing_min_vpp |
| core_settle_... | | the same for the core's phase nets |

A change d2 within a floor counts as settled, and its remainder is d2 itself. The floors are 0.02
degrees, 0.01 dB and 5 mV. The phase floor is the scatter that the simulator leaves between windows of a
settled core at typical with a relative tolerance of 1e-4, so a smaller remainder cannot be told from
zero in these runs. The script stops with an error, and prints no figure, when a change above its floor
does not shrink (|r| of 1 or more) or when a step's remainder exceeds 0.02 degrees, the settling line of
the phase error budget. It names each figure that failed and logs the three values of every figure, so
you can see which block has not settled.

## Which core netlist a run used

Before quad's figures, its post command runs `scripts/kq_core_netlist.tcl` on the deck that the sign-off
ran (`run.sp` in the run's folder, with the `cells.spice` that it includes). The script finds the one
`.subckt kq_core` of that deck, says on its log line where it came from, and prints
`core_extracted = 1` when the sign-off wrote it as Magic's extraction (its heading comment says
"extracted") and `core_extracted = 0` for the schematic. A deck with no kq_core, or with two, or a file
that cannot be read, stops the post with an error, so no figure of the run stands.

## Transconductance figures

Run the script on the gm_eff bench's file, which holds the gate voltage `v(g)`, the current `i(vd)` of the
probe source in series with the drain, and optionally the drain voltage `v(d)`:

    tclsh scripts/kq_gm_eff.tcl gm.txt 5.4
    tclsh scripts/kq_gm_eff.tcl gm.txt 5.4 --sign -1

ngspice gives `i(vd)` as the current that flows into the probe's positive node, through the source, and
out of its negative node. The script needs the current that the inverter drives into the drain node. That
is `i(vd)` when the probe's positive node is the inverter's output and its negative node the drain load,
and `-i(vd)` with `--sign -1` when the probe is placed the other way round. Every gm_eff deck states which
it uses.

| figure | unit | definition |
|---|---|---|
| gm_eff_ms | mS | abs(I1) / abs(V1), with V1 the gate fundamental and I1 the fundamental of the current into the drain |
| xi_deg | degree | arg(I1 / (-V1)), wrapped to (-180, 180] |
| v_amp_v | V | abs(V1) |
| i_amp_ua | uA | abs(I1) |
| vd_amp_v | V | the drain fundamental's amplitude, printed only with a `v(d)` column |
| vd_phase_deg | degree | the drain fundamental's phase relative to the gate, printed only with a `v(d)` column |

**gm_eff_ms** is the effective transconductance of the inverter at its real amplitude and load, the ratio
of the fundamentals of its output current and its gate voltage.

**xi_deg** is the phase of the output current relative to an ideal inverting transconductor, for which it
is 0. A current that lags gives a negative xi_deg, so a 5 degree lag prints -5. A non-inverting stage
prints a value near 180 degrees. Note that the model writes the transconductance as gm,eff exp(-j xi)
with xi positive for a lag, which is -xi_deg.

**vd_phase_deg** is about 180 degrees for an inverter that drives a resistive load, and tells the model the
drain phase at which gm_eff_ms and xi_deg were taken.

## Tests

The tests run the commands on synthetic files with known answers and on broken files:

    tclsh tests/measure/run.tcl

They print one line for each case and close with `N passed, N failed`, and they exit non-zero when any
case fails. The synthetic waveforms are written by `tests/cases/measure/make_cases.tcl` on a
non-uniform time grid (steps of 0.4 to 2.2 ps from a fixed-seed generator) with a 10% third harmonic, and
the first test checks that the committed files are exactly what the generator writes. The known answers
are exact quadrature at 5.4 and 5.9 GHz, a Q+ lag of 0.6 exp(-t / 0.5 ns) degrees whose remainder the
script must predict within 0.003 degrees, a lag of 1.0 exp(-t / 16 ns) degrees and a steady ramp of 0.05
degrees per ns, which must both stop the script, the core's nets beside exact outputs with Q+ 1 degree
late and I- 1 dB high, 1 degree skews of Q+, Q- and I- (phase_err_deg 1.000 and
phase_iq_deg of +0.5 or -0.5 within 0.01 degrees, the I- case at 4.9 GHz), swapped and reversed phase orders, steps of 50 and 40
degrees on either side of the order limit, 0.3 dB and 0.44 dB amplitude steps with the largest and the
smallest output in different places, a factor of 2 up and down (6.02 dB), equal fundamentals with unequal
harmonics, and inverting transconductors of 2.0 and 4.0 mS with a 5 degree lag, with and without the sign
flag, beside a non-inverting one. The broken inputs are a missing file, an empty file, the vector names
alone, rows without names, a row cut short, a garbled number, a nan, a row with an extra field, two rows
out of time order, a missing and a doubled column, a file without wr_singlescale, 1.5 periods of data,
and bad command-line arguments. Each must fail with its own message and print no figure. The core
netlist script is tested on five small decks in `tests/cases/measure/core_*`: the schematic inlined, the
extraction in the cells, no core, the core twice, and a deck that is not there.
