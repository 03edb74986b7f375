Hanzet clock generator
======================

Hanzet is a per-tile clock generator for a many-core accelerator on the ASAP7
predictive FinFET PDK. An integer-N charge-pump PLL locks an eight-stage
differential ring to N times a 400 MHz reference (N = 7, 8 or 9, so 2.8, 3.2
or 3.6 GHz). The ring's 16 phases, one step apart (19.53 ps at 3.2 GHz), feed
a flying-adder period synthesiser. For each output period a 4-bit counter
clocked by the ring counts whole ring cycles and one phase edge is passed, so
the output period is K + B/M steps (K = 64 to 205, M up to 256) and can change
between any two output cycles without relocking. A second accumulator adds one
step B times in every M periods, so the mean period equals the word exactly.

This is a pre-layout design. Every analog block is a hand-written SPICE
subcircuit on the PDK's BSIM-CMG models with 0.15 fF of wire on every net, and
the logic is synthesisable SystemVerilog. Figures below say whether they come
from the schematic or from the loop model.

Block diagram
-------------

::

  ref ──► pfd ──► cp ──► lf ──► bias ──► ring ──┬─► p[15:0] ──► selector ──► outbuf ──► clk (20 fF)
           ▲                     (vctrl)  (vbn,  ├─► pc0, pc8 ──►    ▲
           │                              vbp)   └─► pdiv ──► div ─┐  │ sel, cyc
           └──────────────────────── fb ◄──────────────────────────┘  │
                                                             hanzet_acc (clocked by clk)

Pins
----

The analog top subcircuit ``hanzet`` (spice/hanzet.sp) has these ports. The
logic's top ``hanzet_logic`` drives the control pins, and its registers, its
sequence and its own pins are described in Hanzet logic. It has been
simulated around a counting stand-in for the loop, and the bench that closes
it around the loop model is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Rail
     - Function
   * - ref
     - vdda
     - 400 MHz reference, driven through 50 Ohm with 20 ps edges
   * - fb
     - vdda
     - divider output to the logic (calibration counts and watchdog)
   * - pfd_en
     - vddd
     - enables the phase detector; low holds both pump outputs off
   * - bias_en
     - vddd
     - enables the bias and the ring
   * - band[2:0]
     - vddd
     - ring capacitor bank, band 0 fastest
   * - trim[3:0]
     - vddd
     - pump current trim
   * - preset[1:0]
     - vddd
     - filter preset: 0 released, 1 low, 2 middle, 3 high level
   * - nsel[1:0]
     - vddd
     - divide ratio N = 7 + nsel
   * - sel[3:0], cyc[3:0]
     - vddd
     - next output edge from the accumulator: phase and ring cycle
   * - out_en
     - vddd
     - output enable, retimed on pc8
   * - clk
     - vddd
     - tile clock, 250 to 800 MHz into 20 fF
   * - vdda, vddd, vss
     -
     - analog rail, digital rail and ground (0.7 V +-5%)

Performance
-----------

The results table is kept in the README, with every row's figure at tt, slow
and fast and the run that made it. Rows that are not met or not built yet are
listed in signoff/pending with their reasons.

Phase spacing
-------------

Every transistor has a threshold offset of 20 mV over the square root of its
fin count. The sensitivity target (``make sensitivity CORNER=slow``, outside
CI) raises the threshold of one device at a time by 20 mV at the slow corner,
reads the 16 phases at the ring buffers or the selected edge at the output,
and scales each shift to that device's own sigma. The table gives the sigma
per adjacent spacing that each device type adds over all its instances, and
its share of the variance (schematic). The first column is the landed design
before the resize (commit ec8c611 with the target of commit b174178), the
second the resized ring and phase paths (commit 795f7e2). Each run took the
band that gives 3.2 GHz at the middle preset (band 2).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 12 12

   * - Device type
     - Fins before
     - Sigma before (ps)
     - Share before (%)
     - Fins after
     - Sigma after (ps)
     - Share after (%)
   * - Ring inverter nmos
     - 24
     - 1.066
     - 37.9
     - 120
     - 0.476
     - 51.5
   * - Ring inverter pmos
     - 32
     - 0.594
     - 11.8
     - 160
     - 0.272
     - 16.8
   * - Ring keepers, capacitors, source and enable
     - 8 to 96
     - 0.156
     - 0.7
     - 40 to 480
     - 0.069
     - 1.1
   * - Ring buffer pmos
     - 6
     - 0.596
     - 11.8
     - 30
     - 0.232
     - 12.2
   * - Ring buffer nmos
     - 4
     - 0.157
     - 0.8
     - 20
     - 0.116
     - 3.1
   * - Phase gate (three devices)
     - 2 and 3
     - 0.510
     - 8.7
     - 15
     - 0.142
     - 4.5
   * - Pair pmos
     - 3
     - 0.758
     - 19.1
     - 15
     - 0.169
     - 6.5
   * - Steering input
     - 4
     - 0.520
     - 9.0
     - 20
     - 0.138
     - 4.3
   * - Ring in all
     -
     - 1.230
     -
     -
     - 0.553
     -
   * - Path in all (ring buffers to output)
     -
     - 1.219
     -
     -
     - 0.367
     -
   * - Both
     -
     - 1.732
     -
     -
     - 0.663
     -

The steering enable and the output latch's set devices carry every phase's
edge, so they shift every edge alike and add nothing to the spacing. The
ring's tail source feeds the shared rail and adds nothing either. The
spacing bench puts the offsets on every transistor at once from ten fixed
seeds and reads all 16 spacings at the output; its figures are in the
README's results table.

Plots
-----

The plots are generated by ``make plots`` (scripts/plots.py) from the run
folders of the CI run of commit c925dfc, reached as build/signoff/hanzet, as
each caption says. They were drawn before the ring was resized for mismatch, which moved the ends of the tuning range by about 1% (README, results).

.. image:: plots/tuning.png
   :alt: Tuning curves of the eight bands at tt, slow and fast (schematic)

.. image:: plots/settling.png
   :alt: Phase error and vctrl of the settling run at each corner (schematic, behavioural ring and divider)

.. image:: plots/phase_noise.png
   :alt: Closed-loop phase noise by source at 3.2 GHz (model, estimate)
