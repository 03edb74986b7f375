Design failures
===============
Each entry is a failure met while the blocks were designed, with its cause
and the fix that is in the design now. The run that showed it is named where
it was kept.

Ring and bias
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The operating point failed at tt with band capacitors behind nmos
       switches.
     - The node between a switch and its capacitor floats while the switch
       is off.
     - Line-biased MOS capacitors: the channel side sits on a line driven
       from vdda by an inverter of the band bit, so no node floats.
   * - The first vctrl-to-current converter was linear at tt, but its gain
       varied from 0.5 to 1.6 times across corners.
     - A single transconductor sets the ring current from vctrl with a
       process-dependent gain.
     - Eight differential pairs with Iref tails steer part of the current
       from divider taps toward vctrl, so the tuning range is about 39% of
       the ring current at every corner.
   * - The control devices went into triode.
     - The summing node sat too low for them.
     - A low-density summing diode (96 fins) raises the node.
   * - With Iref set by half of vdda over Rb, the ring current moved about
       2% per 10 mV of supply. The Vgs reference that replaced it fed itself
       and lost its operating point at ff.
     - Iref followed the supply, and the self-biased replacement had a
       second stable state.
     - The reference diode is fed from a copy of Iref plus a small current
       from a divider tap.
   * - The transistor ladder for the presets was off by up to 5% across
       corners, and an slvt diode string lost the operating point.
     - Unequal diodes, and slvt leakage at the string's low current.
     - A string of ten lvt diodes, exact to 0.1 mV.
   * - f_low was 3.05 GHz at tt with a 12-fin unit capacitor at l = 40 nm.
     - The bank was too small for the low band.
     - Larger capacitors at l = 80 nm.
   * - Bands 0 and 1 overlapped by only 5.8% at the fast corner.
     - Binary weights with no offset leave the fast bands narrow.
     - A smaller unit capacitor and a fixed capacitor of the same kind.
   * - A 1.0 ns window saw only two edges of band 7 at tt.
     - The window was too short for the slowest band.
     - The window is 1.3 ns.
   * - The ring bench's tuning curves and the loop's band fit disagreed with
       the settling run by about 0.15 V of vctrl at tt (band 4 fitted to lock
       at 0.29 V, and settled at 0.17 V). Run: the loop bench's settling run
       at tt, with the bias taps recorded.
     - The benches started from uic with the bias's divider taps set by hand.
       The taps carry nanoamps, so the supply's step at time zero kicked them
       up by about 90 mV and they took tens of nanoseconds to return, while
       the tuning curve was measured in the first 15 ns.
     - Every bench starts the bias from its operating point. At fast that
       operating point is found only with 1 GOhm on every node (rshunt),
       which pulls the taps down by up to 3%, measured at slow.
   * - With the bias started from its operating point, the lowest band's
       lowest frequency at fast was 2.827 GHz, over the 2.8 GHz row. Run: the
       ring bench at fast.
     - The bank's range was set from the uic runs above, whose taps sat high.
     - The bank's capacitors grew from 9, 18 and 36 fins to 10, 20 and 40.
   * - The lock voltage drifts 154 to 241 mV from 0 to 100 C, against a
       0.40 V window (0.365 V at slow), and neighbouring bands lock about
       156 mV apart. Runs: the model bench at tt and slow, and the loop
       bench's fits at every corner, each repeated at the far end of the
       temperature range.
     - At a fixed vctrl the ring runs 4 to 8% slower at 100 C than at 0 C,
       because its current is a gate-source voltage over an ideal resistor
       and falls as the threshold and mobility fall.
     - The room is split by temperature (a corner at 100 C needs room below
       the lock voltage only), which is what the sequencer must keep. The
       current-fed ring on the resistor-ladder bias moved 33 to 55 mV, still
       because its reference current fell 4.5 to 5.1% from 0 to 100 C. The
       reference diode is now an lvt device at 160 nm, where its gate-source
       voltage barely moves with temperature, so the ring moves -0.01,
       -0.53 and +0.65% at tt, slow and fast (0.3, 9.6 and 13.6 mV) in a
       short deck of bias and ring at mid-window. An rvt diode at 120 to
       140 nm also cancelled the drift but raised the reference's supply
       dependence to 0.30 to 0.39% per 10 mV at slow.
   * - Bias noise sets the jitter estimate, against the 4 ps row: 11.3 ps
       rms at tt and 10.6 ps at slow on the first bias (the model bench
       with the drift room set by hand, so those figures are not results),
       and 13.66, 17.88 and 11.41 ps at tt, slow and fast on the
       current-fed ring (the CI run of commit 1dc858e), 99% of it from the
       bias.
     - vbn carries about 27 nV per root hertz with a 130 kHz flicker corner,
       and the gain from vctrl to vbn is only 0.078, so the bias refers
       about 344 nV per root hertz to vctrl.
     - Fixed at the second attempt. The current-fed ring's bias referred
       about the same noise to vctrl (276 nV per root hertz at 10 MHz at
       tt), mostly the thermal noise of the reference's pmos, its nmos copy,
       rb and the reference amplifier. The first attempt, a quiet gate for the
       fixed share and the tails, was designed: a copy of the reference
       current at 1.9 mA filtered by 60 kOhm and 15 pF (180 kHz), with the
       control branch 32 times larger. In its own .noise deck it brought
       the bias's share down to 1.56, 1.82 and 1.36 ps at tt, slow and fast.
       It was not kept, because gate leakage through the filter resistor
       sets the quiet gate 1.0 to 2.3 mV low, so the ring current falls 0.8
       to 2.4% over 0.9 us once the start-up bypass lets go, and every deck
       that starts from rest (the ring decks, and the model bench's noise
       deck, whose Newton solution fails on the pump) holds the bypass on
       through its 100 ns delay. The model bench at tt then measured 271 nV
       per root hertz at 10 MHz against the 22 nV of the design's own deck.
       The filter needs a start that is the same from rest and from the
       operating point, or a capacitor that does not leak, because the
       offset grows with the time constant that the reference's noise
       needs. The second attempt filters nothing: the reference runs at
       128 times its first current (1.27 mA, the Vgs diode at 32 times),
       and the fixed share, the control pairs and their tails, the sum
       mirror and the ring diode at 32 times, each at its old current
       density, so every gate level stays where it was and the ring's
       mirror ratio goes from 4 to 1/8. The ladder carries 36 uA in
       2 kOhm steps. The bias refers 31.7, 34.2 and 29.3 nV per root hertz
       to vctrl at 10 MHz, and the model bench estimates 2.02, 2.56 and
       1.71 ps at tt, slow and fast, about half of it from the bias (model
       bench runs of commit b2fcc8c, and the same in the CI run of commit
       7714bbe). The bias now draws 6.6 mA at tt, and
       the power bench puts the analog blocks at 5.09 mW.
   * - The model bench at slow stopped with "kick 31 has no settled edge
       after it" on the quiet bias.
     - The kicked run's phase was advanced, so it fitted one more edge
       before the stop than the unkicked run, and the measurement read
       past the unkicked run's last edge.
     - The last kick is read at the last edge that both runs have, with a
       test.
   * - The ring's frequency moved 1.25% per 10 mV of vdda at slow.
     - The starving devices sat 18 to 23 mV from the rails, so the ring ran
       almost straight off vdda.
     - A pmos current source (l = 80 nm) in each stage feeds one shared rail
       decoupled by an slvt MOS capacitor, the nmos tails become enable
       switches, and the bias's reference ladder carries 9 uA in 8 kOhm
       resistors of the filter's kind, so no deck needs a shunt.
   * - Without shunts the timing deck lost its operating point at slow
       when it started from rest (a 5 ns transient), and the feedback deck
       lost it at tt with ngspice's own steps, while each found it the
       other way.
     - The kit models' internal nodes and the flops' floating nodes leave
       the matrix near singular, in a different way in each deck.
     - A run whose operating point fails is run once more with the other
       start (spice.run), tested with a stand-in for ngspice.
   * - The selector and ripple benches lost the timing deck's operating
       point at tt and fast in the CI run of commit 1dc858e, although the
       same deck had run at slow.
     - Source stepping failed there, and the transient operating point that
       followed converged, then failed each time the accumulator's event
       loop asked for another, as in the ten-cycle and power decks.
     - The timing deck starts from initial conditions (uic): vctrl, the
       ring's rail 0.3 V below vdda, the ring's kick and the selector's
       enable chain.
   * - After the merge the selector bench at slow gave a first period
       20.1 ps short and the rest 2.8 ps long.
     - The operating point holds the ring still, so its rail starts near
       vdda, and the ring ran at 190 ps a cycle before it settled to
       313.5 ps with a 0.46 ns time constant. The band search read it and
       the accumulator started inside that time.
     - Every run that reads the ring or enables the selector waits 3 ns
       first (synthesis.RAIL_SETTLE). The same bench then met every row at
       slow (0.67 ps worst period error).
   * - The selector bench's CPU time doubled after the merge.
     - KLU, which the merged options carried, took 12 Newton iterations a
       time point on the timing deck against 3.7 with the default solver.
     - KLU is left out of the options.
   * - Once every ring device was five times larger, the ring bench stopped
       at fast in band 5 with "timestep too small" at the enable's kit
       buffer, and its retry without the rest start stopped at 14 ps.
     - The scaled stages and buffers together with the kick that sets the
       ring's initial node voltages. Each group of scaled devices started
       alone, and the deck without the kick started.
     - The rest start takes 5 ps steps in place of 10 ps (55 CPU seconds
       for the deck, against 64 at 2 ps), and all eight bands at fast ran
       with it.

Phase spacing
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A first spacing bench, on a branch that did not land, saw -5.99 ps
       at 8 of 10 seeds at slow, with 1.59 ps rms per spacing.
     - Every ring device and the phase paths were about five times too
       small. With 20 mV on one fin, the sensitivity target put 1.23 ps
       per spacing on the ring and 1.22 ps on the path (Q1).
     - The ring's devices are five times larger, the ring buffers 30/20
       fins, the phase gate and pair 15 and the steering inputs 20 fins.
   * - The spacing bench's mismatch-free run gave -0.53 ps on the spacing
       from p0 to p1 against a 0.5 ps budget.
     - The first edge after en passes the selector 0.55 ps later than the
       rest (55.03 against 54.48 ps at slow). The 16 spacings of the
       phase buffers lay within 0.04 ps, so the ring and its loads add no
       systematic term.
     - The spacings are read from the second edge on and the run goes one
       period further. The first edge's delay stays in the delay spread
       row.
   * - The spacing bench's band search stopped with two rising edges where
       it needed three.
     - A slow band gives two edges in the 0.8 ns window at slow.
     - The search reads the frequency from two edges, as the selector
       bench did.
   * - A threshold offset written as delvtrand moved the current the wrong
       way.
     - In the kit's BSIM-CMG a positive delvtrand lowers the threshold
       (+20 mV raised an nmos current from 10.1 to 13.2 uA at tt).
     - Offsets are written as delvtrand = -offset, and a short ngspice
       test and the sensitivity target's first run check the direction.

Phase detector, pump, filter and divider
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The pfd had no operating point at tt with en high and both inputs
       static.
     - Its reset loop has only an unstable mid-rail DC solution.
     - Keepers on qu and qd, and every deck starts with en low.
   * - The divider's operating point sat at mid-rail at tt.
     - The TSPC qb nodes float while clk is low.
     - A weak keeper on each qb.
   * - Plain Johnson feedback did not start itself. Divide by 9 through
       NOR(q4, q5) has a three-state lock-up, and divide by 8 through not q4
       has a second eight-state cycle with two fb edges.
     - Unused states of the five-flop counter.
     - The feedback d1 = not(q4 or q3 t9 or q5 t78), checked by listing every
       state at N = 7, 8 and 9.
   * - Trim 15 gave 83 uA instead of about 100 uA.
     - Binary-weighted coarse segments added up to 64 fins instead of 80.
     - Thermometer segments.
   * - The replica amplifier's offset of 15 to 30 mV at the top of the window
       at slow gave 3 to 7.5% up-down mismatch.
     - The mirrors' drain voltages differ where only one input pair
       conducts.
     - Output cascodes biased from the opposite diodes, and the diode
       density retuned.
   * - The up source had about 50 mV across it (triode) at tt and fast.
     - The vbpc diode's current density.
     - A cascode bias branch that follows Icp.
   * - Operating points of NaN and "timestep too small" at kit-buffer inputs
       in the divider at tt and in the pump's pfd run.
     - The kit cells' sub-ohm resistors and the default tolerances.
     - KLU, abstol = 1e-10 and chgtol = 1e-16 in those benches, a 1 ps
       maximum step in the pfd run, and the divider's clock through its own
       inverter pair.
   * - The divider bench stopped with "timestep too small" at 41.9 ns at
       fast in the CI run of commit 1dc858e, on the inner node of the kit
       buffer that drives nsel0.
     - The 1 GOhm shunt that every deck carried until the bias was changed
       had kept that node from stalling the step.
     - 1 TOhm on every node of the divider deck, which moved the divider's
       delay at tt by 0.0001% (gear also ran through).
   * - The pfd's shortest pulse was 53.3 ps at slow, over the 50 ps that the
       plan allows.
     - The reset path's delay spreads over the corners.
     - An slvt reset path with the delay inverters resized.
   * - The filter leaked 32 nA (2 ps of locked phase) at slow.
     - slvt preset switches of 128 fins.
     - rvt switches of 384 fins, now 4.3 nA, which still settle in 4.5 ns.
   * - The pump sat at its trim floor: the loop wanted 21.6, 26.3 and
       23.1 uA at tt, slow and fast, and trim 0 gave 23.4, 19.3 and 30.0 uA.
     - The pump's range was set before the ring's gain was measured.
     - The output branch and replica at three eighths of their size and a
       30-fin coarse diode, so codes 0 to 15 give 8.2 to 40 uA at tt and the
       current the loop needs falls near codes 6 to 10 at every corner, band
       and N. Scaling the input
       diode instead left the replica amplifier out of range at low codes
       (114% mismatch at trim 0).

Loop bench
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The settling run stopped with "timestep too small" at the moment the
       preset was released, on a node of a kit buffer.
     - The trapezoidal rule rings on the nodes that the kit's 10 uOhm
       resistors make stiff.
     - Kit cells are flattened with those resistors merged, and the settling
       run, which has no transistor oscillator, integrates with gear.
   * - The settling run at fast was judged out of lock although its phase
       error stayed under 5 ps. Run: the loop bench in the CI run of the
       first loop.
     - The lock test asked that the error's magnitude shrink, which assumes
       it settles to zero. The pfd and pump leave a static offset of about
       5 ps, and the error crossed zero on its way there.
     - The test now asks that the error come to rest: its change from the
       middle five cycles of the window to the last five must be smaller
       than from the first five to the middle, or under 0.5 ps.
   * - The loop bench failed after its ten-cycle runs had finished, saying the
       run ended before its stop time. Run: a ten-cycle run at tt.
     - The stop time was printed into the deck to six digits and checked
       against its unrounded value.
     - The stop time is rounded as the deck prints it before either use.
   * - The settling run stopped with "timestep too small" at a 10 ps step
       cap at tt and at a 5 ps cap at fast. The node that ngspice named
       changed from run to run (the en kit buffer, en, fb, a pfd node).
     - A step that lands across the first divider edge after the pfd's
       enable fails Newton, and every shorter step tried after it fails as
       well. The pfd alone, driven by a pulse source in place of the
       behavioural divider, fails the same way at caps of 20 ps and more,
       and runs through with its enable held low or its divider input
       held still. Trap, gear, tighter reltol, vntol and chgtol, gmin, a
       slower divider edge and a larger source resistance made no
       difference.
     - The settling run takes a 3 ps cap and is made again at 2 ps if the
       step collapses. On the decks of the CI run of commit 7714bbe, run by
       hand at 3 ps, every phase error lay within 0.62, 0.22 and 0.73 ps of
       the 2 ps run's (tt, slow, fast; 319, 433 and 226 cycles from about
       -1120 ps), and the runs took 19.4, 26.8 and 12.0 CPU minutes. At
       4 ps the differences were 1.41, 0.65 and 1.63 ps, and at 5 ps 1.64 ps
       at slow.
   * - The slow settling run counted two cycle slips that were not there.
     - Divider edges were counted between consecutive reference edges, so an
       error crossing zero looked like a slip.
     - Each count window is centred on its reference edge, with a test of
       the case.
   * - The ten-cycle run without the step drifts about 80 ps in ten cycles.
     - The runs started at the lock voltage of the ring's staircase fit,
       whose 3.33 ps step reads the ring slow, with the bias, pump and pfd
       at 0 V, so the loop was not in lock when the step fell.
     - The start voltage comes from two fixed-vctrl runs of the transistor
       ring at the 2 ps step, and the bias, pump, pfd and filter start from
       their node voltages at the end of a short run of those blocks held at
       that voltage. The drift is a row of its own (loop_drift, at most
       5 ps).
   * - At a 3 ps step cap the ten-cycle run without the step drifted
       12.6 ps in ten cycles at fast, against 1.90 ps at 2 ps from the same
       start, and its first error was 3.26 ps against -0.16 ps. Run:
       ``benches/model.py --loop --ten-step-check`` at fast on commit
       fd9bf46, outside CI.
     - The start is the lock voltage of the ring at the 2 ps step. At 3 ps
       the same ring runs at another frequency, so the loop is not in lock
       when it is let go. The step figures moved less (correction 73.74
       against 75.79%, moved 14.75 against 15.16 ps), and the pair of runs
       took 14 minutes of wall time against 19.
     - The ten-cycle runs keep the 2 ps cap, because the drift moved by far
       more than a tenth of its margin.
   * - The ten-cycle prerun at slow stopped with "no simulations run" in
       the CI run of commit 57a84f7.
     - With 1 GOhm on every node, the selector's dynamic nodes at 100 C
       leave the operating point singular, as the first selector bench found.
       The ring fit that sets the run's start uses the same 1 GOhm, so the
       deck cannot take 100 MOhm alone without starting out of lock.
     - The bias now carries microamps and no deck has a shunt. The
       ten-cycle runs start from their initial conditions (uic).
   * - The pump bench lost its filter preset run's operating point at tt
       and fast in the CI run after the kit cells were flattened, and at slow
       once the shunt was made 1 GOhm.
     - The operating point of the bias's nanoamp divider taps with the kit
       buffers converges or not with the shunt value in no simple order
       (1 TOhm failed at tt, 1 GOhm and 10 GOhm at slow).
     - First 100 MOhm on every node, which raised the measured up-down
       mismatch at trim 7 from 0.06, 0.27 and 0.07% to 0.34, 0.89 and 0.26%.
       With the bias that carries microamps the shunts are gone, and the
       current runs start from rest. The leakage run keeps 1 TOhm, because
       its figure is nanoamps.
   * - The ten-cycle prerun had no operating point on the current-fed ring.
     - Without shunts the selector's floating nodes fail Newton, gmin and
       source stepping, and a transient operating point converged once,
       then failed when the accumulator's event loop asked for another.
     - The run starts from initial conditions (uic) with vctrl, vint, the
       ring's rail, the ring's kick and the selector's enable chain set.
       The ring runs at 3.19 GHz (tt) and 3.18 GHz (slow) by the time the
       pfd is enabled.
   * - model_agreement was 717% at tt in the CI run of commit c468d52,
       and the loop bench run by hand at tt on that commit gave the same
       717.2%, with the settling run's first phase error at +245 ps where
       -1125 ps was set up.
     - The settling run took its start from the operating point. Source
       stepping failed on a fit that differed from the earlier run's in the
       eighth digit, the 2 ns transient start took over, and the filter
       started at 0.142 V instead of the 0.352 V preset, still charging
       at release.
     - Both filter nodes start at the preset level from initial conditions
       that the operating point holds, which is the state the sequencer
       releases, and the bench refuses a run whose first phase error is
       more than an eighth of a period from the one it set up
       (lock.check_start, with tests).
   * - KLU was tried again on the settling run at tt, to shorten it.
     - It took 1953 CPU seconds against about 2200 for the default solver
       run side by side (12% less), but its operating point came out
       elsewhere, so the two runs could not be compared edge for edge.
     - Not used. The 10 ps cap failed again at tt on the current bias, with
       trap, gear, backward Euler, trtol = 1, itl4 = 100, 1 TOhm, a
       rescaled phase integrator and resistive logic drivers, each within
       4 ns of release.
   * - The model bench's bias step fit failed on the current-fed ring.
     - vbn is now a static enable, so its step has no response.
     - The bias pole is read at vbp, which the ring's sources take.
   * - The loop bench's ring fit refused the current-fed ring.
     - The frequency falls as vbp rises, and the solver took only a rising
       fit.
     - loopfit.solve_monotonic solves either way, with tests.
   * - The power bench's power run stopped with "too many iterations
       without convergence" at tt.
     - As in the ten-cycle prerun, its transient operating point converged
       once and then failed. A start from initial conditions alone left
       the ring's rail at 0 V and the ring stalled.
     - The feedback and power decks start from the same initial
       conditions, the ring's rail 0.3 V below vdda among them, so the
       divider edge that the feedback run finds falls where the power run
       has it.
   * - The settling run at tt was judged locked at 812 ns, although its
       last two 40-cycle means were -2.57 and -1.53 ps. Run: the loop bench
       at tt on commit 9661f04, kept as tests/cases/settle_tt_fixed.txt.
     - The lock test read the spread, the mean and the vctrl movement of
       the last 40 cycles, and along the zero's tail vctrl moves only tens
       of microvolts while the phase error is still a picosecond or more
       from rest.
     - Lock also asks that the means of the last two 40-cycle windows agree
       within 0.5 ps, and the run goes on in chunks of four reference
       cycles until the judge decides, up to 150 ns plus eight R C1.
   * - The chunked settling run did not follow the run made in one piece.
     - A "stop when time > T" breakpoint makes ngspice place a time point at
       T, so every pause changed the step sequence.
     - The child stops after a count of time points ("stop after N"),
       estimated from the last chunk. A small RC deck run that way is
       identical to the batch run, and the tt settling deck cut to 150 ns
       agreed with it within 6e-5 ps over 54 cycles.
   * - The chunked settling run failed at its first pause with "simulation
       interrupted".
     - ngspice reports each requested pause in three lines, and the log
       check refuses an interrupted simulation. The middle line repeats the
       last error met before the pause, which at tt was an old one from the
       operating point.
     - Exactly those three-line blocks are dropped before the log check, and
       every other line is checked as before.

Selector and output buffer
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The phase-4 edge came 16 ring cycles (5.0 ns) late at tt with ideal
       phases.
     - The low phases' terminal count was sampled at pc0 only 9 steps after
       the falling edge, before the mask over the capture of the new sel and
       cyc had lifted, so the counter wrapped.
     - The low phases compare the current count at pc8 with a second
       comparator, so both groups sample at least 17 steps after the
       capture.
   * - Delays spread by 1.7 ps across the phases.
     - The stack position of each phase in the four-input OR gates.
     - Two-input mirrored gates and an eight-input parallel set and reset
       gate whose pull-up is gated by the pulse detector. The spread is now
       0.12 ps at tt.
   * - A spurious enable at the start of the first full run at tt, with
       garbage pulses and an early first edge.
     - The en retiming flip-flops came up from the operating point in a
       state that fired one enable cycle.
     - The bench starts the en chain in the state it holds after a long time
       with en low.
   * - The operating point failed at slow.
     - The selector's dynamic nodes at 100 C left the matrix near singular
       with 1 GOhm shunts.
     - First 100 MOhm shunts and source stepping only. With the bias that
       carries microamps, source stepping alone finds it.
   * - The output edge into 20 fF was 24 ps at tt and 37 ps at slow.
     - The output buffer (6 and 24 fins) was too small.
     - 12/10 and 56/40 fins, now 19 ps at slow.
   * - The band search saw only two edges, and a stop time printed to six
       digits fell 1 ps short of the requested end.
     - Short windows, and rounding in the deck.
     - Both fixed in the selector bench.
   * - The ripple bench's first run put the ring at 3.242 GHz instead of
       3.2 GHz at tt.
     - Its band fit came from the ring bench's staircase, whose step (a
       fiftieth of the band's fastest cycle, 5.6 ps there) reads the ring
       0.8 to 1.4% slow against the 2 ps step of the timing deck.
     - The staircase only chooses the band and a start. vctrl is then set
       from two 1.3 ns runs at fixed vctrl 50 mV apart (3.19 GHz).
   * - With the phase paths widened for mismatch, K = 64 from sel 15 to
       sel 15 gave a 96-step period at slow (a probe run, on the ring
       before its resize).
     - armed, which released the terminal-count hits, rises at the end of
       the falling pulse. The hit settled 20 ps before the earliest legal
       sample at pc0, the window flip-flop missed it, and the edge went out
       through the gap window two ring cycles late.
     - The hits wait for primed, twelve inverters after the capture clock,
       which leaves 93 ps at N = 8 and slow, and armed only steers the
       output latch.
   * - A 1 ps run of the K = 65 case stopped at 8.257 ns with "timestep too
       small" on the branch of the source of nsel1.
     - That source drives a kit buffer's input with no source impedance.
     - The step comparison was made at 1.2 ps, which agreed with the 2 ps
       run within 0.046 ps of spacing and 0.035 ps of period, so the
       timing benches keep 2 ps.
   * - The selector and ripple benches ran the ring at 3.31 to 3.36 GHz
       instead of 3.2 GHz in the CI run of commit 57a84f7.
     - The timing deck went back to 100 MOhm on every node for its operating
       point at slow, while the band search that sets its vctrl kept 1 GOhm,
       and the shunt moves the ring about 4% with the present bias.
     - The band search, feedback and power decks carried the timing deck's
       shunt. No deck carries one now.
   * - The ripple bench's worst run (both rails rippled in phase or
       opposed) read less than the worst relative phase of the rails.
     - vdda ripple moves the output periods through the ring's frequency and
       vddd ripple through the selector's delay, so the two period errors
       are out of phase and two runs at 0 and 180 degrees read
       sqrt(A^2 + B^2 + 2AB cos theta), not A + B. The fits of the separate
       rails put them 4.5, 41 and 11 degrees apart at tt, slow and fast.
     - Each rail is rippled alone, a 100 MHz sinusoid is fitted to each
       run's added periods, and ripple.added_pp_ps is the sum of the two
       fitted peak-to-peak amplitudes (jitter.fit_ripple, with tests).

Sign-off run
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The CI run of commit 953b238 ended SIGNOFF FAIL after 108 minutes:
       the ring bench at fast, the ripple bench at every corner and the
       power bench at tt ran past signoff's time-outs (30, 60 and 45
       minutes), so their rows gave no value.
     - The spacing bench's eleven runs, the loop bench's and the other
       bench corners held the load near 25 on the 8 cores for the first
       hour, so every run had about a third of a core. In signoff sim runs
       of the same commit outside CI, the ring at fast, the power at tt and
       the ripple at tt and slow met their rows; the ripple at fast failed
       (next entry).
     - The time-outs are raised (ring 60, selector 90, ripple 120 and power
       90 minutes). The whole run stays over the 100 minutes that CI must
       keep to until about 15% of its CPU is cut where no row reads; that
       is listed in signoff/pending.
   * - The ripple bench at fast on commit 953b238 (signoff sim outside CI)
       failed: the run with vdda ripple stopped with "timestep too small"
       at 13.0 ns at its 3 ps cap, and at 10.5 ns at a 2.9 ps cap. The same
       deck at a 2 ps cap ran to the end.
     - Not found yet. The 3 ps cap was chosen on the ring before its resize
       and the selector before its widening; the vddd and clean runs at
       fast and every run at tt and slow finished at 3 ps.
     - All three runs are made again at 2 ps when any of them stops with
       "timestep too small". On commit 18ea1c4 (signoff sim outside CI)
       the vdda run at fast stopped again at 13.0 ns at 3 ps, and the 2 ps
       runs met the row at 2.264 ps. The bench at fast took 25.4 CPU
       minutes against 12.9 for the failed run of commit e30dc84. tt and
       slow keep 3 ps.


Loop model
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model's loop did not lock, and its fb edge settled near one
       reference period late.
     - The divider-edge search returned the end of its interval instead of
       the converged time whenever Newton's method converged before the
       bracket closed.
     - The search returns the converged time.
   * - A timed event could be taken for a reference edge.
     - Advancing by the difference of two times does not always land
       exactly on the later one in floating point.
     - Time is set exactly to the event it advances to.

Accumulator timing
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first carry-select accumulator took 896 to 1033 ps of the
       1250 ps period at the slow corner.
     - Synthesis pulled the mux of the two sums ahead of one adder, and
       merged the compare with the subtract into a ripple chain.
     - And-or selects, with K + 1, M - B and B - M in their own registers.
   * - A 925 ps path from the word inputs.
     - Terms derived after the port and idle selects put an incrementer
       behind the word check.
     - Each source's terms are derived first, then selected.
   * - OpenSTA crashed when a path was read after a second search, and the
       failed run left the old report in place.
     - A path object read after the next find_timing_paths.
     - Each path's figures are read right after its search, and the report
       is deleted before every run.

Accumulator and its fixture
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A deck with the kit's buffer cells lost its operating point, and its
       transient crawled at steps near 0.3 fs.
     - The kit's extraction puts resistors of 10 uOhm between pins and
       gates, and the default current tolerance of 1 pA is tight against
       the cells' femtofarad nodes.
     - The benches flatten each kit cell and merge the nodes joined by a
       resistor under 100 Ohm, and the timing decks use abstol = 1e-10.
   * - ngspice hung once bit 31 of a 55-bit d_cosim input was set.
     - Icarus's d_cosim bridge carries at most 32 bits a port.
     - The word program is read from a file inside the wrapper, so the
       bridge carries 4 bits in and 8 out.
   * - The fixture's first run kept its outputs frozen with no error.
     - ngspice lowers the case of the paths given to d_cosim, so the program
       file was not found.
     - Paths are relative to the run folder, and the wrapper prints an error
       line that the bench's log check catches.
   * - ngspice stopped on the d_cosim model line.
     - An = inside a d_cosim string is read as a parameter expression.
     - The program is passed as the plusarg +program<path>.
   * - The reset test never reset the accumulator.
     - en started low, so the testbench gave no falling edge.
     - The testbench starts with en high.

Logic
-----

These were found by the unit tests of the logic, run in Icarus around a
counting stand-in for the loop, and by the logic bench around the loop model.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A refused N write stopped the output.
     - The output's run condition included a pending change of N.
     - A pending N only holds back a start.
   * - copy_pending was set after reset while clk ran with the output
       stopped.
     - The copy of the start word was requested on every edge while
       stopped.
     - The request is gated by the output's run reset.
   * - The lost_lock status bit lagged the locked pin by one cycle.
     - The event reached the status register through a register stage.
     - It reaches the status register on the same edge.
   * - The trim table chose code 14 where the rule of the nearest code on
       a log scale chooses 15 (at a divisor of 42).
     - The table's edges were rounded to the nearest count.
     - They are rounded up, which is exact for whole divisors, and a test
       compares the table with the loop bench's rule.
   * - The logic deadlocked when the reference was lost during a disable.
     - ref_lost stayed set with the bias off, and the idle state waited for
       it to clear, which only a running ring can do.
     - The idle state starts regardless, and the restart goes through the
       wait for the reference.
   * - After a forced stop the out domain's copy flag blocked WORD writes.
     - The flag stays set when a stop leaves a copy unfinished.
     - It counts as pending only while the output runs.
   * - Refused tile words after the first were not flagged once
       STATUS.word_error had been cleared (the logic bench's bad tile word
       case).
     - hanzet_acc holds its word_error high for the rest of the run, and the
       port reacted only to its rising edge.
     - hanzet_acc gives a one-cycle word_refused for each refused write,
       and the port adds it to its error event.

Run cuts
--------

A cut of simulated time is kept only where a comparison with the run it
replaces moves no figure by more than a tenth of its margin. The cuts that
failed are listed here.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix or what stands instead
   * - The ring deck with its rest start replaced by ngspice's own
       operating point (Newton, then gmin and source stepping, no
       transient) stopped at fast in band 5 with "timestep too small" at
       84 ps, on an internal node of the kit buffer that drives en (ring
       bench on the schematic, fast, commit e30dc84 with the cut applied).
       The cut was dropped.
     - The operating point converged by gmin stepping, but the transient
       could not leave it at that node. The rest start runs the same band
       through.
     - A direct start whose operating point fails or whose step collapses
       was run again with the deck's own rest start.
   * - With that rerun the direct start kept every ring and pump figure
       within a tenth of its margin at fast and tt, but in the CI run of
       commit 4dbfeac, with the other cuts beside it, ring.supply_pct_per_10mv
       at slow moved from 0.1511 to 0.1882 against a tenth of 0.0199, and the
       selector's period and mean errors and the loop's drift at tt and fast
       moved by more than a tenth of their margins (for example
       selector.mean_error_ps at fast from 0.05337 to 0.7258 against 0.0947).
       The cut saved about 7 CPU minutes in all.
     - Not shown by a run. The direct point holds the ring at its kick,
       where the rest start leaves it running with its rail 0.26 to 0.35 V
       away, so a run that reads the ring soon after its start may see
       another state. The selector's start run and the loop's tuning fits
       are such runs. Slow had not been compared before the CI run.
     - The cut is dropped, and every deck starts as it did on commit
       e30dc84.
   * - The spacing bench's timing runs were started from a 1 ns start run
       of ring and bias (rail held until 1 ns, en at 1.5 ns in place of
       3 ns). At slow, spacing.period_error_ps went from 0.8735 to
       0.5023 ps, a move of 0.371 ps against a tenth of its margin of
       0.313 ps. This was the spacing bench on the schematic, e30dc84
       against the same commit with the start run, the 3 ps seed runs and
       the binary band search. The search gave the same band and vctrl,
       and the seed step does not reach the run without mismatch.
     - The worst period is the first after en in both runs (-0.874 and
       -0.502 ps), because the first edge passes the selector later than
       the rest. That extra delay changed with the start (delay spread
       0.775 against 0.577 ps), while the other 16 periods moved by
       0.031 ps at most.
     - The spacing bench keeps its 3 ns wait (synthesis.RAIL_SETTLE) and
       its old start.
   * - The settling run handed over to a 6 ps cap 8 reference cycles after
       acquisition (at 152 ns, from every node voltage of the 3 ps run) moved
       the static offset at tt from -1.35 to 2.085 ps and the settling time
       from 590.3 to 550.3 ns. The tail-mean test of lock (10 ps) had 8.65 ps
       of margin, so a tenth of it is 0.865 ps. loop.settled stayed 1, the
       model's settling error stayed 1.714%, and the run took about 6.4 CPU
       minutes against 12.6 (its processes sampled every 10 s). Runs:
       commit cfec6fc with LOOP_HANDOVER=1, benches/model.py --loop --stage
       settle, against the loop bench of commit 6a928d7 at tt, both outside
       CI.
     - The larger cap itself. The phase errors of the two runs agree
       exactly up to the handover and then part by about 0.1 ps a cycle,
       growing to 3.4 ps at the end. The same handover at the 3 ps cap
       stayed within 0.11 ps of the run in one piece at every cycle and
       settled at 590.3 ns to -1.35 ps, so the restart from the node
       voltages is continuous (same commit, HANDOVER_STEP set to 3 ps by
       hand, outside CI).
     - The settling run keeps its 3 ps cap from release to the end, and
       the handover is not kept.
   * - With every ring bench staircase cut from 21 to 15 ns (3 ns from the
       operating point, 2 ns after each step, 1.5 ns windows, against 4, 3
       and 2 ns), ring.supply_pct_per_10mv at fast moved from 0.1263 to
       0.1531, more than a tenth of its margin (0.0224). At tt and slow it
       moved by 0.0056 and 0.0119, within a tenth (signoff sim of ring
       against e30dc84, schematic).
     - Each supply point is the difference of two runs 10 mV apart, about
       0.1% of the frequency. A window's frequency comes from its first and
       last edges at a step of a fiftieth of the band's fastest cycle, and
       that error is of the same order in a 1.5 ns window, so single points
       moved by up to 0.11% per 10 mV at tt and 0.06% at fast, and the
       worst point changed band. The tuning points moved by 2 MHz at most.
     - The supply runs keep the 21 ns staircase, and only the eight tuning
       runs take the 15 ns one.
