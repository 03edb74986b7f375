Hanzet logic
============

The logic of Hanzet is synthesisable SystemVerilog under ``rtl/``. It calibrates
and supervises the loop, holds the register block, and schedules the output
edges. It runs in three clock domains: ref (the 400 MHz reference), fb (the
divider output) and out (the output clock ``clk``, up to 800 MHz).

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Module
     - Domain
     - Function
   * - hanzet_logic
     - all
     - Top. Instances the modules below, the reset synchronisers and the
       synchronisers into the ref domain
   * - hanzet_regs
     - ref
     - Register port, idle word, copy-back of out-port words, the handshake
       of an N write, status
   * - hanzet_seq
     - ref
     - Start-up sequence, band search, Kvco counts, pump trim, lock and
       loss-of-lock detection, output enable
   * - hanzet_watch
     - fb
     - Divider-cycle counter (Gray coded) and the reference watchdog
   * - hanzet_port
     - out
     - Closing of the tile's word port, copy-back and stop handshakes, word
       errors
   * - hanzet_acc
     - out
     - Period accumulator and modulus correction
   * - hanzet_sync
     - any
     - Two-flop synchroniser, also used for the reset synchronisers

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 64

   * - Pin
     - Dir
     - Domain
     - Function
   * - ref_clk
     - in
     - ref
     - reference clock
   * - fb
     - in
     - fb
     - divider output
   * - clk
     - in
     - out
     - output clock, also the tile's clock
   * - rst_n
     - in
     - async
     - reset, asserted at once and released on each domain's own clock.
       The out domain is released while ``clk`` is stopped
   * - we, addr[2:0], wdata[15:0]
     - in
     - ref
     - register write port, taken on a rising edge of ref_clk
   * - rdata[15:0]
     - out
     - ref
     - register read data for ``addr``, combinational
   * - tile_k[7:0], tile_b[7:0], tile_m[8:0], tile_we
     - in
     - out
     - the tile's word port of hanzet_acc, taken on a rising edge of clk
   * - pfd_en
     - out
     - ref, fb
     - enables the phase detector. Low while ref_lost is high, without the
       reference clock
   * - bias_en
     - out
     - ref
     - enables the bias and the ring
   * - band[2:0]
     - out
     - ref
     - ring band in use, band 0 fastest
   * - trim[3:0]
     - out
     - ref
     - pump trim in use
   * - preset[1:0]
     - out
     - ref
     - filter preset: 0 released, 1 low, 2 middle, 3 high
   * - nsel[1:0]
     - out
     - ref
     - N - 7. Changes only while the output is stopped
   * - sel[3:0], cyc[3:0]
     - out
     - out
     - next output edge from hanzet_acc
   * - out_en
     - out
     - ref, out
     - output enable. Rises while clk is stopped and falls just after a
       rising edge of clk
   * - locked
     - out
     - ref, fb
     - lock, cleared by ref_lost without the reference clock
   * - ref_lost
     - out
     - fb
     - no reference edge for eight divider cycles

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - Addr
     - Register
     - Fields
   * - 0
     - CTRL
     - [0] enable, [1] out_en, [2] band_override, [3] trim_override, [7:4] N
       (7 to 9, 8 after reset)
   * - 1
     - BAND
     - [2:0] band in use (read only), [10:8] override value
   * - 2
     - TRIM
     - [3:0] trim in use (read only), [11:8] override value
   * - 3
     - WORD_K
     - [7:0] K of the idle word (128 after reset)
   * - 4
     - WORD_B
     - [7:0] B of the idle word (0 after reset)
   * - 5
     - WORD_M
     - [8:0] M of the idle word (1 after reset)
   * - 6
     - STATUS
     - see below. Writing 1 to a sticky bit clears it
   * - 7
     - KVCO
     - count at the high preset less the count at the low preset (read only)

The override values are written as bits [2:0] of BAND and [3:0] of TRIM and
read back in bits [10:8] and [11:8]. They are taken at the next calibration.

.. list-table::
   :header-rows: 1
   :widths: 8 18 74

   * - Bit
     - STATUS field
     - Meaning
   * - 0
     - locked
     - the sequencer has declared lock
   * - 1
     - lost_lock
     - sticky. Lock was lost and the sequence restarted
   * - 2
     - cal_done
     - the calibration finished and the filter was released
   * - 3
     - cal_fail
     - no band fits the window, or KVCO is under its floor. Lock is never
       declared, and the sequencer waits for enable to be cleared or N to
       change
   * - 4
     - ref_lost
     - the watchdog's flag, as seen in the ref domain
   * - 5
     - word_error
     - sticky. A word was refused at either port, the out port was closed
       when the tile wrote, an N write was refused against the word in use,
       or the output started from the idle word after an out-port word was
       lost
   * - 6
     - copy_pending
     - an out-port word is on its way to WORD_K, WORD_B and WORD_M
   * - 7
     - refused
     - sticky. A register write was refused
   * - 8
     - running
     - the output is enabled or being stopped
   * - 9
     - n_pending
     - an N write is being checked or waits for the sequencer

A refused write keeps the previous value. These writes are refused:

* N outside 7 to 9, or a new N while another is in progress;
* N whose 8N is longer than the word in use (also sets word_error);
* K outside 64 to 205 or below 8N, B not below M, M of 0 or above 256 (also
  set word_error). The three fields are checked one write at a time against
  the other two, so a word with a smaller M is written B first;
* WORD_K, WORD_B or WORD_M while the output runs, while a copy is pending or
  while an N write is in progress (also set word_error);
* a BAND, TRIM, WORD_K, WORD_B or WORD_M value with bits set above its field.

Start-up sequence
-----------------

Setting enable turns the bias on with the filter at the middle preset. After
PRESET_WAIT reference cycles the band is found at the middle preset by a
binary search over the three band bits, most significant first. Each trial
band is held for SEARCH_WAIT cycles and its divider cycles are then counted
for SEARCH_WINDOW reference cycles, and the trial bit is kept when the count
exceeds the window. The search ends on the slowest band that runs faster than
N times the reference at the middle preset. With band_override the search is
skipped and the override band is used alone.

For the band found, the divider is counted for KVCO_WINDOW reference cycles
at the low preset and again at the high preset, each count after the
preset's settling time (PRESET_WAIT). KVCO takes the difference D of the two
counts. The lock voltage is predicted on the straight line through the two
counts, at the point where the count equals KVCO_WINDOW, and the tests are
multiplied out so that no divider is needed:

* D under KVCO_FLOOR sets cal_fail;
* a lock voltage under the window's floor plus ROOM_BELOW_MV means the band
  is too fast, so the next slower band (one code up) is counted once;
* one above the window's top less ROOM_ABOVE_MV means the next faster band is
  counted once;
* when the second band does not fit either, or there is no neighbour on that
  side, cal_fail is set.

The pump trim is the code whose current is nearest, on a log scale, to the
current at which Icp Kvco / N meets the loop-gain target. Because Kvco / N is
D f_ref / (KVCO_WINDOW (V_high - V_low)), the target is a fixed product of
Icp and D, whatever N is, and TRIM_EDGES holds the edge of each code as a
value of D. With trim_override the override code is used instead.

The filter is then preset to the level nearest the predicted lock voltage for
PRESET_WAIT cycles, released, and the pfd enabled, which sets cal_done. Lock
windows of LOCK_WINDOW reference cycles follow back to back. Lock is declared
after LOCK_WINDOWS windows in a row whose count is within LOCK_TOLERANCE of
the window, and lost after LOSS_WINDOWS windows in a row off by more than
LOSS_TOLERANCE.

Output
------

The output starts when the loop is locked, out_en is set in CTRL and no N
write is in progress. Before the start the idle word is checked once more
against 8N. If it is too short, or the last out-port word was lost (see Loss
of lock and of reference), word_error is set. The output still starts, and hanzet_acc
replaces a word that is too short by 8N + 0/1 (K at least 64), so the tile
always has a clock on which to write a legal word. out_en rises while clk is
stopped, so the first edge falls at a period boundary by construction.

A stop is requested from the ref domain and carried out in the out domain.
The out domain closes the tile's port, waits until every copy-back has been
acknowledged, and then drops out_en just after a rising edge of clk. The ref
domain sees the stop acknowledged and lowers its enable. If the out clock
never started (a dead ring), the stop gives way after STOP_TIMEOUT reference
cycles.

While the output is stopped, hanzet_acc takes the idle word from WORD_K,
WORD_B and WORD_M. While it runs, every word that the tile's port takes, and
the word with which the output started, is copied back to those registers
by a toggle handshake. The copied data stay still until the ref domain has
taken them, and a word taken during a copy waits for the next one, so two
quick writes never mix.

Changes of N
------------

A write of a new N to CTRL is a handshake. The ref domain asks the out domain
to close the tile's port. Once the port is closed and no copy is in flight,
the out domain acknowledges, and a tile word written after the close is
refused with word_error. The word in use is then in WORD_K, WORD_B and
WORD_M, and the new N is refused if that word is shorter than 8 times it.
When the check passes the sequencer stops the output, the new N is applied
to nsel, and the sequence restarts from the band search. The port reopens
when the output starts again. While the output is stopped, the check is made
at once against the idle word.

So a tile word written within the synchroniser latency of an N write is
either taken before the port closes, and then checked, or refused. An N write
that is refused leaves the output running.

Loss of lock and of reference
-----------------------------

Loss of lock sets lost_lock, stops the output at a period boundary and
restarts the sequence from the band search. Clearing enable stops the output
in the same way and then turns the bias off.

The watchdog in the fb domain watches a bit that the ref domain toggles every
second reference cycle. After eight divider cycles with no change it sets
ref_lost, which at once disables the pfd (so vctrl holds) and clears locked,
and which is synchronised into the out domain to drop out_en after the next
rising edge of clk. None of this needs the reference clock. ref_lost stays set
until the reference and the ring both run and the ref domain has seen the
flag, and the sequencer then restarts from the band search. A flag left set
while the bias is off does not hold back the next enable, which starts the
ring so that the flag can clear. A stop caused by a lost
reference cannot wait for the copy-back handshake. An out-port word taken
during the last copy is then lost, the output restarts from the idle word,
and word_error is set.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Signal
     - From, to
     - Crossing
   * - divider count
     - fb, ref
     - 12-bit Gray code, two flops a bit
   * - reference beat, ref_lost seen
     - ref, fb
     - two-flop synchronisers
   * - ref_lost
     - fb, ref and out
     - two-flop synchronisers
   * - stop, close
     - ref, out
     - request and acknowledge (halted, close acknowledged)
   * - copied word
     - out, ref
     - toggle request and acknowledge, data held still
   * - word errors
     - out, ref
     - flag held until acknowledged
   * - copy active, copy unsent
     - out, ref
     - two-flop synchronisers
   * - out_en, idle word, nsel
     - ref, out
     - change only while clk is stopped, and out_en is retimed by the
       selector. The out domain's request synchronisers are cleared while
       out_en is low, so a restart never sees what the last run left there

Parameters
----------

hanzet_logic passes these parameters to hanzet_seq and hanzet_watch, so that
a bench can set each corner's values.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Parameter
     - Default
     - Reason
   * - PRESET_WAIT
     - 120 cycles
     - 300 ns, the limit of the preset settling row, which the preset bench
       measured at 265.8 ns at slow (schematic)
   * - SEARCH_WAIT, SEARCH_WINDOW
     - 16, 64 cycles
     - one count in 64 is 1.6%, well inside the band spacing
   * - KVCO_WINDOW
     - 600 cycles
     - D is about 52 at slow (0.99 GHz/V, N = 8), where two counts are
       3.8%, inside the 4.5% share of the loop-gain budget
   * - KVCO_FLOOR
     - 32 counts
     - at the floor the top trim code gives 80% of the target gain at tt
   * - PRESET_LOW_MV, PRESET_MID_MV, PRESET_HIGH_MV
     - 210, 350, 490
     - the preset levels, 0.3, 0.5 and 0.7 of a 0.7 V supply
   * - WINDOW_LOW_MV, WINDOW_HIGH_MV
     - 150, 550
     - the control window, 0.15 V from each rail
   * - ROOM_BELOW_MV, ROOM_ABOVE_MV
     - 20, 20
     - room for the lock voltage's drift from 0 to 100 C, which the model
       bench measured at 1 to 13 mV (schematic)
   * - TRIM_EDGES
     - see hanzet_seq
     - from ``sequencer.trim_edges`` for a 6.2 MHz crossover, R = 10 kOhm,
       and the pump's fin weights scaled to 17.36 uA at trim 7, the current
       that the loop bench measured at tt and 0.35 V (schematic)
   * - LOCK_WINDOW, LOCK_WINDOWS, LOCK_TOLERANCE
     - 128, 4, 1
     - lock after four windows within one count
   * - LOSS_WINDOWS, LOSS_TOLERANCE
     - 2, 2
     - loss after two windows off by more than two counts
   * - STOP_TIMEOUT
     - 128 cycles
     - about four times the longest stop handshake at the slowest output
   * - LOST_CYCLES
     - 8
     - divider cycles without a reference edge before ref_lost

Verification
------------

Every module is linted with ``verilator --lint-only -Wall`` and read by Yosys
(``read_slang -Wextra -Wconversion -Werror``, ``hierarchy``, ``proc``,
``opt``, ``check -assert``), with no warning. The unit tests run in Icarus
with fixed seeds, and every run ends on a cycle or time count.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Test
     - Cases
   * - test_hanzet_watch.py
     - the Gray count across the crossing with the divider at 0.5 to 1.8
       times the reference and random phase wander, and the watchdog's eight
       cycles
   * - test_hanzet_regs.py
     - reset values, every kind of refusal, the N handshake, a copy that
       arrives before the close, sticky bits and copy_pending
   * - test_hanzet_seq.py
     - the whole logic around a counting stand-in for the loop: calibration
       at tt, eight band placements across a band span (including the one on
       which a search for "at least 64 counts" ends outside the window), the
       slow corner's Kvco and its trim, cal_fail for a low Kvco and for no
       fitting band, loss of lock, and the overrides
   * - test_hanzet_logic.py
     - the race of a tile word and an N write in both orders, N against the
       word in use, a lost reference restarted at four phases, the copy-back,
       a stop with a dead output clock, disable, and a word lost with the
       reference
   * - test_sequencer.py
     - the trim table and the RTL's defaults

The stand-in is a counting model (the ring's rate is set by band, preset and
a straight tuning line), not the loop model.

Logic bench
~~~~~~~~~~~

The logic bench (bench ``logic``) runs the Verilated ``hanzet_logic`` inside
the loop model (``hanzet_model logic``, described in the model's reference)
with the parameters of each corner. Its inputs are the parameter sets
``tests/cases/logic_CORNER.params``, which ``make logic-params`` writes from
the model bench's run folders (``LOGIC_RUN``, by default
``build/signoff/hanzet/spec/model``). The model's ``make`` target builds one
binary a corner, with these sequencer parameters taken from that corner's
set:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Value at the corner
   * - PRESET_WAIT
     - the measured preset settling with 10% to spare, in reference cycles
   * - PRESET_LOW_MV, PRESET_MID_MV, PRESET_HIGH_MV
     - the measured preset levels
   * - WINDOW_LOW_MV, WINDOW_HIGH_MV
     - the pump's window
   * - ROOM_BELOW_MV, ROOM_ABOVE_MV
     - the measured drift of the lock voltage over 0 to 100 C, rounded up
   * - TRIM_EDGES
     - the trim table for the corner's pump currents at the middle preset

The bench judges each case against the sequencer's rule worked on the curves
that the model's ``sequence`` command gives. A decision within 1.5 counts of
its threshold is taken both ways. It prints logic.cases and logic.failures
(cases with at least one failed check), one line a case with its failed
checks, and exits non-zero when a parameter set, a model binary or a
sequence cannot be read. A case whose run fails counts as failed.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Cases
     - Checks
   * - lock_CORNER_nN (N = 7, 8, 9 at each corner)
     - locked and calibrated, the band the rule allows, KVCO within 2 counts
       of the curve, the trim code of the table for that KVCO, vctrl inside
       the window, lock held, every period 128 steps and their mean within
       0.1% of the word at N times the reference
   * - placement_CORNER_0 to 7
     - every band shifted across one band span at N = 8, with the checks of
       the lock cases
   * - placement_CORNER_at_least_64
     - bands placed so that a search for at least 64 counts would end on a
       band locking under the window (R2). The run must end on another band
   * - slow_kvco_trim
     - the slow corner's KVCO, and its trim within 12% of the loop-gain
       target at the exact Kvco
   * - n9_refused_after_k64, n9_accepted_after_k72
     - N = 9 refused against K = 64 with the output left running, and
       accepted against K = 72 with the output restarted at N = 9
   * - reference_restart
     - the reference stopped for 200 ns and restarted at a phase drawn with
       seed 1. ref_lost, pfd_en, locked and out_en act while it is stopped,
       the loop locks again, and no period is off the word or shorter than
       the word less one step
   * - stop_mid_run, stop_in_high_pulse
     - out_en falls within the high pulse of the last edge, no edge while
       stopped, and the restart gives whole periods of the word
   * - word_while_stopped, word_while_running
     - an idle word of 90 + 1/3 taken while stopped, and tile words of 150
       and then 80 taken in order while running
   * - race_tile_first, race_n_first
     - P4: a tile word of 64 within 0 to 9.6 ns of an N = 9 write with 72 in
       use, in both orders. Every run ends in one of the two consistent
       outcomes, and no period is shorter than 8N
   * - slow_preset
     - P3: at the corner with the slowest preset, each low and high preset
       is held for at least its settling plus the count, and KVCO matches
       the curve
   * - bad_n, bad_idle_words, bad_tile_words
     - every kind of refusal (N outside 7 to 9 and a second N in progress;
       K, B and M out of range, above their fields, under 8N or written
       while running; the same at the tile port), each refused and flagged
       with the word in use unchanged
   * - cal_fail_no_band, cal_fail_low_gain
     - bands scaled by 0.6, and curves flattened to 0.2 of their slope:
       cal_fail set, locked and out_en never asserted, the pfd off

The fault ``tests/faults/sequencer_high_wait.patch`` drops the wait before
the count at the high preset, and the bench catches it.

The reset test (bench ``reset``) runs the whole of hanzet_logic in Icarus
from power-up with every input driven and all three clocks running, applies
reset for 20 ns, and reads every output at every register address during
reset and 200 ns after it. It prints reset.unknown_outputs, the number of
outputs that held x or z in either read, and exits non-zero when the
simulation does not run. A pytest applies a deliberate x to a copy of the
RTL and checks that the count becomes 1.
