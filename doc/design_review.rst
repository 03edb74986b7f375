Design review
=============

Each review was given only the specification and the plan (or the changed
part of it). Concrete cases were worked through the plan by reading and
arithmetic, without simulation, and only faults that could be shown with a
failing case were reported. Each fault below was fixed in the plan before
design work on its part began. "Covered by" names the bench or case that
exercises the fix, and says so where that part is not built yet.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - With cycles = s div 16 the terminal count lands on the p0 edge that a
       period ending on sel 0 must pass. At K = 170 + 2/3 from phase 0 the
       third period fires a ring cycle late (170, 171 and 187 steps).
     - cycles = (s - 8) div 16, with the terminal count judged on pc0 for
       sel 8 to 15 and retimed on pc8 for sel 0 to 7, so every gate settles
       half a ring cycle before its edge.
     - Selector bench, cases K = 170 + 2/3 from phase 0 and K = 65 through
       all 16 phases. The spacing and period benches are not built yet.
   * - R2
     - fatal
     - A band search on "at least 64 counts" keeps a band that reaches the
       target only below the control window, and cal_fail is set although the
       next band locks at 0.39 V.
     - Count the found band at the low and high presets, predict the lock
       voltage, and step to the neighbour when it falls outside the window
       with room for drift. Bands overlap by 20% by design.
     - Ring bench (overlap at every corner), and test_hanzet_seq.py (eight
       placements across a band span, the one that "at least 64" would keep
       among them) around a counting stand-in for the loop, and the logic
       bench (the Verilated logic inside the loop model with each corner's
       parameters, the same placements).
   * - R3
     - fatal
     - Kvco from two 64-cycle counts has a one-count error of 29 to 47%, and
       the filter with C2 = C1/16 leaves too little phase margin for the gain
       error.
     - Kvco from 512-cycle counts at presets 0.4 vdda apart, trim steps of
       11%, C2 near C1/25, a loop gain budget of 25%, and a Kvco floor that
       sets cal_fail.
     - The model bench's pump currents at trims 3, 7 and 11 and its rows
       at every corner, and test_hanzet_seq.py (the slow corner's Kvco
       gives the trim that the loop bench's rule gives, and a Kvco under
       the floor sets cal_fail), and the logic bench's slow-trim and
       cal_fail cases.
   * - R4
     - serious
     - K = 64 accepted at N = 8, then N = 9 written: the output restarts at
       1.111 ns, under the 1.2305 ns floor.
     - A write of N is refused when the word in use is shorter than 8 times
       the new N, and the sequencer checks again before enabling the output.
     - The accumulator refuses K below 8N (its unit test), and
       test_hanzet_logic.py and the logic bench (K = 64 then N = 9
       refused, K = 72 then N = 9 accepted).
   * - R5
     - serious
     - With the reference stopped, vctrl falls to the rail and locked stays
       asserted, and the return of the reference gives a short period.
     - The fb domain detects eight divider cycles without a reference edge,
       disables the pfd, stops the output at a period boundary and clears
       locked, all without the reference clock.
     - pfd en input (pump bench), test_hanzet_watch.py (ref_lost after
       exactly eight quiet divider cycles), test_hanzet_logic.py (the
       reference stopped and restarted at four phases), and the logic
       bench (the reference stopped and restarted at a seeded phase, no
       period shorter than the word).
   * - R6
     - serious
     - A 25 ns run cannot show the phase margin, and a 0.1% error in the
       preset vctrl moves the phase by 18 ps in that time.
     - Two ten-cycle runs from the same state, with and without the step,
       every step figure from their difference, and a settling run with the
       bias loaded by the ring's gate capacitance.
     - Loop bench. The model comparison waits for the model.
   * - R7
     - serious
     - The first period after enable is unscheduled because the selector
       keeps an old sel.
     - While en is low the accumulator is held at its start position and the
       selector at sel 0. en is retimed on pc8 and the first edge falls on p0.
     - Selector bench, first periods after en rises.
   * - R8
     - serious
     - The buffered p0 also clocks the divider and the counter, which delays
       it by 1.5 to 7 ps and fails the 4 ps spacing row.
     - Divider and counter get their own buffers, every other node drives an
       equal dummy, and the spacing budget is 1.0 ps sigma per spacing.
     - Ring netlist (one load on every node). The spacing bench is not built
       yet.
   * - R9
     - serious
     - The CPU table was built from too few transistors, and CI would take
       88 minutes at best.
     - CPU table rebuilt from realistic counts, seeds run side by side, and
       the 2 ps step checked against 1 ps in the first ring bench.
     - CPU minutes of every bench in the README.
   * - R10
     - serious
     - The cascoded pump has no headroom for its window at 0.665 V and
       100 C, and loses 14% at the window ends.
     - A replica amplifier holds up equal to down, Icp against vctrl is
       measured at each corner and carried in the gain budget, and the band
       choice keeps the lock voltage away from the window ends.
     - Pump bench at every corner (mismatch and droop at trim 7).

An estimate in that review, that 40 uA and 10 kOhm imply about 130 MHz/V,
did not hold. With fc = Icp R Kvco / (2 pi N) those values give a 6.2 MHz crossover at
0.78 GHz/V, as planned.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - After reset the output is stopped, so the out-domain word port has no
       clock. A word written then is never sampled and the output starts at a
       reset word. In a second case N = 9 is accepted with word 80, then 64
       is written while still legal at N = 8, and after relock the sequencer
       keeps the output off with no port left to correct the word.
     - The word is also held in ref-domain registers (WORD_K, WORD_B,
       WORD_M), written while the output is stopped. While en is low the
       accumulator's word follows them. The out port serves while the output
       runs, and each word it accepts is copied back to the ref domain.
     - Accumulator unit test (idle word at en). The register block is not
       built yet.

Review of the changed selector timing and word ports
----------------------------------------------------

The selector plan was changed before design work on it. The ring-cycle
counter runs freely and the accumulator gives an absolute cycle number (the
8-bit position of the next edge modulo 256), because a counter reset at an
output edge fired by phase 13 to 15 arrives after the next p0 edge once the
selector path delay is added, and loses a count. The word also gained the
ref-domain registers of S1. The review, given only the specification and the
changed plan, worked cases through it and found the faults below. The
absolute-cycle match itself held for every old phase, every K + carry from 64
to 206, path delays of 20 to 80 ps, N = 7, 8 and 9, and both wraps.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - fatal
     - Capturing sel and cycles on the output's falling edge races the pc8
       sample of the terminal count whenever the old sel plus the path delay
       is near 8 steps (sel 4 to 6 at N = 8 and 9 with 35 to 78 ps). At
       N = 8 and 59 ps, an edge on sel 5 followed by K = 110 can open the
       gate of p3 a full counter period early, a 46-step period with a
       273 ps low time.
     - Planned as a shadow register moved on the next pc0 or pc8. Built
       instead as a hold on the hits (primed, reviewed below): sel and cyc
       are captured straight into the compare registers, and a hit counts
       only from twelve inverters after the capture clock until the next
       rising output edge.
     - Selector bench, events run at every corner (the edge on sel 5
       followed by K = 110, and K = 64 from sel 15 to sel 15). The landed
       netlist did not show the race: its hits waited for armed, 109 to
       171 ps after the captured bits settled, and the case passed there.
   * - T2
     - serious
     - The captured cycles has no start value, so the first edge after power
       or a long stop can fall at position 48 (a 937 ps second period).
     - While the retimed en is low the captured sel and cycles are loaded
       with 0 and 1 in static flip-flops.
     - Selector bench, first edge after each restart of the events run. The
       landed netlist already captured sel 0 and cyc 1 when idle ended, so
       only a stop shorter than idle left a stale cycle (first edge on pc0
       edge 9). The logic cannot make such a stop: out_en stays low for at
       least one reference period, 7 to 9 ring cycles, and idle comes 3.5
       ring cycles after the retimed enable falls. The case was dropped.
   * - T3
     - serious
     - A stop during a high pulse lets the falling-edge capture load the
       reset schedule while the counter still runs, and a runt edge follows
       (859 ps period, 234 ps low).
     - The terminal-count flip-flops and the gates are cleared
       asynchronously while the raw en is low, so nothing is armed during a
       stop.
     - Selector bench, events run at every corner: en falls inside a high
       pulse for one reference period, the output stays high until idle
       (1.84 ns at slow) and the restart's first edge is on pc0 edge 2. The
       runt did not appear on the landed netlist in the two stops tried,
       because it needs en to fall within about 55 ps of one instant.
   * - T4
     - serious
     - With a sampled word, a word in use and the position as three
       registers in series, a new word first sets the period n+2 to n+3,
       outside the three-cycle row.
     - The position adder takes the sampled word directly, so a word sampled
       at edge n sets the period from edge n+1 to edge n+2.
     - Accumulator unit test (word change).
   * - T5
     - serious
     - The copy of the out-port word back to the ref domain lags by 6 to 9
       output periods. An N write can be checked against a stale word, a word
       written at the edge of a stop can be lost, and fields of two quick
       writes can mix.
     - The copy-back data are held in a register that en does not reset,
       with a copy-pending flag. N writes are refused with word_error while a
       copy is pending, the out port refuses words below 8 times the larger
       of N and a pending N, and a failed repeated check sets word_error and
       keeps the output off.
     - test_hanzet_regs.py (an N write checked against the word copied
       before the port closed, a flag left by a forced stop) and
       test_hanzet_logic.py (copy-back of tile words, random tile words and
       N writes).

Review of the changed capture
-----------------------------

The resized phase paths moved the hit that armed released to 20 ps before
the earliest legal sample (K = 64 from sel 15 to sel 15 at slow, 49 steps
after the edge before), and the edge went out two ring cycles late. The
plan was changed before design work on it: sel and cyc are captured straight
into the compare registers, and a hit counts only while primed is high,
which falls with the capture clock and rises twelve inverters and an and
gate later. One reviewer, given only the specification and the changed
plan, swept every old sel, words from the larger of 64 and 8N to 206 steps
at N = 7, 8 and 9, and path delays up to 80 ps, and found the sample timing,
the fall, the first edge and the plan's margins consistent. Its two faults
were read against a plan text that left out the idle reset.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - fatal
     - A stop during a high pulse: the clears on raw en remove the fall, and
       with neither the latch nor armed cleared and primed low, the output
       stays high for good.
     - The netlist resets the latch and sets armed while idle, and primed
       rises after idle ends, so a stop in a high pulse holds the output
       high until idle and then restarts cleanly. The plan text now says
       so.
     - Selector bench, events run (the stop in a high pulse, the fall
       before the restart and its first edge) at every corner.
   * - U2
     - minor
     - The clears release on raw en, asynchronously to the pc8 sample of
       the first edge's hit, so a restart could go metastable.
     - The hits also take the retimed enable, which rises two pc8 edges
       after raw en, so no sample sees the release.
     - The same run's restarts.

With twelve inverters the hits are released 52 ps (slow) and 29 ps (fast)
after the captured bits, the decode and the match gates have settled, and
93 ps before the earliest sample at N = 8 and slow (141 and 195 ps at N = 7
and 9), from schematic probe runs of the selector on the ring before its
resize.

Review of the first loop
------------------------

The first loop, which locked on transistors at tt, was read at the level of a
PLL design review, with a whole CI run of that commit, its settling
waveforms, short runs of single blocks and a reading of its tests. Each
finding was shown by a reading or a short run. Where a fix misses its row,
the row says so, and the row stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The ring moves 1.25% per 10 mV of vdda at slow (band 2 at half vdda,
       3.199 to 3.239 GHz for -5 and +5 mV), so 10 mV p-p of 100 MHz
       ripple alone gives 16 ps p-p over 64 steps, against the 12 ps row.
     - Each stage's pmos current source (80 nm) feeds one rail decoupled by
       an slvt MOS capacitor, and the nmos tails become enable switches, so
       vdda reaches the frequency only through the sources' output
       resistance. Every run that reads the ring waits 3 ns for the rail to
       settle from the operating point.
     - The ring bench's supply row (ring_supply, at most 0.35% per 10 mV
       over the band at 3.2 GHz and both end bands) and the ripple bench
       (ripple_jitter), met at tt and slow on commit 953b238 and at fast
       only from commit 18ea1c4 (S2).
   * - F2
     - serious
     - The bias's ten-diode divider carries 5 to 40 nA, so every deck needs
       a 100 MOhm to 1 GOhm shunt, which moves the ring 1.5% at tt, puts the
       presets 0.1 V low, and lets a vctrl step kick the taps for 10 to
       15 ns.
     - A ladder of ten resistors of the filter's kind that drives gates
       only (8 kOhm at 9 uA, now 2 kOhm at 36 uA for the bias's noise),
       with preset buffers at 65 uA tails. No deck
       carries a shunt under 1 TOhm (the pump's leakage run and the
       divider deck keep 1 TOhm), and the options are set once in
       spice.OPTIONS. A deck whose operating point fails is run once more
       from rest, or the other way round, and the decks whose transient
       operating point does not hold start from initial conditions.
     - test_shunts.py fails on any shunt under 1 TOhm, test_spice.py covers
       the second start, and the preset bench's row (preset_settle, at most
       300 ns to 1 mV at every corner) covers the buffers.
   * - F3
     - serious
     - The pump sits at its trim floor: trim 0 gives 23.4, 19.3 and 30.0 uA
       where the loop wants 21.6, 26.3 and 23.1 uA, so at fast the
       bandwidth is 13.0 MHz at the steepest Kvco.
     - The output branch and replica at three eighths and a 30-fin coarse
       diode, so the need falls near codes 6 to 10 at every corner, band and
       N.
     - bandwidth_low, bandwidth_high and phase_margin (model bench) at every
       corner, and the trim printed by the loop bench.
   * - F4
     - serious
     - The settling run starts at the predicted lock voltage with almost no
       frequency error, lasts 1.6 R C1 at slow, and its lock test accepts
       an alternation, a limit cycle and a slowing drift.
     - The run starts from the band, trim and preset that the sequencer
       would choose, released with 0.45 of a reference period of phase
       error, and lasts 150 ns plus five R C1. Lock means no slip after
       acquisition, the last 40 errors within 2 ps of their mean, that mean
       under 10 ps and vctrl still within 0.5 mV. The run takes a 3 ps
       step cap, whose errors lay within 0.73 ps of a 2 ps run's at every
       corner, and is made again at 2 ps if ngspice gives up on the step
       (it does at 10 ps at tt and at 5 ps at fast). Both filter nodes
       start at the preset level, and a run whose first error is not the
       one set up is refused.
     - test_lock.py (alternation, limit cycle, slowing drift and slip
       refused, a settled transistor record accepted, a wrong start
       refused), test_loop_settle_step.py (the fallback), the 3 ps runs
       against the 2 ps runs of the CI run of commit 7714bbe at every
       corner, and the loop bench at every corner.
   * - F5
     - serious
     - The band choice stops at the first band that contains the target,
       so at fast it locks 68 mV above the window's bottom while band 6
       holds 3.2 GHz at 0.385 V.
     - The bench searches and keeps the band as the sequencer will, with
       the lock voltage's drift to 0 and 100 C measured from a second fit
       at the far end of the range. This showed a drift of 154 to 241 mV,
       which is open (see doc/failures.rst).
     - test_bandfit.py, and the loop bench's calibrated figure at every
       corner.
   * - F6
     - moderate
     - divider.periods prints a constant 24, and selector.periods is 19
       whenever the bench exits.
     - Each prints the periods it measured.
     - test_divider_runs.py, test_synthesis.py.
   * - F7
     - moderate
     - The measurements inside the benches have no tests, cycle_counts
       undercounts when the clock stops early, and the edge-shift test
       checks only the direction.
     - The measurements are in python/hanzet_bench with tests (bandfit,
       lock, pump_runs, divider_runs, synthesis, tuning.ring_points).
       cycle_counts fails on a clock that stops early, and the shift test
       checks the size of the shift.
     - test_bandfit.py, test_lock.py, test_pump_runs.py,
       test_divider_runs.py, test_synthesis.py, test_tuning.py,
       test_loopfit.py, test_waves.py.
   * - F8
     - moderate
     - The d_cosim wrapper cancels two writes less than an output period
       apart without a word.
     - The wrapper stops the run with an error line, and program_lines
       refuses writes under 1.25 ns apart.
     - test_logic.py and test_hanzet_acc.py (writes between two edges, on
       separate edges, one shortest period apart).
   * - F9
     - moderate
     - The idle word is never checked (10 + 0/1 gives 10-step periods, and
       100 + 3/0 grows the residue without bound).
     - The idle word is checked as the port word is, the 8N floor
       included. A refused idle word is replaced by 8N + 0/1 (K at least
       64) and sets word_error.
     - test_hanzet_acc.py (refused idle words, the range edges, a write on
       the first edge after a refusal).
   * - F10
     - moderate
     - The accumulator's next-state path takes 1082 ps of the 1250 ps
       period at the slow Liberty corner before placement.
     - The position is kept as cyc and sel, the carry comes from one
       compare with registered word terms, and both sums are formed side by
       side. 744 ps (59.5%) worst, with outputs cycle-identical to the
       earlier RTL for legal programs. The earlier RTL measured 1508 ps
       with the flow's synthesis steps.
     - make acc-timing and its test (fails above 70% of the period), and
       the comparison with the earlier RTL on random and edge programs.
   * - F11
     - minor
     - A 5 ps step moves the ring's period 0.7%, and the comparison of 1 ps
       with 2 ps is not recorded.
     - The K = 65 case at 1.2 ps (1 ps stops at 8.257 ns) agrees with 2 ps
       within 0.046 ps of spacing and 0.035 ps of period, so 2 ps stays.
       KLU was measured again on the current-fed ring. On the timing deck
       at slow it took 12 Newton iterations a time point against 3.7 with
       the default solver (303 against 108 CPU seconds for 5 ns), and on a
       ring deck it saved nothing, so only the divider deck and the pump's
       leakage run, where it was faster, use it.
     - The step comparison run, recorded in doc/failures.rst.
   * - F12
     - minor
     - The README quotes figures and a lock test that no run of the landed
       commit made, make signoff does not run setup, and two statements in
       doc/ are wrong.
     - The README's figures come from the CI run that it names, make
       signoff runs setup, and the two statements are corrected.
     - The README's results table.
   * - F13
     - minor
     - The loop bench copies the ring bench's deck, and every deck is a
       Python string.
     - Decks are plain ngspice files under benches/decks, with parameters
       one to a line, and the ring deck serves the ring, loop and model
       benches.
     - test_decks.py, test_timing_decks.py, test_spice.py.

Review of the revised plan
--------------------------

The revised plan was reviewed with only the specification and the plan as
input.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - fatal
     - The bench table came to 1,190 to 1,530 CPU minutes, 149 to 192
       minutes of CI on eight cores.
     - Spacing at slow only, ripple from three runs of eight periods, one
       chained word-change run a corner, 170 + 2/3 over one repeat, faults
       aimed at short benches, and runs packed longest first.
     - Every bench prints its CPU minutes, tabled in the README from the
       CI run.
   * - P2
     - serious
     - The settling run at slow lasts about 1.27 us, and the ten-cycle runs
       waited for its settled state.
     - The ten-cycle runs start in lock at the lock voltage of the
       transistor ring's own fit, beside the settling run, at every corner.
     - The loop bench at every corner.
   * - P3
     - serious
     - Presets drawn straight from a microamp ladder settle in 0.24 to
       3.4 us, so the Kvco counts see 61% of the preset step at slow.
     - Buffered presets, their settling measured and waited for by the
       sequencer.
     - The sequencer waits PRESET_WAIT reference cycles (120, so 300 ns,
       against the 266 ns measured at slow) before each count
       (test_hanzet_seq.py), and the logic bench's slow preset case, with
       each corner's measured preset settling in the model.
   * - P4
     - serious
     - An N write accepted within the synchroniser latency of a tile's word
       write leaves a word too short at restart.
     - An N write first closes the out port, waits for a copy in flight,
       then checks 8N, and a failed check at restart starts the output at
       8N + 0/1 with word_error set.
     - test_hanzet_logic.py (the tile's word written 0 to 10 ns before and
       after an N write, both orders, with no period shorter than 8N), the
       logic bench's race cases in both orders, and
       the accumulator's unit test (a refused idle word replaced by
       8N + 0/1).
   * - P5
     - minor
     - Two 10-bit counts do not fit one 16-bit KVCO register, and 2 counts
       in 41 are 4.9% against the 4.5% share.
     - KVCO holds the difference, counts of about 600 cycles, and a nominal
       bandwidth near 9.6 MHz.
     - KVCO holds the difference of two 600-cycle counts, and the slow
       corner's Kvco gives 52 counts (test_hanzet_seq.py).

Review of the loop model and the logic
--------------------------------------

The landed loop model and logic were read with a whole CI run of the landed
commit on a clean clone, the netlists, the tests and held-out checks of the
logic and the model. The rows below are the findings fixed so far. Q5 to
Q11 (the ring's phase noise factor, the logic's own picks in the model, one
shipped parameter set, the spur, the model's spacing, the watchdog count and
the measurement tests) are open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - fatal
     - Ring and phase-path devices were about five times too small for the
       spacing row. With 20 mV on one fin at slow, the ring gave 1.23 ps
       and the path 1.22 ps per adjacent spacing, 1.73 ps in all, and a
       first spacing bench saw -5.99 ps at 8 of 10 seeds.
     - Every ring device five times larger (sources, inverters, keepers,
       bank, fixed capacitors, line drivers and the rail's decoupling), the
       ring buffers 30/20 fins, the phase gate and pair 15 and the steering
       inputs 20 fins, and the dummies sized like a phase input. The bias's
       diode stays, so the ring's current grows five times and its mirror
       ratio falls from 8 to 1.6. The sensitivity target now gives 0.55 ps
       from the ring and 0.37 ps from the path, 0.66 ps in all.
     - The spacing bench at slow (phase_spacing, its seeds and sigma, and
       spacing_systematic, at most 0.5 ps without mismatch), and the
       sensitivity table in the datasheet. The mismatch-free run showed no
       systematic term near 2 ps: the phase buffers' 16 spacings lay
       within 0.05 ps, and the only offset, 0.55 ps on the first edge after
       en, is left out by reading from the second edge.
   * - Q2
     - serious
     - Benches shared ngspice runs through a store of kept runs, and a
       fault's copy took the spec run's runs, so no bench's figure or CPU
       minutes stood alone.
     - The store and its key are gone. The ripple and power benches find
       their own band and lock voltage, and the loop bench is the model
       bench's script going on (benches/model.py --loop), measuring in its
       own runs only what its model comparison reads.
     - test_spice.py (every run is made), test_modelfile.py and
       test_model.py (a parameter file of step scope serves the step
       command and is refused by analyse), and the CPU minutes of each
       bench in the CI run.
   * - Q3
     - serious
     - The ten-cycle runs started from a staircase's lock voltage, which
       reads the ring slow, with the bias, pump and pfd at 0 V, and the run
       without the step drifted about 80 ps in ten cycles.
     - The lock voltage comes from two fixed-vctrl runs of the transistor
       ring at the 2 ps step, and the bias, pump, pfd and filter start from
       every node voltage at the end of a short run of those blocks held at
       that voltage.
     - loop.drift_ps, a row of the project's own (loop_drift, at most 5 ps)
       at every corner, with tests of lock.drift.
   * - Q4
     - serious
     - e = -1.5 + 6.5 exp(-t / 187 ns) ps over the last 40 cycles passed the
       lock test with 4.75 ps still to go.
     - The means of the last two 40-cycle windows must agree within 0.5 ps,
       and the settling run goes on in chunks of four reference cycles until
       the test decides, or to a cap of 150 ns plus eight R C1.
     - test_lock.py (the exponential fails, settled cases pass, the
       fixed-length tt run of commit 9661f04 is refused),
       test_loop_settle_step.py and test_chunked.py, and loop.settled at
       every corner.

Review of the plan revised after the loop model
-----------------------------------------------

The plan was revised after the loop model and reviewed again with only the
specification and the revised plan. V3 (every band in the bandwidth rows)
and V5 (the cold start's counts) are open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - A single ten-cycle run with a straight-line drift correction misses
       the tenth cycle by 27 to 47% of the correction for a start 1 mV off.
     - Two ten-cycle runs from the same start, with and without the step,
       and every step figure from their cycle-by-cycle difference, with the
       start in lock (Q3).
     - lock.ten_figures and its tests, loop.correction_pct and
       loop.drift_ps at every corner.
   * - V2
     - serious
     - The bench table came to about 870 to 950 CPU minutes without shared
       runs, about 119 minutes of CI.
     - Each cut kept only where a comparison moved no figure by more than a
       tenth of its margin: the ripple and power decks at a 3 ps step cap,
       static logic bits through 1 kOhm in place of kit buffers, runs that
       end at the last edge they read, the loop bench's model part cut to
       what its comparison reads, and the settling run ended once its judge
       decides. The ten-cycle runs stay at 2 ps, because at 3 ps the drift
       moved from 1.90 to 12.6 ps at fast.
     - The CPU minutes of every bench and the wall time of the CI run in
       the README.
   * - V4
     - serious
     - vdda and vddd ripple act through different paths, so runs with the
       rails in phase or opposed read less than the worst relative phase.
     - Each rail rippled alone, a 100 MHz sinusoid fitted to each run's
       added periods, and the sum of the two peak-to-peak amplitudes.
     - test_jitter.py (known amplitudes and phases, both orders, garbled
       and too-short inputs) and ripple_jitter at tt and slow. At fast the
       row had no value until S2.

Review of the resize for mismatch
---------------------------------

A whole CI run of the resized design on a clean clone, and the plan revised
after it, were reviewed with only the specification and the plan. The rows
below are those whose fix has landed. The cuts of S1's run list are short
of the third of the CPU that the plan asks for, and ci_time stays in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1, U3
     - fatal
     - Up to eight bench corners start at once with two to eleven ngspice
       runs each, so 25 to 34 runs shared the 8 cores and the loop's
       settling chain got about a third of a core.
     - One pool of run slots for the machine, one a core. The process that
       simulates takes a lock on one of the slot files and then becomes
       ngspice (or the libngspice child), so the kernel frees the slot on
       any exit. A waiting loop run goes first, and the loop holds at most
       six slots. Every run asks the kernel to kill it when the bench that
       started it ends, so a bench stopped by its time-out takes its
       running and waiting runs with it.
     - test_slot.py (never more runs than slots, a killed holder frees its
       slot, a waiting loop run goes first, the loop's share, a folder that
       cannot be made, a stopped stand-in bench whose running and waiting
       runs end with it) and the load average of the next CI run.
   * - U1
     - fatal
     - The locked file listed the loop's rows near the end, so its slow
       corner started about 20th of 25 bench corners.
     - The locked limits, copied again, list the loop's rows first. No
       limit, figure or corner changed.
     - signoff lock.
   * - S3, U2
     - serious
     - Time-outs of 120 and 150 minutes could not fire inside CI's 120.
     - Every bench's time-out is about twice its wall time in the CI run
       of commit 9a197f8 and at most 75 minutes (ring and selector 15,
       power 20, model 55, spacing 60, loop 65, ripple 75).
     - The CI run of commit 9a197f8, whose longest bench corner (ripple at
       fast) took 40 minutes. The time-outs were set after that run.
   * - S1 (cuts)
     - fatal
     - The runs spent simulated time that no row reads: eight-band
       searches, fifteen pump trims, the pfd and divider runs of the model
       and loop benches, long ring staircases, 3 ns of rail settling and
       2 ps seed runs.
     - Kept, each compared with the run it replaces (schematic, signoff sim
       of commit e30dc84 before): the spacing seeds at a 3 ps cap (worst
       spacing 2.213 to 2.339 ps against a tenth of 0.179), a binary band
       search of three or four bands (the same band and vctrl at every
       corner), the selector's timing runs from a start run of ring and
       bias, the pump bench at trim 7 alone, the ring's tuning staircases
       at 15 ns, and the settling deck's bits through 1 kOhm with the pfd
       and divider runs cut to what the model and loop read. Dropped and
       recorded in doc/failures.rst: the spacing bench's start run, a 6 ps
       cap after acquisition, shorter ring supply runs and a direct
       operating point before the rest start. Kept later, each against the
       spec run of commit d3ce9b4 (schematic, signoff sim, outside CI): the
       ripple runs at a 2.5 ps cap, which at fast now finish at the first
       cap (added_pp_ps moved 0.041, 0.004 and 0.392 ps at tt, slow and
       fast against tenths of 0.853, 0.652 and 0.974 ps), and the ripple
       and power benches' band from staircases of the two bands that
       bracket the target at the middle, found by a binary search (every
       figure of both benches as before, at every corner).
     - The CI run of commit 84a820a: every figure with a row within a
       tenth of its margin of the e30dc84 runs and of the CI run of
       d3ce9b4, and 307 CPU minutes in the spec benches against 400, 23%
       less (329 in the CI run of 9a197f8, and 345 in that of 46fbc9d,
       whose runs and figures are the same as 84a820a's, so one CI run
       reads the CPU to about 12%). The third is not reached: the
       README (Where the CPU goes) puts 209 of the 308 CPU minutes of a
       spec run of d3ce9b4 in runs whose length their rows and the plan's
       step caps set.
   * - S2
     - serious
     - At fast the ripple bench's vdda run stopped with "timestep too
       small" at 13.0 ns at the 3 ps step cap, so ripple_jitter had no
       value there. The figure, the sum of the two rails' fitted 100 MHz
       amplitudes, also dropped any error that is not a 100 MHz sinusoid.
       One period a ring step long in the vddd run fits to about 9.75 ps
       p-p, and with vdda's 1 ps the row read 10.8 ps against 12 where the
       raw spread is 19.5 ps.
     - The clean, vdda and vddd runs share one step cap. When any of them
       stops with "timestep too small", in its error or its log, all three
       are made again at 2 ps, and the bench prints the cap it used
       (ripple.step_cap_ps) and names the run on stderr.
       ripple.added_pp_ps is the larger of the summed fits and the summed
       raw peak-to-peak added periods of the two rails (jitter.ripple_pp).
       A period moved by a ring step is kept as an added period, and only a
       move of half a clean period (a lost or added edge) fails the
       pairing.
     - test_ripple_fallback.py, test_jitter.py (test_fit_larger_than_raw,
       test_raw_larger_than_fit, test_unequal_rails_in_either_order,
       test_one_step_outlier_in_the_vddd_run_shows,
       test_garbled_ripple_inputs_fail, test_a_pick_one_step_late_is_kept),
       and the ripple bench at fast on commit 18ea1c4 (schematic, signoff
       sim outside CI). Its vdda run stopped at 13.0 ns at 3 ps, and at
       2 ps it read 2.264 ps against 12 (fits 0.620 and 1.499 ps, raw
       0.843 and 1.421 ps), with 25.4 CPU minutes. At tt the same commit
       kept 3 ps and read 3.471 ps, as commit e30dc84 did. The runs now
       take a 2.5 ps cap (S1, cuts), and in the CI run of commit 84a820a
       all three finished at it at every corner, reading 3.430, 5.476 and
       2.656 ps at tt, slow and fast.

Open findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - Slow transistors with the passives 20% low keep every band above
       2.8 GHz across the window, so N = 7 cannot calibrate.
     - None yet. iref is a diode voltage over rb, which scales with the
       passives.
     - signoff/pending, crossings
