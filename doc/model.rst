Loop model
==========

The loop model is an event-driven simulator of the PLL written in C++ under
``model/``. The logic is the Verilated ``hanzet_logic`` from ``rtl/`` (the
``step`` command uses the Verilated ``hanzet_acc`` alone), and the analog
blocks are replaced by their measured figures, read from a parameter file. The same parameters feed a frequency-domain analysis of
the loop (crossover, phase margin, bandwidth, jitter and reference spur).
Every figure that the model prints is a model figure, and its jitter is an
estimate.

``make model`` builds ``build/hanzet_model`` with Verilator and g++, and
``make`` builds it with the rest. Each Verilated top is its own library, so
the same model objects are also linked with ``hanzet_logic`` built at each
corner's sequencer parameters, as ``build/logic/hanzet_model_CORNER`` for the
logic bench.

Time-domain loop
----------------

Time moves from event to event: reference edges, divider edges, the pfd's
reset and the output clock's edges. The pump current is held constant between
events, at its value for the vctrl at the start of the interval, so the
filter is solved exactly rather than integrated.

Filter
~~~~~~

R runs from vctrl to vint, C1 sits on vint and C2 on vctrl. For a constant
current I into vctrl over a time t, the total charge
Q = C1 vint + C2 vctrl and the difference u = vctrl - vint follow

.. math::

   Q(t) = Q(0) + I t, \qquad
   u(t) = u_\infty + (u(0) - u_\infty) e^{-t/\tau}, \qquad
   \tau = R \frac{C_1 C_2}{C_1 + C_2}, \qquad
   u_\infty = I R \frac{C_1}{C_1 + C_2}

and the node voltages are

.. math::

   v_{ctrl} = \frac{Q + C_1 u}{C_1 + C_2}, \qquad
   v_{int} = \frac{Q - C_2 u}{C_1 + C_2}.

Bias and ring
~~~~~~~~~~~~~

The ring is tuned by vbias, which follows vctrl through one pole at
``bias_pole_hz`` (f_b):

.. math::

   \frac{dv_{bias}}{dt} = 2\pi f_b (v_{ctrl} - v_{bias}).

Within an interval vctrl is a constant, a ramp and one exponential, so vbias
is also solved in closed form. The ring frequency is the band's tuning curve
at vbias. The curve is a monotone cubic (Fritsch and Butland slopes) through
the measured points, continued as a straight line beyond the ends and held at
zero if it would go negative. Collinear points give a straight line. The
ring phase is
the integral of the frequency, taken by adaptive Gauss-Legendre quadrature to
1e-11 cycles.

Divider and pfd
~~~~~~~~~~~~~~~

A divider edge falls ``divider_delay_s`` after the ring phase reaches the next
multiple of N cycles. The pfd is a tristate pfd: up is set by a reference
edge and down by a divider edge, and both are cleared ``pfd_reset_s`` after
the later one. An edge that comes while its own side is set, or while the
reset is pending, is lost, as in the circuit. The pump current is

.. math::

   I = I_{leak} + [up] \, I_{up}(v_{ctrl}, trim) - [down] \, I_{dn}(v_{ctrl}, trim).

Up gives no current at or above vdd, and down gives none at or below 0 V.
Currents are linear in vctrl between the measured points and held beyond
them. Between measured codes, the logarithm of the current is interpolated
linearly in the code, and beyond the end codes it is extended from the last
two. At each reset a charge of ``pfd_charge_c`` minus (Iup - Idn) times
``pfd_reset_s`` is placed on C2, so the net charge of a cycle at zero skew is
the measured ``pfd_charge_c``.

Output
~~~~~~

When ``--edges`` is given, the accumulator is clocked by the output. It is
held with en low at the start, so its first position is 32, which is the p0
edge two ring cycles after the first p0 edge of the run. Each output edge
falls ``selector_delay_s`` after the ring phase reaches the accumulator's
position (in steps of 1/16 of a ring cycle, unwrapped from modulo 256). The
accumulator is clocked at that edge and then presents the next position. The
phase spacing error of the selector is not modelled.

Frequency-domain analysis
-------------------------

Lock voltage and trim
~~~~~~~~~~~~~~~~~~~~~

For each N, the lock voltage of a band is where its tuning curve reaches
N times ``reference_hz``. A band is used if its lock voltage lies inside
``window_v`` with the room that ``drift_v`` gives at each end, so that it
stays inside the window from 0 to 100 C. Kvco is the curve's slope
there. The sequencer aims at

.. math::

   I_{target} = \frac{2\pi N f_c}{R \hat K_{vco}}

with fc = ``target_crossover_hz``, and chooses the code whose current at the
lock voltage (the mean of up and down) is nearest the target on a log scale.
An exact tie goes to the lower code. Because the estimate of Kvco can be off
by up to ``kvco_error`` either way, every code that is nearest for some
estimate in that range is analysed.

Open loop
~~~~~~~~~

The pfd's sampling is taken as a delay of half a reference period (T). That
is the lag which sampling gives the proportional path, the larger part of
the gain at crossover, while the integral path has none, so the margin is
slightly pessimistic. The open-loop gain is

.. math::

   G(s) = \frac{I_{cp} K_{vco}}{N s} \, Z(s) \,
          \frac{1}{1 + s / 2\pi f_b} \, e^{-sT/2}, \qquad
   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2) (1 + s R C_1 C_2 / (C_1 + C_2))}

with Kvco in Hz/V and Icp the mean of up and down. The crossover is where
abs(G) is 1, the phase margin is 180 degrees plus the phase of G there, and
the bandwidth is the highest frequency at which abs(G / (1 + G)) is at least
1/sqrt(2).

Noise and jitter
~~~~~~~~~~~~~~~~

Phase noise is the one-sided S_phi(f) at the ring output, in rad^2/Hz. The
``noise`` command prints L(f) = S_phi(f)/2 in dBc/Hz. With K(f) = Kvco/f (the
ring phase for 1 V on vbias), Hb the bias pole, S = 1/(1 + G) and
H = G/(1 + G), the sources are:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Source
     - Output phase noise
   * - ring
     - (a2/f^2 + a3/f^3) abs(S)^2, scaled by (N fref / 3.2 GHz)^2 away from N = 8
   * - pump
     - s (1 + fc/f) d abs(Z Hb K S)^2, with d = ``pfd_reset_s`` times fref, the share of
       the period in which both sides conduct
   * - bias
     - Sb(f) abs(Hb K S)^2, with Sb the ``bias_noise`` table referred to vctrl
   * - filter
     - 4kTR abs(C1 / ((C1 + C2)(1 + s R C1 C2/(C1 + C2))))^2 abs(Hb K S)^2
   * - reference
     - s N^2 abs(H)^2

Sb is interpolated straight on log-log axes between the table's points and
held at the end values outside the table.

The jitter is the square root of the integral of the total S_phi from
100 kHz to 200 MHz (Simpson's rule on 6000 log-spaced intervals), divided by
2 pi N fref. Each source's share is its part of that integral.

Reference spur
~~~~~~~~~~~~~~

In lock the pfd settles at the skew at which the pump cancels
``pfd_charge_c`` plus the leakage over one period, using the up current if
that sum is negative and the down current otherwise. The pump current over
one period (the pulse of one side alone, the overlap at Iup - Idn and the
reset charge) gives a fundamental I1 at fref. The ripple on vbias is
I1 Z(fref) Hb(fref), and as narrowband FM the spur is

.. math::

   \text{spur} = 20 \log_{10} \frac{K_{vco} \, |V_1|}{2 f_{ref}} \ \text{dBc},

floored at -200 dBc.

Parameter file
--------------

The file is plain text, one entry a line: a key, then its numbers, separated
by spaces. A ``#`` starts a comment. Units are SI (V, A, s, Hz, F, ohm, C).
An unknown key, a missing key, a key given twice, a wrong count of numbers or
a number that is not finite is an error.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Key
     - Numbers
     - Meaning
   * - corner
     - one word
     - corner name, for information
   * - temperature_c
     - t
     - temperature, used for the resistor's noise
   * - vdd
     - v
     - analog rail
   * - reference_hz
     - f
     - reference frequency
   * - window_v
     - low high
     - the pump's usable vctrl window
   * - drift_v
     - low high
     - room kept above the window's low end and below its high end, the lock
       voltage's move from the corner's temperature to the end of 0 to 100 C
       that takes it that way
   * - filter
     - r c1 c2
     - loop filter at the corner, with the passive scales applied
   * - bias_pole_hz
     - f
     - pole of the bias between vctrl and vbp, the gate of the ring's current sources, from its
       step response
   * - band
     - b v1 f1 v2 f2 ...
     - tuning curve of band b (0 to 7, all present), vctrl rising, at least 4 points
   * - trim
     - code v1 iup1 idn1 ...
     - pump up and down currents (positive) at vctrl points, at least 3 codes
   * - trim_codes
     - n
     - number of trim codes
   * - divider_delay_s
     - t
     - ring edge to fb edge
   * - pfd_reset_s
     - t
     - width of the overlapping up and down pulses at zero skew
   * - pfd_charge_c
     - q
     - net charge into vctrl per cycle at zero skew, up positive
   * - leak_a
     - i
     - current into vctrl with the pump idle
   * - target_crossover_hz
     - f
     - crossover that the trim rule aims at
   * - kvco_error
     - e
     - relative error of the sequencer's Kvco estimate
   * - ring_noise
     - a2 a3
     - free-running ring S_phi(f) = a2/f^2 + a3/f^3 at 3.2 GHz, rad^2/Hz
   * - pump_noise
     - s fc
     - pump current noise while both sides conduct (A^2/Hz, white) and its flicker corner
   * - bias_noise
     - f1 s1 f2 s2 ...
     - noise density of vbp referred to vctrl (V^2/Hz, positive) at frequencies f (rising), at
       least 2 pairs
   * - reference_noise
     - s
     - phase noise of the reference path and divider at the pfd, rad^2/Hz
   * - selector_delay_s
     - t
     - phase to output delay of the selector and output buffer (optional, 0 if absent)
   * - preset_v
     - low mid high
     - the bias's preset levels, as the preset run measured them (optional, with preset_settle_s)
   * - preset_settle_s
     - t
     - slowest settling of vctrl and vint to 1 mV after a preset change (optional, with preset_v)

Commands
--------

Phase error is always the fb edge time minus the reference edge time, so a
positive error means that fb is late.

analyse
~~~~~~~

``build/hanzet_model analyse FILE`` prints one line a case, for N = 7, 8 and 9,
every band that can lock and every trim that the sequencer can choose there::

   case n=8 band=5 trim=9 vlock=0.4180 kvco=1.383e+09 icp=2.236e-05 fc=5.936e+06 bw=9.341e+06 pm=63.41

then the band and trim used for jitter and spur at N = 8 (the band whose lock
voltage is nearest the middle of the window, with the trim for an exact Kvco),
as ``jitter_case n=8 band=5 trim=9 vlock=0.4180``, and these figures:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - bw_min_mhz, bw_max_mhz
     - least and greatest closed-loop bandwidth over the cases
   * - pm_min_deg
     - least phase margin over the cases
   * - jitter_rms_ps
     - integrated jitter at N = 8, 100 kHz to 200 MHz (an estimate)
   * - jitter_share_<source>_pct
     - share of the jitter variance for ring, pump, bias, filter and reference
   * - spur_dbc
     - reference spur at N = 8

The command fails if no band can lock at some N.

step
~~~~

``build/hanzet_model step FILE --n N --band B --trim T --vctrl V --vint V
--phase-error S --step S --cycles K`` runs the time-domain loop. The
reference edges fall at the step time plus whole periods. The divider's count
is set so that its first edge comes the phase error after t = 0 (the
unshifted reference edge). The run starts at the earliest of 0, the step time,
and that first edge less the divider delay, with vctrl and vint as given and
the bias settled at vctrl. It prints one line a reference cycle::

   cycle k ref_s fb_s error_s vctrl_v

where the k-th reference edge is paired with the k-th divider edge and vctrl is
taken just before the earlier of the two. ``--word K B M --edges FILE`` also
runs the output clock with that word (64 1 3 if ``--word`` is left out) and
writes ``edge j time_s position`` lines to FILE, position being the
unwrapped step count.

Note that the pump answers a reference step at once, with the charge of a
whole cycle at the shifted edge, so the fb edges of a step run lead the
continuous linear loop by about half a period. The run fails if the K-th
divider edge has not come 64 reference periods after the K-th reference edge.

noise
~~~~~

``build/hanzet_model noise FILE --n N`` uses the case chosen as for jitter at
that N and prints, at 20 points a decade from 100 kHz to 200 MHz::

   noise f_hz ring pump bias filter reference total

in dBc/Hz, floored at -300.

Exit status
~~~~~~~~~~~

Every error is a line on stderr beginning ``hanzet_model:``. A bad parameter
file or command line exits with 2, and a loop that cannot be analysed or run
exits with 1.

Logic run
~~~~~~~~~

``build/hanzet_model logic FILE SCRIPT [--limit-us T]`` closes the loop
around the Verilated ``hanzet_logic`` and runs a script against its pins and
register port. The parameter file must hold ``preset_v`` and
``preset_settle_s``. The reference starts at t = 0, and ref_clk falls half a
period after each rise. A divider edge (fb) is a pulse at the ring phase's
next multiple of N cycles plus ``divider_delay_s``, and an output edge (clk)
is a pulse at the accumulator's position plus ``selector_delay_s``. The logic
is evaluated after every edge, and its pins act on the loop at once:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Pin
     - Effect in the model
   * - bias_en
     - the ring runs (its rate is zero while low). The divider starts N
       cycles after the first rise
   * - band, trim
     - the tuning curve and the pump code in use
   * - preset
     - while bias_en is high, vctrl and vint both approach the level from
       ``preset_v`` with the time constant ``preset_settle_s`` /
       ln((high - low) / 1 mV), so the widest change settles to 1 mV in the
       measured time. The pump is ignored meanwhile
   * - pfd_en
     - while low, both pfd outputs are off and edges are ignored
   * - nsel
     - the divider's next edge comes N cycles after its last
   * - out_en
     - on a rise, en is retimed at the next half ring cycle (pc8) and the
       first edge falls on the next p0 at which the free-running ring-cycle
       count reads 2. On a fall the next edge is dropped

The script has one step a line:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Action
   * - reset
     - rst_n low for 20 ns
   * - write A D, read A
     - register write (presented at a falling ref_clk edge, removed at the
       next) or read (rdata at a falling edge)
   * - wait NS
     - simulated time
   * - tile K B M
     - a tile word presented after a rising clk edge and taken at the next
   * - tileat NS K B M
     - the same, started NS later while the script goes on
   * - refstop, refstart PS
     - stops the reference at a falling edge, or restarts it PS later
   * - waitfor PIN V NS
     - until the pin reads V, or a ``timeout`` line after NS
   * - clkrise
     - until the next rising clk edge
   * - pins
     - prints every pin and vctrl

It prints ``event``, ``read``, ``edge`` (time, unwrapped position and N),
``pins``, ``timeout`` and a last ``done`` line, with times in ns. A run that
passes its limit of simulated time (200 us by default) exits with 1.

``build/hanzet_model sequence FILE`` prints what the sequencer meets: each
band's frequency at the three presets, its lock voltage and slope for N = 7,
8 and 9 (the curve continued straight beyond its measured points), and every
trim code's mean current at the middle preset.

Cold start
~~~~~~~~~~

The model bench runs the logic with the RTL's own parameters at N = 8 from
reset, with enable and out_en written at once, and prints
``cold_start_us``, the time from bias_en rising to locked, with the time
spent in each step beside it:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Step
   * - cold_start_mid_wait_us
     - the middle preset's first settling, bias on
   * - cold_start_search_us
     - the binary search over three band bits
   * - cold_start_low_us, cold_start_high_us
     - the waits and Kvco counts at the low and high presets, summed over
       the bands counted
   * - cold_start_preset_us
     - the wait at the preset nearest the lock voltage
   * - cold_start_acquire_us
     - from release to the first of the lock windows that declare lock
   * - cold_start_lock_windows_us
     - the four lock windows
   * - cold_start_output_us
     - from locked to the first output edge (not in cold_start_us)

In ``signoff sim`` runs of the model bench at tt, slow and fast (model, on
parameters from the schematic), the cold start took 6.085 us at each corner:
0.3 middle wait, 0.6 search, 1.8 and 1.802 at the low and high presets, 0.3
at the nearest preset, 0.0025 of acquisition and 1.28 of lock windows, with
one band counted. The first output edge followed lock by 3.1, 3.1 and 5.6 ns.
The two Kvco counts alone are 3 us, so the stretch row's 2 us is out of reach
of this sequence.

Not modelled
------------

The model has no spacing error of the phases, no supply ripple, and no
temperature except through ``drift_v`` and the resistor's noise. It has one
pole between vctrl and the ring, the bias's. The ring rail's own pole (589,
545 and 554 MHz at tt, slow and fast in the model bench of the CI run of
commit 7714bbe) is left out, and costs about 1 to 2 degrees of phase margin
at the crossover. The bias
and ring start at once when bias_en rises, and a stop is not retimed at pc8.
