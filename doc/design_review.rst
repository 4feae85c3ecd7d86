Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and worked
concrete cases through it by hand. A second review of the plan followed, also by reading alone. Every
finding that held is listed below with the case that fails, its severity, the fix, and the test or run
that covers it in this project. Figures quoted as covered come from the runs named; a run marked
"outside CI" is a ``make`` target whose result is recorded under ``doc/notes/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss, −40 °C, 1.62 V: a pfet_01v8 mirror needs about 1.17 V of gate drive, so vgp falls to about
       0.35 V, below the OTA's output floor, and the loop can't regulate.
     - blocks accuracy, line, startup
     - Every device on vgp is pfet_01v8_lvt; vgp sits near 0.8 V at ss, −40 °C, 1.62 V.
     - line and loop benches print ``vgp_v`` and ``ota_vds_v`` at −40 °C.
   * - DR2
     - Output devices hung on vgp put 10 to 36 pF there, and start-up takes 24 to 48 µs.
     - real risk to startup
     - The distribution has its own diode references; vgp carries the core pair, its cascodes and
       three small copies. Its total capacitance is noted in ``core_mirror``.
     - startup bench prints ``t99_us`` and the start-up's peak pull-down current ``startup_peak_ua``
       at three temperatures per corner.
   * - DR3
     - ss, −40 °C, a sink in a 3σ sample: two mirror pairs away from the trimmed isrc0, the stack
       reached 5.1 to 6.3 %.
     - real risk to accuracy
     - Each mirror pair of the distribution is sized for σ 0.35 %, the nMOS copy and pMOS reference
       run at 10 µA with output-size devices.
     - accuracy bench, 30 samples at each corner, prints each output's worst error at −40 °C.
   * - DR4
     - ss, −40 °C, codes 0 and 63: the low-current band where only the OTA offset sets the loop's
       direction reaches 46 % of a code's current, so no fixed release current serves every code.
     - real risk to trim and startup
     - The start-up releases when Q1 carries a set share of branch A, compared with a pnp copy.
     - startup bench at codes 0 and 63; ``make startup-samples`` at ss_cold (outside CI).
   * - DR5
     - ss, −40 °C: a cascode bias fed through the cascodes it sets has a zero state of its own.
     - real risk to every row at ss_cold
     - The cascode biases start from resistors; the start-up also pulls vbpc; its sense copy is
       uncascoded.
     - every operating-point bench prints ``released``; ``make startup-variants`` runs a 1 ms ramp and
       a 2 µs dip to 0.5 V at ss_cold (outside CI).
   * - DR6
     - ss, −40 °C, codes 31 to 32 and 0 to 1 with binary R2 segments: switches hand over and the
       steps leave 0.4 to 1.6 %.
     - real risk to trim steps
     - R2a and R2b are each selected one of 64 by an nMOS to vss, exactly one switch in each path.
     - trim bench prints every step at each corner into its log.
   * - DR7
     - Trimmed codes far from the middle: R1's head share moved with the code and tilted the output by
       ±17 ppm/°C.
     - real risk to accuracy
     - R1, R2a and R2b are uniform strings of identical units, so the head share is the same at
       every code.
     - ``make tc-codes`` runs tc with the code forced to 8, 32 and 49 (outside CI).
   * - DR8
     - ss, −40 °C: connect switches sized at typical reach 4 to 5 % of R2 and load the bus.
     - real risk to accuracy and loop_pm
     - Connect switches and R2a's matching switch are sized for at most 1 % of R2 over corners.
     - ``make switch-op`` prints switch resistance and the R2a/R2b current ratio at codes 0, 32 and
       63 (outside CI); loop bench at −40 °C.
   * - DR9
     - A pure 1/R prediction errs by up to 0.45 % because VEB moves with the current.
     - minor
     - The trim procedure predicts with the VEB term and the connect switch.
     - ``tests/test_trim.py``.
   * - DR10
     - The untrimmed spread needed about −20 % of range below code 32.
     - minor
     - x = 1/74: steps 0.73 to 1.35 %, range −23.4 % to +41.9 % around code 32.
     - trim bench prints the range at every corner; accuracy prints the chosen code.
   * - DR11
     - ff, 85 °C: each 0.1 µA that the start-up draws from vgp moves the output by about 10 %.
     - minor
     - The released start-up's pull-downs are standard-Vth, long devices with their gates at vss.
     - ``make iq-hot`` prints the pull-down's leakage at ff, 85 °C (outside CI).
   * - DR12
     - iq at tt: sink loads on the IP's own supply add about 20 µA; the OTA tail diode was missing.
     - minor
     - Sink loads sit on a supply of their own in every bench; the tail diode is in the budget.
     - iq bench.
   * - DR13
     - CI on 2 cores ran 56 to 95 minutes.
     - real risk to CI time
     - Accuracy and tc are operating points from one header; transients stay at 40 µs.
     - the wall time of the whole CI run, recorded in ``doc/notes/ci-time.md``.
   * - DR14
     - The body's tc2 sets a box TC floor of about 52 ppm/°C.
     - minor
     - The R2/R1 ratio is set from simulation for the smallest box TC at typical.
     - tc bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - ss, −40 °C, 1.62 V, code 0: a start-up that lets go early leaves the core flat in its
       low-current band, and a t99 measured against each output's own final value still passes.
     - real risk to startup
     - The startup bench also compares each output's final value with the working operating point
       at the same code, supply and temperature.
     - startup bench, project row ``startup_state`` (at most 1 %; 2·10⁻⁵ % on the schematic in the CI run).
   * - SR2
     - −40 °C: releasing at a quarter share left 11 mV between node a and the sense pnp, against a
       comparator offset σ of about 4 mV.
     - real risk to startup and accuracy
     - The start-up releases when Q1 carries 1/16 of branch A (a quarter-branch copy into four pnp
       units), which leaves 34 to 66 mV.
     - project row ``startup_margin`` (loop bench, at least 20 mV; 34 mV at −40 °C on the
       schematic in the CI run);
       ``make startup-samples`` (outside CI).
   * - SR3
     - ss, 85 °C: a pMOS connect switch with its gate at vss has VSG near VEB (0.57 V) below its threshold
       and eight times its cold resistance.
     - real risk to accuracy
     - Every sense and connect switch, and R2a's matching switch, is a transmission gate with an
       nfet_01v8_lvt on the true select.
     - ``make switch-op`` at ss and 85 °C (outside CI, 1.1 kΩ on the schematic); accuracy bench at ss_cold and ff_hot.
   * - SR4
     - The accuracy row could close on the schematic core, so no trimmed figure would include the
       drawn core's wiring.
     - real risk to accuracy
     - megref_core is drawn and is the sign-off's drawn leaf, extracted with capacitance, so every row
       of the macro, the accuracy row among them, is judged on the extracted core. The routes' resistance
       is bounded by hand at under 0.01 % of output for a, e7 and rtop, and a run with resistance
       extracted moved isrc0 by 0.007 % at tt.
     - accuracy row in the sign-off; ``doc/notes/core-wiring-resistance.md``.

Review of the first circuit
---------------------------

The first complete circuit was reviewed in the same way once every transistor row was met on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - The loop bench measured the phase margin at code 32 alone, while R1, R2 and the sense tap's
       switch change by 1.85 times from code 0 to code 63. Code 0 turned out to be the worst code at
       every corner and temperature (61.5° against 62.6° at code 32, ff_hot, −40 °C, schematic).
     - real risk to loop_pm
     - The loop bench runs codes 0, 32 and 63 and prints the worst as ``pm_deg``, each code's margin
       in its log. The drawn core's own bench runs the same three codes.
     - loop_pm in the macro's sign-off, core_pm in the core's.
   * - CR2
     - The command benches' runs outside the sign-off kept their own table of the three corners, so a
       change to the locked corners would have left the make targets and the trim fit at the old ones.
     - minor
     - The corners are read from the locked limits. The crossings that no locked corner holds are built
       in the same place from a locked corner and named after it.
     - ``tests/test_corners.py``.
   * - CR3
     - An empty file named ``0.01`` stood in the project's root.
     - minor
     - Removed.
     - none needed

The crossings of the specification's ranges that no corner holds were run once each with every
block's shortest bench, outside CI (``make crossings``). Every crossing meets every row. The lowest
phase margin of any run, 59.4° on the schematic, is at ss with low resistors and capacitors, −40 °C and
code 0, a case that the sign-off's corners can't reach because they tie the passives to the process.
The runs are recorded in ``doc/notes/crossings.md``.

Review of the power-down mode
-----------------------------

The power-down pin was planned as the second revision and reviewed in the same way, by reading the
plan, the earlier findings and the circuit as it stood, before the holds were built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PD1
     - Any entry into power-down: node a empties through R2a in about 0.5 µs while the sense emitter
       su stays 0.1 to 0.5 V above it for milliseconds. That is the comparator's zero-state answer, so
       compare falls and the lvt pMOS that drives engage pushes 5 to 20 µA into the engage hold.
     - blocks the power-down current
     - compare is held at vdd by a pMOS on pdb beside the engage hold. The comparator's bias line is
       also clamped to vss, and idle is held at vss, because idle rises once node a falls and would
       turn on xdf against the compare hold (``doc/notes/startup-idle-hold.md``).
     - pd bench, rows ``pd_current`` and ``pd_current_typical``, a transient read 15 to 20 µs after
       entry that prints compare and engage; pd_leak bench, row ``pd_dc_current``, the operating point
       in power-down; planted fault ``idle_hold_on_a``. In the sign-off run on commit f9e66dd (core
       extracted) the worst power-down current was 0.023 µA (ff_hot, 85 °C), 0.0015 µA at tt, and
       the fault gave 85.6 µA.
   * - PD2
     - pd rising: with only the branches cut, ref (1,280 µm² of nMOS gate) and pg (4,320 µm² of pMOS
       gate) empty through their own diodes as 1/t, and the outputs take 6 to 13 µs to fall below
       0.1 µA.
     - blocks the entry time
     - ref is clamped to vss by an nMOS on pd and pg to vdd by a pMOS on pdb, in the distribution.
     - pd bench, row ``pd_entry`` at every corner and at −40, 27 and 85 °C; 0.35 µs at worst
       (ss_cold, 85 °C) in the sign-off run on commit f9e66dd (core extracted).

Review of the power-down as built
---------------------------------

The power-down mode was read as built and run at tt, ss_cold and ff_hot, including a wake-up from
the operating point in power-down, which the benches did not start from at the time.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Every wake-up and every start from the supply ramp, every corner: the outputs peaked at 3.3 to
       11 times their settled value for 0.7 to 0.9 µs (95 µA against 8.8 µA at ff_hot, −40 °C,
       code 0, from the operating point in power-down). The start-up's pull-down followed its gate
       drive and stayed on for about 0.8 µs after release, because the comparator's mirror load had
       to slew back and engage then discharged through 0.25 µA. It took 8.6 pC from vgp after
       release, against about 0.46 pC that doubles the core current (T5).
     - real risk to the radio
     - Each pull-down is a switch on engage in series with a copy of the start-up's resistor bias,
       two keep-alive copies hold the comparator's load in conduction, and an inverter drives
       engage, so the pull-down stops about 50 ns after the crossing and takes about 0.1 pC from vgp
       (``doc/notes/startup-overshoot.md``).
     - rows ``startup_peak`` (startup bench) and ``wake_peak`` (pd bench, both starts), at most 2,
       at every corner and at −40, 27 and 85 °C, codes 0 and 63; planted fault
       ``pulldown_width_slip``.
       In the sign-off run on commit d491abc (core, distribution and start-up extracted) the worst
       start-up peak was 1.19 and the worst wake-up peak 1.27, both at ss_cold and −40 °C, and the
       fault gave 2.56 to 4.18.
   * - W2
     - A power-down of milliseconds ends in the operating point in power-down, where su and the other
       floating nodes have settled elsewhere, but the wake rows started after 20 µs of power-down.
     - real risk, uncovered
     - The pd bench runs a second transient per code that starts from the operating point in
       power-down, checked from its waveforms (row ``wake_op_start``). ``wake``, ``wake_state`` and
       ``wake_peak`` take the worse of the two starts.
     - pd bench, rows ``wake``, ``wake_state``, ``wake_peak`` and ``wake_op_start`` at every corner
       and at −40, 27 and 85 °C.
       In the sign-off run on commit d491abc every start reached power-down, the worst wake-up took
       6.6 µs and every settled output was within 0.00003 % of the working point.

Review of the start-up's bounded pull-down
------------------------------------------

The start-up as changed for W1 was reviewed before it was merged, by reading the specification, the
plan, the kit notes and the circuit, and by runs of the benches and scratch decks at the corners
that stress it: the 10 µs ramp at ss and ff at −40 °C with 1.62 and 1.98 V, 1 ms ramps, 2 µs dips to
0.5 V and 1.1 V, pd pulses down to 50 ns, and hand-applied comparator offsets of 7 to 10 mV in the
early-release direction. Every case started, released once and settled at its own operating point,
with no output above 1.37 times its settled value. A seeded mismatch run of the start-up, ramps at
codes other than 0 and 63 and fast supply steps in operation were not run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SU1
     - tt, 27 °C, code 32: the start-up draws 0.66 µA after release (0.87 µA at ff, 85 °C) against the
       plan's 0.5 µA line, because the comparator's tail is doubled and the keep-alive copies add
       0.08 µA.
     - minor
     - None. The doubled tail and the keep-alive copies are what make the release fast. The
       quiescent row, which holds the whole budget, stays far inside its limit.
     - iq bench, row ``quiescent``.
       20.3 µA at tt in the sign-off run on commit d491abc, against 20.0 µA before the change.

Review of the drawn distribution and start-up
---------------------------------------------

The distribution and the start-up were read as drawn, against their schematics and the plan, and
every row of the macro was run with both blocks extracted (capacitance only) beside the extracted
core. The cases below came from the block sign-offs, from single benches of the macro at tt, ss_cold
and ff_hot while the blocks were drawn, and from the whole sign-off run on commit d491abc. The
extracted blocks' wiring resistance, a seeded mismatch run of either block alone and supply steps in
operation were not run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Every corner: with the start-up extracted, two macro benches read a start-up transistor by its
       schematic name, which Magic's netlist does not keep. ngspice stopped, the sign-off voided the
       whole run, and the rows startup, startup_peak, pd_output, pd_dc_current and pd_hold_leak and the
       faults ``pulldown_width_slip`` and ``idle_hold_on_a`` read nothing.
     - blocks the sign-off
     - The macro benches read nets and outputs only. The off pull-up's leakage is read on the drawn
       start-up alone, where the startup_block bench takes the whole current that the released
       start-up draws from vgp (``doc/notes/startup-layout-device-probes.md``).
     - row ``startup_hold_leak`` of the start-up's configuration, at most 1 nA.
       0.0039 nA at ff_hot and 85 °C in the start-up's run on commit d491abc, and both faults caught
       in the macro's run on the same commit.
   * - L2
     - ss_cold: the distribution's first drawing split each cascode into fingers of w = 6.25 µm, and
       the macro's compliance rose from 0.189 % to 0.195 % against its 0.2 % limit, because the kit's
       model gives the narrow fingers less headroom at vdd − 0.4 V.
     - real risk to compliance
     - The cascodes are drawn with their gates along the row, 25 µm fingers as in the schematic
       (``doc/notes/distribution-layout-cascodes.md``).
     - row ``compliance`` (compliance bench). 0.191 % at ss_cold in the sign-off run on commit
       d491abc.
   * - L3
     - Every corner: supply rejection falls by 20 dB a decade from about 1 kHz and is below 0 dB
       between about 300 kHz and 1.5 MHz, so a ripple on vdd there moves the outputs by a larger
       share than it moves vdd.
     - minor, for the radio's supply plan
     - None in the circuit. The datasheet gives the rejection curve and advises filtering vdd for
       megref where the radio's supply carries ripple in that band.
     - psrr bench, datasheet figure and table. The worst case at 1 MHz was −4.4 dB at ss_cold in the
       sign-off run on commit d491abc.
   * - L4
     - ss_cold, −40 °C, 1.62 V: the sources rise steeply over the first tens of millivolts above
       1.62 V, about 1.8 %/V at the bottom of the range against a secant of 0.36 %/V, and the line
       row judges only the secant over 1.62 to 1.98 V (``doc/notes/bench-psrr-line.md``).
     - real risk, uncovered
     - A row of the project's own holds the local slope, read as the worst output's change for a
       1 kHz signal on vdd, to the line row's 2 %/V.
     - row ``line_1khz`` (psrr bench). 1.88 %/V at ss_cold in the sign-off run on commit d491abc.
   * - L5
     - The start-up's pnp tie ring, drawn with the core's ring code around a column of four: its
       corner contacts came within 0.16 µm of each other, and both halves of DRC reported licon.2
       (8 errors in KLayout, 12 in Magic).
     - blocks the sign-off
     - The ring's top and bottom contact boxes stop inside the column
       (``doc/notes/startup-layout-ring-cuts.md``).
     - DRC of the start-up's configuration. No violation in the start-up's run on commit d491abc.
   * - L6
     - The accuracy row's worst case rose from 2.63 % (tt, sample 8) to 3.01 % (ss_cold, sample 20)
       with the two blocks drawn. The likely cause, not tested, is that the extracted blocks list
       their devices in another order, so that each sample draws other mismatch values.
     - minor
     - None here. The accuracy budget, block by block, is the work of its own issue.
     - row ``accuracy`` (accuracy bench), 30 samples a corner, within its 5 % limit.
   * - L7
     - L3, L4 overclaim: rejection below 0 dB again from a few MHz; line_1khz reads code 32 only,
       trimmed parts exceed 2 %/V at ss_cold; model defaults fit tt only.
     - minor, words
     - Datasheet, README, model corrected.
     - Figure 8; line row.
