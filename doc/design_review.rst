Design review
=============

The plan was reviewed before the first circuit by reading the specification, the plan, the locked
limits, the reference paper and the kit's files; nothing was simulated then. A second reading of the
plan and the specification added three more cases. The table keeps each failing case, its severity,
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
     - Model with gm,eff, ξ and output admittance per inverter pair, both links solved together.
     - Not built yet; model_agreement is open.
   * - 3
     - The power budget was about 3 mW short.
     - high
     - Separate ``vdd_buf`` pin; quad prints ``power_vdd_mw`` and ``power_buf_mw`` beside ``power_mw``.
     - ``signoff run`` quad at typ, 5.4 GHz: 7.03 mW, of which 2.50 mW from vdd and 4.53 mW from vdd_buf.
       Met against 14 mW.
   * - 4
     - DC-coupled links were not self-biased; trip-point offsets multiplied from stage to stage.
     - medium
     - Every link inverter's gates are AC-coupled through their own cap_cmim (at least 5x the gate: 45 fF
       on a 6 fF nmos gate, 84 fF on a 14 fF pmos gate) with their own rppd bias, time constant 3.0 ns.
     - The startup bench prints every self-biased gate's and output's distance from its own settled DC
       point (settle_err_mv): worst 11.0 mV at slow_hot 5.9 GHz, against 60 mV.
   * - 5
     - CI time was undercounted.
     - medium
     - Runs start from the operating point; one thread per ngspice run; faults aimed at short benches.
     - ``.ci/run`` prints its time. The sign-off run took 25 minutes on 8 cores, 22 of them in the spec
       rows, because a quad run takes about 85 s on one thread.
   * - 6
     - Mismatch by longer channels breaks power and edges.
     - medium
     - L = 0.13 um throughout; separate instances, no ``m=`` on own subcircuits.
     - phase_mismatch at typ, 30 fixed seeds: 1.99° sigma against 0.7°, open. The buffers' 30-seed design
       run gives 1.35 ps of delay sigma per path against the 0.15 ps share.
   * - 7
     - The pattern without signal oscillates at rest, and no planned bench saw it.
     - high
     - Common-mode damping inverters on each opposite-phase pair of both links; the idle bench kicks
       link A's node a0 with 100 uA for 100 ps after a differential step.
     - ``signoff run`` idle at every corner and frequency: worst ripple 2.2 mV at slow_hot 4.9 GHz, against
       10 mV. The planted fault that leaves the damping out is caught by the same row: 1045 mV at slow_cold
       5.9 GHz.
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
       readers; 4899 and 5901 MHz stop with an error.
   * - 10
     - The decoder's slacks were undefined.
     - medium
     - SDC with a virtual clock and port delays.
     - Not built yet; the flow rows are open.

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
     - Not built yet: no layout. Every row is judged on the schematic and marked so.
   * - 2
     - A constant-gm reference does not hold gm,eff in large signal, and the hot fast case has no row.
     - high
     - The limit current is a supply fraction across an rppd, not a constant-gm cell. The crossing runs
       (ff, fast passives, 85 C, at 1.08 and 1.32 V) are still to be made.
     - Still open and listed: the supply fraction moves the wrong way with the supply, and the crossing
       runs have not been made.
   * - 3
     - The model agreement row can read zero when the model's phase error has the wrong sign.
     - high
     - phase_diff_deg is to be the largest difference of corresponding signed steps; quad already prints
       the four signed steps ``step_1_deg`` to ``step_4_deg``.
     - Not built yet: no model.
