Design review
=============

The plan was reviewed before the first circuit by reading the specification, the plan, the locked
limits, the reference paper and the kit's files; nothing was simulated then. A second reading of the
plan and the specification added three more cases. The first cut was then reviewed by rerunning its
quad bench with the core's phase nets read before the buffers (findings C1 to C6), and the second
version of the plan was reviewed with an ideal eight-node solution of both links (R2-1 to R2-5). The
drawn core was then reviewed by its extraction and by design runs on it (D1, D2), the second cut by
its sign-off run and design experiments (S1 to S7; S8 on the documents), and version 3 of the plan
by a third reading worked by hand (T3-1 to T3-5). The table keeps each failing case, its severity,
the fix or the reason for none, and the test or run that covers it, with the figure that run gave.
Figures name their runs; "open" means the case is on the list that CI prints (``signoff/pending``).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - 1
     - Γ spread over the corners exceeds what two links can hold (slow_cold code 0 at 4.9 GHz against
       fast_cold code 7 at 5.9 GHz).
     - critical
     - Split-gate link inverters whose footers limit the average current, the current mirrored from a
       supply fraction across an rppd; stagger of link B's capacitors against link A's (1.44 : 1).
     - ``make gamma-table``: Γ 0.403 at slow_cold code 0, 1.146 at fast_cold code 7, a spread of 2.85 : 1
       (target about 1.7 : 1). Loaded estimate from design runs of the quad bench at the core's outputs:
       3.47° at slow_cold 4.9 GHz and 3.13° at fast_cold 5.9 GHz, against 1.0°. Open: the limit current
       falls at the slow corner; a reference that holds it is the next lever. See the design notes.
   * - 2
     - The model as first planned cannot agree with the transistors to 0.3°.
     - high
     - ``model/kq_top.sv`` solves both links' eight nodes together with each inverter's gm,eff, ξ and
       output admittance (taken from a second run with a known 20 fF step on the phase nets), each link
       capacitor, each node's load and each buffer path's phase against amplitude.
     - Design run of the model bench at twelve points (24 Dec 10:38): phase_diff_deg at most 0.216° where
       the schematic settles, no figure at the three unsettled points. With each buffer path read at the
       model's own node amplitude, at most 0.145° at the ten points that settle in the sign-off run of 24 Dec 18:16,
       no figure at the two that do not (open). The half-size link
       capacitor moved the transistors to 6.60° and the model to 6.63° (design run on a copy), and the
       fault is caught by phase_error_typ.
   * - 3
     - The power budget was about 3 mW short.
     - high
     - Separate ``vdd_buf`` pin; quad prints ``power_vdd_mw`` and ``power_buf_mw`` beside ``power_mw``.
     - Sign-off run of the second cut, quad at typ, 5.4 GHz: 13.68 mW, of which 3.61 mW from vdd and
       10.07 mW from vdd_buf. Met against 14 mW; the buffers take 2.6 mW over their 7.5 mW budget.
   * - 4
     - DC-coupled links were not self-biased; trip-point offsets multiplied from stage to stage.
     - medium
     - Every link inverter's gates are AC-coupled through their own cap_cmim (at least 5x the gate: 45 fF
       on a 6 fF nmos gate, 84 fF on a 14 fF pmos gate) with their own rppd bias, time constant 3.0 ns.
     - The startup bench prints every self-biased gate's and output's distance from its own settled DC
       point (settle_err_mv): worst 1.05 mV at slow_cold 5.9 GHz in the sign-off run of the second cut,
       against 60 mV.
   * - 5
     - CI time was undercounted.
     - medium
     - Runs start from the operating point; one thread per ngspice run; faults aimed at short benches.
     - ``.ci/run`` prints its time and each sign-off run's CPU-minutes: on the second cut 833 s in all on
       8 cores and 96.4 CPU-minutes for the whole generator's sign-off; the CPU table of the design notes
       gives it run by run.
   * - 6
     - Mismatch by longer channels breaks power and edges.
     - medium
     - L = 0.13 um throughout; separate instances, no ``m=`` on own subcircuits.
     - phase_mismatch at typ, 30 fixed seeds (sign-off run of the second cut): 2.99° sigma against 0.7°,
       open; read at the core's phase nets in the same seeds 0.38°, so the buffers take 2.78°. With the
       four buffers on one bias line (third attempt, sign-off run of 24 Dec 18:16): 1.53°, core 0.36°, buffers
       1.50°; open.
   * - 7
     - The pattern without signal oscillates at rest, and no planned bench saw it.
     - high
     - Common-mode damping inverters on each opposite-phase pair of both links; the idle bench kicks
       link A's node a0 with 100 uA for 100 ps after a differential step.
     - Sign-off run of the second cut, idle at every corner and frequency: worst ripple 0.058 mV at
       slow_cold 5.9 GHz, against 10 mV (0.048 mV in the sign-off run of 24 Dec 18:16). The planted fault that leaves
       the damping out is no longer caught (at most 0.093 mV without it, 0.078 mV in that run): see R2-1.
   * - 8
     - The start-up row had no band code.
     - medium
     - The startup deck sets the band pins from the table at ``{freq_ghz}`` and prints the code.
     - ``signoff run`` startup at 4.9, 5.4 and 5.9 GHz at every corner, codes 0, 4 and 7.
   * - 9
     - 5.4 GHz sat on a band edge that each reader could break its own way.
     - medium
     - One table in whole MHz, ``data/kq_band_table.spice``; one integer rule in ngspice, Tcl and
       SystemVerilog; every deck prints ``band_code``.
     - ``make test-logic``: 4900, 5399, 5400, 5401 and 5900 MHz give codes 0, 3, 4, 4 and 7 in all three
       readers; 4899 and 5901 MHz stop with an error. The model bench stops when its two runs or the model
       took different codes; the logic bench checks the model's code at the same edges (46 checks, 0
       failed on RTL and gate netlist, ``benches/logic/kq_logic.sh``).
   * - 10
     - The decoder's slacks were undefined.
     - medium
     - ``flow/constraint.sdc``: a 5 ns virtual clock, 30% of it as input and output delay on every pin;
       ``flow/kq_slack.tcl`` times each of the 14 outputs at each corner alone and fails on one left out.
     - ``make flow`` (design run, 24 Dec): 1.307 ns of setup slack (slow corner) and 3.136 ns of hold
       slack (fast corner) with a 5% derate, 0 route violations, 14 outputs timed at both corners.
       ``make test-flow``: constraints without delays, without output delays and without en_b[6]'s delay
       each make the slack script fail.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - The rows that must hold on the extracted layout can pass on the schematic core, because every deck
       includes the schematic of the core.
     - high
     - When the core is drawn, quad loads the extracted core for phase error, amplitude and swing at every
       corner and frequency, and the schematic for mismatch alone, and prints the netlist used.
     - The core is drawn, but the sign-off runs a row's mismatch samples on the same netlist as its corner
       runs, so one configuration cannot do both (a ``tool:`` row in ``signoff/pending``). Every row is
       judged on the schematic and marked so; the twelve corner points on the extracted core are a design
       run of ``benches/kq_extracted.toml`` (design notes), where only fast_cold meets the rows.
   * - 2
     - A constant-gm reference does not hold gm,eff in large signal, and the hot fast case has no row.
     - high
     - The limit current is a supply fraction across an rppd, not a constant-gm cell. The crossing runs
       (ff, fast passives, 85 C, at 1.08 and 1.32 V) are still to be made.
     - The supply fraction was replaced by kq_bias, a delta-VGS reference, which still follows the supply
       (0.57 : 1.30 from slow_cold to fast_cold; listed). The crossing runs (``make crossings``, 24 Dec,
       six corners at 5.9 GHz, schematic) all settle and meet the rows, at most 1.27° at ss, 1.08 V,
       −40 °C with fast passives.
   * - 3
     - The model agreement row can read zero when the model's phase error has the wrong sign.
     - high
     - phase_diff_deg is the largest difference of corresponding signed steps (``step_1_deg`` to
       ``step_4_deg``), ``scripts/kq_model_compare.tcl``.
     - ``make test-model``: steps erring by +1° against −1° give 2.0°, beyond the 0.3° row, with equal
       unsigned errors; a missing, garbled or repeated step stops the script.

Findings of the review of the first cut
---------------------------------------

Figures of the second cut are from the schematic with estimated wire loads unless they say extracted.
"Design run" means ``signoff sim signoff/kudu_quad.toml BENCH --corner C --at freq_ghz=F --samples 0``,
one thread, recorded in the block's notes with its time; "sign-off run" means CI's ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - C1
     - quad measured before the circuit settled: 0.77° after 100 LO periods at typ 5.4 GHz, 0.08° after
       300, the core unchanged at 0.74°.
     - high
     - quad takes three 8-period windows (84 to 108 periods), prints the remainder of every signed step,
       of the imbalance and of the swing, for the outputs and the core, and stops when a figure does not
       decay or a step's remainder exceeds 0.02°. Every bias time constant is at most 4 ns.
     - ``make test-measure``: a drift of 0.6·exp(−t/0.5 ns)° is predicted within 0.003°, drifts of
       1.0·exp(−t/16 ns)° and 0.05°/ns stop the script. The first cut's own typ 5.4 GHz record is
       rejected (step 1 still 0.29° from its end value). Sign-off run: see the README's results.
   * - C2
     - The buffers gave no swing at slow_cold and slow_hot (1 to 11 mV).
     - critical
     - kq_buffer is three split-gate stages, each nmos gate on a mirror of kq_bias, each pmos gate
       self-biased; both gates AC-coupled.
     - Buffer alone at 5.9 GHz from a 0.46 to 0.49 Vpp node (design runs, ``doc/notes/buffer.md``):
       1.16, 0.91, 0.88 and 1.33 Vpp at typ, slow_cold, slow_hot and fast_cold. The core gives only 0.23
       Vpp at the slow corners, so the buffer became five stages: in the sign-off run of the second cut
       the outputs swing at least 0.97 V wherever they settle, but they do not settle within 108 periods at
       slow_cold 5.4 and 5.9 GHz and slow_hot 5.9 GHz: open.
   * - C3
     - The buffers' AM-to-PM turned the core's −3.07° and 0.42 dB into −5.0° at fast_cold 5.4 GHz.
     - high
     - Fewer stages (three) and a core imbalance held near 0.4 dB; the core's own error is now within
       about 1°.
     - Buffer alone: 1.7 to 2.8°/dB against 0.5°/dB (three stages), open. Sign-off run of the second cut:
       at fast_cold the outputs read 0.16, 0.82 and 1.10° against the core's 0.16, 0.33 and 0.49° (4.9,
       5.4, 5.9 GHz), so the buffers still add up to 0.6° there.
   * - C4
     - The core's fast corner was the outlier: −2.23 to −3.43° at fast_cold; the link inverter's pmos
       half carried no limit.
     - high
     - One reference for every line (kq_bias, delta-VGS); footer and header limits at about 11 times the
       rest current; link capacitor sides 4.8 and 5.8 µm from 14 settled stagger runs.
     - Core phase error at every corner and frequency (design runs, ``doc/notes/core.md``): at most
       1.04° (typ 4.9 GHz), −0.11 to −0.88° at fast_cold. Link A's Γ spread 1.47 : 1. Sign-off run of the
       second cut, with the five-stage buffers' load: at most 1.53° (slow_cold 4.9 GHz), 0.16 to 0.49° at
       fast_cold.
   * - C5
     - The Γ table of a bare inverter (drain pinned by 10 pF, 40 periods) did not describe the circuit.
     - medium
     - The gm_eff bench runs the whole circuit as quad does and takes each pair's gm,eff and ξ from the
       sum of its devices' channel currents; link A's two pairs apart.
     - gm_eff, typ 5.4 GHz (design run, 119 s): Γ 1.358 and 1.207 for link A's pairs, 0.908 and 0.919
       for link B's. The output admittance per pair is not built yet.
   * - C6
     - The short benches cost as much as quad runs; noise and isolation each ran a full transient.
     - medium
     - startup steps at most 0.5 ns (20 s a run at slow_cold, was 205 s); idle at most 20 ps (42 s);
       noise takes its carrier after 64 periods and isolation runs 40 periods. CI prints each sign-off
       run's CPU-minutes beside its wall time.
     - Sign-off run of the second cut: startup 19.8 s, idle 26.8 s, noise 47.5 s and isolation 27.4 s a
       run on average, 24 CPU-minutes for the 48 runs against the quad runs' 67 (CPU table of the design
       notes).

Findings of the second review of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - R2-1
     - Damping inverters on their thresholds: too weak at slow_cold or too strong at typical.
     - high
     - Split-gate damping inverters biased from kq_bias (lines bnd and bpd).
     - idle at code 7 prints each damping inverter's conductance at rest: 0.133 of the link's gm at rest
       at slow_cold 5.9 GHz (109.4 µS against 1641 µS) and 0.159 at fast_cold 5.9 GHz (216.9 µS against
       2722 µS), inside 0.13 to 0.17. The planted fault that leaves the damping out is no longer caught by
       idle, because the links are now stable without it (sign-off run: at most 0.093 mV without the
       damping): listed in ``signoff/pending``. quad without the damping (design runs) moves the phase
       error by at most 0.64° and misses no row at the eight points run (4.9 and 5.9 GHz, design notes).
   * - R2-2
     - A two-window settling check passes a slow drift.
     - high
     - Three windows and the remainder from the ratio of the second change to the first (C1).
     - ``make test-measure``: the 16 ns drift stops the script.
   * - R2-3
     - The CPU budget did not hold at its own ceilings.
     - high
     - Short benches shortened (C6); the CPU table run by run in the design notes.
     - CI prints the CPU-minutes of each sign-off run: 146.2 for the whole generator with the model (24 Dec
       14:18; 96.4 before the model) and 194.4 for the final circuit (24 Dec 18:16), where every bench ran
       30 to 50% slower with eight sharing the machine (quad alone, two sharing: 107.3 s before the buffer
       change, 107.5 s after). A quad run takes 122 to 157 s on the schematic (sign-off run of 18:16) and
       299 to 324 s on the extracted core (design run), against the 90 s target: open.
   * - R2-4
     - The phase-error split did not close at the buffer's own limit.
     - medium
     - quad prints the core's imbalance; the core is held near 0.4 dB.
     - Core imbalance at most 0.41 dB (slow_cold 4.9 GHz, sign-off run of the second cut).
   * - R2-5
     - The model's buffer term had no source in CI.
     - medium
     - The model bench measures each buffer path's phase and amplitude against its link B node in its own
       two whole-circuit runs, at the same corner, frequency and code.
     - Design run of the model bench: 1.1 to 3.0° per dB over the twelve points, used by the model at
       each; model_agreement as for finding 2.


Findings on the drawn core
--------------------------

Held on the first drawn core by reading the couplings between its phase nets in the extraction and by
running the whole generator on it (design runs, recorded in the layout notes and the design notes).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - D1
     - Equal totals, unequal neighbours: every phase net's capacitance agreed within 0.7%, but a1-a2
       coupled 14.9 fF and a3-a0 4.7 fF (b1-b2 8.7 fF, b3-b0 3.2 fF); four lines side by side give a ring
       of four phases only three neighbour pairs, and the first capacitor square stacked C1 over C2 and
       C3 over C0.
     - high
     - A vss line between every two phase lines; a circulant capacitor square; the row
       phase_coupling_balance in ``signoff/kq_core.toml``.
     - Sign-off run of kq_core: neighbour couplings within 1.9 fF in link A and 0.9 fF in link B,
       phase_coupling_balance 1.82% and phase_net_balance 1.95% (limits 2%). ``make test-rules``: a ring
       with one coupling short or one opposite coupling high gives the expected figure.
   * - D2
     - The core was sized without its wiring: 103 fF on each a net and 68 fF on each b net against link
       capacitors of 35 and 51.5 fF leave its phase nets a tenth of their schematic swing.
     - critical
     - Not fixed: new cells with less wiring, and link capacitors large against what is left, with power
       moved from the buffers to the core.
     - Design run of ``benches/kq_extracted.toml``, twelve points: only fast_cold meets the corner rows
       (at most 1.29°); the typical and slow points do not settle, with 0.024 to 0.041 Vpp at b0 to b3.
       Open (``extracted_rows``).


Findings of the review of the second cut
----------------------------------------

Held on the second cut by its sign-off run, a reading of its netlists and notes, a quad run of its
extracted core and three design experiments on its buffers (recorded in the plan). The third cut is the
circuit of version 3 of the plan on the schematic, with estimated wire loads at the drawn core's budget
in kq_top (20 fF on each of a0 to b3, 30 fF on p and n, 2 fF between neighbouring phases). "Sign-off
run" below is ``signoff run signoff/kudu_quad.toml`` on a clean clone of 99dc89b, the third cut's circuits (25 Dec 05:20, SIGNOFF PASS);
"design run" is ``signoff sim`` by hand, recorded in the notes it names.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - S1
     - The filter's impedance was set by the schematic: link capacitors of 35 and 51.5 fF against 59 fF
       of cells and 37 fF of wiring on each a net, so the extracted core passed a tenth of its swing.
     - critical
     - Link capacitors of 71.5 and 89 fF at typical, at least three times the 20 fF budget at bcs (64.6
       and 80.4 fF), link inverters of 6.3/12.6 µm, an input stage of 36/72 µm, sized against the
       estimated wire loads in kq_top (core notes, "Version 3").
     - Sign-off run: every corner row met at all twelve points with the wire loads (phase error at most 1.162°,
       imbalance at most 0.095 dB, swing at least 0.879 V).
       quad prints the amplitude at p, n, a0 and b0: link B's narrowest node 0.428 to 0.774 Vpp, p 0.567
       to 0.857 Vpp (sign-off run), below the plan's 0.5 and 0.8 Vpp at the slow corners
       (open, ``link_b_amplitude``). On the drawn core: open until the core is redrawn to the budget
       (``extracted_rows``).
   * - S2
     - The power split was inverted: the buffers took 10.07 of 13.68 mW in five class-A stages.
     - critical
     - Two split-gate stages a path, 1.37 mW a buffer at typical 5.4 GHz (buffer notes).
     - Sign-off run: supply_power 13.29 mW (vdd 7.78, vdd_buf 5.50) against 14. Design experiment quad_split (one supply a block, 25 Dec
       04:14): buffers 5.50 mW with 0.25 mW of mirrors against 6.3, link A 1.94 against 2.0, link B 1.84
       against 1.7, input stage 3.44 against 2.5 (open, ``power_split``).
   * - S3
     - The buffers' mismatch did not follow their input amplitude, and neither amplitude nor splitting
       fingers cured five stages.
     - high
     - Two stages; the per-stage cause found class by class and device by device; stage 1's nmos at
       0.18 µm and every pmos as six two-finger instances (buffer notes, "Mismatch").
     - Sign-off run: phase_mismatch 0.645° against 0.7° (core 0.200°, buffers 0.590°). Buffers-alone deck, four buffers on kq_bias, 30
       seeds: 0.637° (buffer notes).
   * - S4
     - Every row was judged on the schematic, while the specification's main rows are on the extracted
       layout, and the extracted core must carry the mismatch samples too.
     - high
     - Estimated wire loads at the budget in kq_top until the core is redrawn; then kq_core's layout key.
     - Open until the core is redrawn to the budget: the present drawing carries 95.6 fF on each a net
       and 56 to 58 fF on each b net (sign-off run of kq_core); with its extraction in kq_top in place of
       the schematic and the wire loads (a run outside CI, no deck committed) the output swing fails at
       both slow corners and at typical 5.9 GHz (``extracted_rows``, ``quad_netlists``).
   * - S5
     - Two points did not settle within 108 periods: five AC-coupled stages rang on link B's start-up.
     - high
     - Two stages, no damping cells, link and input bias at 1.5 to 1.6 ns.
     - Sign-off run: quad settles at all twelve points within 108 periods (at most 0.0016° still
       to come on any step, slow_hot 5.9 GHz). Not within 60 periods (three points at 5.9 GHz) nor 84 (slow_hot 5.9 GHz) (design
       runs of 25 Dec 03:56 and 04:00; open, ``settling_window``).
   * - S6
     - A quad run on the extracted core cost twice a schematic run, which breaks the CPU budget once the
       extracted core joins the sign-off.
     - medium
     - The plan's levers, to be applied to the redrawn core.
     - Open until the core is redrawn: the timed extracted run is the first step there. Schematic sign-off
       run: 156.2 CPU-minutes against 150; CI's runs of the same work printed 132.9, 124.6 and 131.7,
       and 319.9 in its run of 25 Dec 14:47 on threads about half as fast (open, ``cpu_budget``; design
       notes, "CPU").
   * - S7
     - The damping cells were not needed by the second cut's links but put 11 fF on every phase net.
     - medium
     - The idle bench without the cells at all twelve points; the cells, their lines in kq_bias, their
       ports and their planted fault taken out; the second circuit fault that the specification asks
       for is now q_outputs_swapped (swapped Q outputs in kq_top, judged by function_typ).
     - Design runs of the idle bench without the cells (core notes, "Damping"): at most 0.136 mVpp
       against 10 mVpp. Sign-off run: stability_idle at most 0.011 mV.
   * - S8
     - The documents left the LO's waveform and level unnamed, called the extracted core not run, and
       gave the noise node and formula loosely.
     - medium
     - Pin tables, results and pending rows rewritten.
     - Benches read; no new run.

Findings of the third review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - T3-1
     - The filter's power split could not carry the amplitude that the impedance budget asked for.
     - critical
     - Wiring at most 20 fF (30 fF on p and n) with C at least three times it at bcs; a flat reference
       (kq_bias notes); the split taken from the class-B floors (core notes, "Power and class-B floors").
     - Reference: every line within 0.914 to 1.035 of typical at the four corners (kq_bias notes, lines
       deck). Amplitudes and split: as S1 and S2; p reaches 0.8 Vpp only at fast_cold 4.9 GHz, since
       the input stage runs class A at about twice its floor (open, ``link_b_amplitude``,
       ``power_split``).
   * - T3-2
     - A 5.0 mW buffer line was below what the output stages alone need.
     - critical
     - Buffers 6.3 mW with their mirrors; the output stage sized for 60 ps edges at slow_hot 5.9 GHz.
     - quad_split: 5.50 mW on vdd_buf and 0.25 mW of mirrors at typical 5.4 GHz. Buffer alone: edges
       52.5 ps at slow_hot 5.9 GHz, 59.6 ps at slow_hot 4.9 GHz (buffer notes).
   * - T3-3
     - The buffers' mismatch share could not close.
     - high
     - The classes of the kit's draws turned on one at a time, then device by device; two stages.
     - Buffer notes, "Mismatch": the second cut's class record and this buffer's device record (threshold
       of the two nmos, length of the pmos); buffers-alone 0.637°, delay σ 0.33 ps a path against 0.31
       (open, ``buffer_budgets``); sign-off run: phase_mismatch 0.645°.
   * - T3-4
     - A plain DC-coupled last stage could not hold its trip point.
     - high
     - No stage is DC-coupled. The plan's plain AC-coupled self-biased output stage was built and gave
       0.53 against 0.70 Vpp at slow_hot at the same power, since it rests in weak inversion there; the
       output stage is split-gate on the bias line, its pmos gate from a divider of its output (buffer
       notes, design failures 1 and 4).
     - Sign-off run: output_swing at least 0.879 V (slow_hot 5.9 GHz) against 0.85 V. The split-gate output stage stands against the plan's
       topology (open, ``buffer_budgets``).
   * - T3-5
     - The CPU table did not hold with every quad row on the extracted core.
     - high
     - The plan's levers, on the redrawn core.
     - Open until the core is redrawn: the first settled extracted quad at slow_cold 5.9 GHz is timed
       there. On this cut's schematic the sign-off run took 156.2 CPU-minutes against 150 and CI's runs
       132.9, 124.6, 131.7 and 319.9 (open, ``cpu_budget``; design notes, "CPU").
