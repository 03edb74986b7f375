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
     - Ring bench (overlap at every corner). The sequencer and its logic
       bench are not built yet.
   * - R3
     - fatal
     - Kvco from two 64-cycle counts has a one-count error of 29 to 47%, and
       the filter with C2 = C1/16 leaves too little phase margin for the gain
       error.
     - Kvco from 512-cycle counts at presets 0.4 vdda apart, trim steps of
       11%, C2 near C1/25, a loop gain budget of 25%, and a Kvco floor that
       sets cal_fail.
     - Pump bench (trim steps). The model rows and the sequencer are not
       built yet.
   * - R4
     - serious
     - K = 64 accepted at N = 8, then N = 9 written: the output restarts at
       1.111 ns, under the 1.2305 ns floor.
     - A write of N is refused when the word in use is shorter than 8 times
       the new N, and the sequencer checks again before enabling the output.
     - The accumulator refuses K below 8N (its unit test). The register block
       is not built yet.
   * - R5
     - serious
     - With the reference stopped, vctrl falls to the rail and locked stays
       asserted, and the return of the reference gives a short period.
     - The fb domain detects eight divider cycles without a reference edge,
       disables the pfd, stops the output at a period boundary and clears
       locked, all without the reference clock.
     - pfd en input (pump bench). The watchdog logic is not built yet.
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
     - Pump bench at every corner (mismatch and droop).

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
     - sel and cycles are captured into a shadow register on the falling
       edge and moved to the compare register on the next pc0 when the old
       sel is 0 to 7, and on the next pc8 when it is 8 to 15.
     - Selector bench, K = 65 through all 16 phases at each corner.
   * - T2
     - serious
     - The captured cycles has no start value, so the first edge after power
       or a long stop can fall at position 48 (a 937 ps second period).
     - While the retimed en is low the captured sel and cycles are loaded
       with 0 and 1 in static flip-flops.
     - Selector bench, first periods after en rises.
   * - T3
     - serious
     - A stop during a high pulse lets the falling-edge capture load the
       reset schedule while the counter still runs, and a runt edge follows
       (859 ps period, 234 ps low).
     - The terminal-count flip-flops and the gates are cleared
       asynchronously while the raw en is low, so nothing is armed during a
       stop.
     - A stop case in the word-change bench, not built yet.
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
     - Register block, not built yet.
