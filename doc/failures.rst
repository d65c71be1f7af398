.. ============================================================================
.. failures.rst   Design failures met and how each was mended
.. ============================================================================

===============
Design failures
===============

Each note gives what failed, its cause and its fix. Notes are grouped by block
and kept in the order met.

1. Output buffer
================

1.1 Swing below 300 mV at the slow corner
-----------------------------------------

The first outbuf gave 298 mV single-ended at 3.2 GHz at ss. The tail (Nx = 4 at
1.4 mA) ran at another current density than its reference (Nx = 1 at 0.2 mA), so
their PTAT Vbe difference ate into 0.28 V of degeneration and cut the tail by
8 % at 125 C. The tail was made Nx = 8 at equal density and raised to 1.6 mA
with 260 Ohm loads, which gives 341 mV at the worst crossing.

1.2 Bench measures that printed nothing
---------------------------------------

A ``.meas ac`` beside the ``.tran`` printed nothing in batch mode, and a
``.meas`` in a ``.control`` block cannot read brace expressions such as
``{vdd/2}``. The AC measure now runs from its own ``.control`` block, and
thresholds are netlist-level ``.meas`` lines.

2. Loop deck and tools
======================

2.1 ngspice crashed on an initial condition beside XSPICE models
----------------------------------------------------------------

The first behavioural loop (Verilog-A oscillator, XSPICE divider and PFD)
stopped with a segmentation fault before its first step whenever the deck held
a ``.ic`` or ``.nodeset`` card, for example on a node driven by a source. The
behavioural loop now starts from the preset switches, which hold VCTRL and VZ
at VMID, and only the transistor decks use ``.ic``.

2.2 A digital node named like a port of its subcircuit
------------------------------------------------------

The XSPICE PFD model named its digital copy of REF ``ref``. ngspice names are
not case-sensitive, so the digital node was the analog port and the flops never
clocked. The digital nodes now carry the suffix ``_in``.

2.3 Oscillator bench judged without VDD
---------------------------------------

The first whole sign-off run stopped the rows range_low, range_high and
band_overlap with an error, because the oscillator bench never used the
corner's VDD. The bench drove the band code at VCC levels through 1 kOhm,
where the IP drives it from VDD-level pins through its level shifters. It now
drives the code through four lvlshift cells from VDD levels, and gives the same
frequencies at tt, ss and ff.

3. Counter
==========

3.1 Swallow signal too slow at the slow corner
----------------------------------------------

At ss and 2.0 GHz the counter divided by 8 with NSEL = 1, and its top frequency
at ss was 1.6 GHz. The count-by-3 stage was clocked by the prescaler's second
flop, which left the modulus control one CK period to settle. It is now clocked
by the first flop, which gives the modulus control and the FB decode two
periods. The top frequency at ss rose to 2.6 GHz.

3.2 Leakage at the fast-hot crossing
------------------------------------

At ff, 125 C and 1.14 V the counter miscounted below 200 MHz, because the
precharged node of a TSPC flop drooped during long CK-high phases. Weak keepers
on the precharged node and on each flop output hold them, and the counter now
divides at 20 MHz there.

3.3 Bench comparisons read as redirection
-----------------------------------------

The first counter bench used ``<`` and ``>`` in ngspice ``let`` and ``if``
statements, which ngspice reads as file redirection, so cases were skipped
without a message. The bench uses ``lt``, ``gt`` and ``eq``.

3.4 Start-up periods counted as errors
--------------------------------------

A forced start state may give one wrong period before the counter settles, and
the converter's settling moved FB periods by a few ps, which tripped a timed
check. The bench starts checking 10 CK periods after the supply ramp and counts
CK edges per FB period instead of timing it.

4. Interleaved PFD
==================

4.1 First reset-removal network lost narrow pulses
--------------------------------------------------

A weak nand2b and a pass gate into an inv_4 gave 80 to 140 ps edges, so t_d
came out near zero and pulses under about 60 ps vanished. The network now uses
wide matched complement pairs, nand2_2 and nor2_2 gating and a tapered
inv_2, inv_2, inv_4 driver.

4.2 Detector gain of 2.6 to 3.0 near lock
-----------------------------------------

With t_d at 85 to 90 ps (tt) the narrower of UP and DN lost width in every gate,
so UP - DN rose 2.6 to 3 times the phase error instead of 2. Sharper inv_4
drivers on the merged and delayed signals and t_d raised to 135 ps at ss bring
it to 2.33 to 2.55. The rest is kept, and the loop budget takes the measured
gain. A t_d of about 170 ps at ss would give 2.05.

4.3 Reset NAND on Q
-------------------

A reset NAND on the flops' Q outputs loaded the later flop with a Miller
capacitance that depended on the other flop's state, which added 10 % to the gain
and about 1 ps of offset. The reset is now taken from Q_N through nor2_1 and
nor2b_1, with RSTN on B_N.

4.4 Falling-half clock early
----------------------------

Q_N of the divide-by-2 flop is 44 ps ahead of Q, and an inv_1 on Q still left
the halves 5.7 ps (tt) and 16 ps (ss) apart. A 1u/1.5u inverter on Q matches
them within 3.8 ps at every corner.

4.5 Bench widths scattered by 1 ps
----------------------------------

The default truncation tolerance scattered the measured widths by 1 ps, a tenth
of the sweep step. The bench runs with ``trtol=1 reltol=1e-4``, which holds them
to about 0.1 ps.

5. CML dividers and converter
=============================

5.1 First converter had no headroom at the slow corner
------------------------------------------------------

The first cml2cmos, an emitter follower and rppd divider into a complementary
self-biased amplifier, gave 44.8 % duty at ss and 800 MHz, no output at ss and
1.2 GHz, and none at all at ss and -40 C. Vtn + Vtp of about 1.07 V left no
headroom at 1.14 V, and the divider cut the swing to +-95 mV. The converter is
now AC-coupled through 150 fF MIM capacitors into self-biased inverters, which
each sit at their own trip point.

5.2 Self-heating in the bipolar model stopped transients
--------------------------------------------------------

Transients stopped with a time step too small on random npn13G2 instances, with
the model's temperature limiting function receiving NaN, at maximum steps of 10
to 30 ps. Self-heating is switched off (``selft=0``) on every npn13G2 of the
dividers, where the largest temperature rise would be about 4 K, and the benches
set ``rshunt=1e11``, which cleared the rare failures (1 run in 24) that
remained.

5.3 Tail bias bounce
--------------------

Kicks through the collector-base capacitance of the six-unit tails moved the
diode reference by 10 to 25 mV and raised the swing by about 13 %. A 5 kOhm and
55 fF filter between the reference diode and the tail bases holds it.

5.4 Metastable start
--------------------

The dividers have no reset and stayed at their symmetric operating point for
several cycles at ss, since a noiseless run has nothing to tip them. The benches
give each divider a 50 uA, 100 ps current kick at the start. An initial
condition on the outputs pushed the operating point into gmin stepping.

5.5 Operating point with the counter at full supply
---------------------------------------------------

With the counter at full VDD, gmin and source stepping failed with NaN at ss
and ff, because a TSPC stage with its clock high or at mid-rail is
ill-conditioned at DC. The divider benches ramp the counter's own supply from
zero in 0.5 ns.

5.6 Converter driver too weak for the counter
---------------------------------------------

The counter's clock input is about 20 fF, not the 5 fF first estimated, which
gave 110 ps edges at tt and 150 ps at ss. The last stage is now n3/p6.

5.7 Converter at the slow-cold crossing
---------------------------------------

At ss, -40 C and 1.2 GHz the converter gave 6 edges of 8, with 228 ps edges,
because its minimum-size self-biased stages ran in weak inversion. The first
two stages were doubled to n2/p4.

5.8 Converter low-frequency corner
----------------------------------

150 kOhm with 75 fF coupling gave a small-signal corner of 100 to 190 MHz, too
close to the lowest clock. 300 kOhm with 150 fF moves it down, at the cost of
about 30 ns for the bias to recover after a VDD step.

5.9 Converter silent after the chain's VDD ramp
-----------------------------------------------

The first chain bench ramped the whole VDD of the chain from zero, and the
converter gave no edge in 20 ns at tt, because its coupling node recovers
through 300 kOhm. The operating point with the counter at full VDD failed at
ss. The chain bench now places the chain's four cells itself, with the
converter at full VDD from the start and the counter and its load on a
ramped supply of their own.

5.10 Chain sweep too costly with pulse sources
----------------------------------------------

With pulse sources the chain bench took over 30 CPU-minutes at tt and was
stopped by its time-out, because every pulse edge is a breakpoint that cuts
the time step four times a cycle. Clipped sines of the same swing and edges
about a quarter period long have no breakpoints, and the sweep was cut to
1.1, 1.4 and 1.8 times the ring's frequency. That sweep ran at 32 steps a
cycle, below the 50 that every run must take, so it now takes 50 and stops
at 1.4 times. A corner costs 10.8 to 14.2 CPU-minutes, still above the aim of
a few minutes, because the idle half of the deck is evaluated in every run.

6. Ring oscillator
==================

6.1 Top band with 3 % of fine range
-----------------------------------

Band 15 tuned only +-3 %. The NMOS band switches had their sources at VBT,
about 2.2 V, and body effect left them nearly off. Steered PMOS switches with
local inverters replace them.

6.2 No operating point at the fast corner
-----------------------------------------

The replica's npn13G2 had its base tied straight to VCC, and the model's
self-heating gave NaN. A base resistor was added and self-heating is off in
every npn13G2 of the ring.

6.3 PTAT current wrong at the slow corner
-----------------------------------------

The PTAT core's PMOS (1/4 um) was too weak at ss and saturated Q2. It is now
6/1.5 um.

6.4 Top bands compressed at the slow corner
-------------------------------------------

The band bank's PMOS units went into triode at 125 C. They were widened to
8/1 um with 0.15 V of source degeneration.

6.5 Replica loop peaking of 12.9 dB
-----------------------------------

The first replica loop peaked 12.9 dB at 668 MHz with 6 degrees of phase
margin, because the triode load's gain varied about 60 times over bands and
corners. An rppd shunt on each load, an amplifier tail that follows the ring
current, a half-size replica, a second Vbe of level shift and a 490 fF
dominant-pole capacitor give at least 44 degrees at every corner.

6.6 Replica amplifier tail collapsed at high bands
--------------------------------------------------

Its npn copy from VBT saturated. It is now an NMOS copy from the pump bias line.

6.7 Slow VZ path
----------------

The path from VZ to VBT had a 1.9 ns time constant, set by a large PMOS mirror
at L = 1 um. The mirror was cut to L = 0.5 um.

6.8 Replica amplifier gain lost at the slow corner
--------------------------------------------------

Its mirror nodes saturated the npn pair. A second Vbe shift was added.

6.9 VMID output resistance of 1.8 kOhm
--------------------------------------

The VMID buffer's 128 uA tail ran out at 100 uA of load at ss. It is now
192 uA, giving 0.68 kOhm at ss.

6.10 Pump reference compliance
------------------------------

An npn sink copied from VBT saturated with 0.9 V of degeneration, so IBM did not
hold down to 1.0 V. The outputs are now NMOS mirrors.

6.11 Collector voltage above the limit at the fast corner
---------------------------------------------------------

The tail, PTAT and VMID devices saw more than 1.6 V collector to emitter at ff.
They are now npn13G2v, rated to 2.2 V.

6.12 Frequency drift of 23 % over temperature
---------------------------------------------

An all-PTAT band bank over-compensated, and a fixed band moved 23 % from -40 to
125 C, which would need about 1.6 V of VCTRL. The bank is now half PTAT and half
supply-referenced, with rppd in the V-to-I inputs, and VCTRL moves 0.25 V over
the range at 2.8 GHz.

6.13 Bench frequencies 0.7 % off
--------------------------------

The start kick adds false crossings in the first periods. The bench measures
from 1 ns.

6.14 Runs stopped with a time step too small
--------------------------------------------

Plain trapezoidal integration rang on the quiet bias nodes, and the output
buffer's bipolar self-heating gave NaN at the operating point. The benches use
``xmu=0.49`` and ``rshunt``, and self-heating is off in outbuf's npn13G2 as
well.

6.15 Deck overrode the corner supply
------------------------------------

A ``.param vcc`` line in the bench came after the corner's and won. It was
removed, since signoff supplies ``vcc``.

7. Charge pumps and loop filter
===============================

7.1 Operating point stalled on the kit resistors
------------------------------------------------

The kit's rppd resistors carry a thermal node that floats without a shunt, and
the pump bench's operating point stalled on it. The pump bench sets
``rshunt=1e12``, a 1 TOhm shunt on every node, 3 pA at VCC.

7.2 Time step stalled on the capacitor series resistance
--------------------------------------------------------

VCTRL and VZ are held by sources in the pump bench, so that the charge of a
period is read from their currents. The MIM capacitors' series resistance
straight onto those sources made a femtosecond mode that stalled the time step.
A 10 Ohm resistor in series with each holding source damps it.

7.3 Time step collapsed on the pulse breakpoints
------------------------------------------------

With the step capped at 20 ps, which divides the 10 ns period, the time grid
landed on the pulse breakpoints and the step collapsed in the ring bias at
181 ns. The cap is 19 ps.

7.4 Recovery current after an UP pulse
--------------------------------------

The UP mirror keeps delivering a small recovery current for tens of ns after its
last pulse, which moved the DN widths read after it. The bench sweeps DN first
and UP after. The recovery current itself is part of the static phase error
that the detector bench will measure.

7.5 No operating point with the detector attached
-------------------------------------------------

The first dead-zone deck, with the interleaved PFD driving the pumps and the
ring bias loading them, stopped at the operating point with a time step too
small in the bias reference's npn13G2v diode (Q20 of vco_bias). The same deck
without the detector converged, and so did the deck with the detector once VCTRL
and VZ started at the middle of the window by ``.ic``, the level the preset
puts them at. The loop deck does the same.

7.6 Dead zone from an idle UP mirror
------------------------------------

The first dead-zone sweep at tt (bench ``deadzone``) gave 5 flat steps: from
+35 to +60 ps, where the detector gives UP alone, the net charge of the first
two comparisons after the release was 0.04 to 0.13 fC instead of about 8 fC,
and at 0 ps, with UP and DN both 99 ps wide, it was -5 fC, the DN pulse alone.
The UP path steers its tail into a PMOS diode stack that mirrors it to OUT, and
with UP off that stack carries no current. Its gate sat 0.17 V below VCC, and a
150 ps UP pulse moved it by only 0.35 V without turning the mirror on, so the
charge stayed on the gates and reached OUT tens of ns later. The pump bench had
not shown it, because its pulses repeat every 10 ns and keep the mirror warm.
A keep-alive of about 0.55 uA (1 % of the pump current) now flows through the
mirror, and a twin sink takes its copy back from OUT. With it, UP alone at
+50 ps gives 6.6 and 8.2 fC in the first two comparisons, the same as DN alone
at -50 ps.

8. Closed loop on transistors
=============================

8.1 Operating point of the whole loop
-------------------------------------

The first whole-transistor deck stopped at its operating point: plain
trapezoidal integration rang on the quiet bias nodes, and the bipolar model
stalled Newton's iteration. Slight damping (``xmu=0.49``) and a 100 GOhm shunt
on each node (33 pA at VCC) cure both, and VCTRL, VZ and the ring nodes start
from the corner's locked point by ``.ic``.

8.2 Loop run over its time-out
------------------------------

The first run of bench ``loop`` was stopped by its 45-minute time-out. The deck
costs about 4.85 s of CPU per simulated ns, and the interleaved PFD's kit flops
take about 38 % of it. The KLU solver broke the operating point, and relaxed
``abstol`` and ``vntol`` saved only 11 %. The bench now saves only the six
vectors it reads, and its time-out is 150 minutes. The cost per reference cycle
is recorded in the datasheet. It is above the 30 s budget, so the corners take
the two-run form later.

8.3 Ring search lost its variables in an included control block
---------------------------------------------------------------

The band search's ``.control`` block read VMID into a variable and used it as
``$&level`` in an ``alter``. From an included file the substitution failed and
the run stepped through the bands at 0 V. The control block is now written into
the deck itself, and VMID is kept in the ``const`` plot, which every later plot
can read.

8.4 Loop started far from its locked point
------------------------------------------

The first complete run of bench ``loop`` at tt ended 2.9 ns from lock after 50
cycles, with no slipped count in the last ten. VCTRL had started at 0.90 V
instead of the locked 1.66 V: gmin and source stepping failed on the TSPC
counter at full VDD, ngspice fell back to a pseudo-transient operating point,
and that drops every ``.ic``. The loop then had to pull VCTRL up by 0.76 V and
reached 1.43 V in the 50 cycles. In the deck VDD now powers up from zero in
0.5 ns, as in the divider benches, so source stepping converges and VCTRL and
VZ start at their locked values. The converter's self-bias then takes about
30 ns to recover (note 5.8), and FB starts at 34 ns, so the probe run that
times the release is 70 ns long and reads the feedback edges after 45 ns.

8.5 Ring search failed at the slow and fast corners
---------------------------------------------------

The loop bench's band search stepped through the 16 bands in 9 ns runs and
read ten ring periods from 1.5 ns. At ss the lowest bands gave fewer than ten
periods in that window, and at ff the operating point of a later band failed
on the TSPC counter, as in note 8.4. The runs are now 12 ns long, and VDD
powers up in each of them.

8.6 No operating point of the whole loop at ff
----------------------------------------------

At ff the loop deck's operating point failed in gmin and source stepping, and
the pseudo-transient that follows stopped with a time step too small in the
bias reference's npn13G2v diode (Q20 of vco_bias), as in note 7.5. A larger
node shunt did not help, nor did initial conditions on the reference's nodes.
A ``.nodeset`` on its four nodes, with the values of the corner's own ring
search, lets source stepping converge.

9. Control logic
================

9.1 Feedback edges lost in the loop model
-----------------------------------------

The first logic bench never locked. Its loop model drove FB in lock from each
REF edge with a delay of a few ps either way. Icarus turns a negative delay
into a very long one, so every edge due before its REF edge never came and
most windows counted 35 to 49 edges. The model then scheduled each feedback
edge one reference period ahead, a drive that note 9.3 later replaced.

9.2 Slipping loop read as locked
--------------------------------

The slipping-loop case saw LOCKED. The model released the slipping loop at its
band frequency and let it settle towards the rail, so the first four windows
slipped only 1.6 cycles in all and summed to 255, inside 4W ± 1. A loop whose
control voltage has railed slips at its full rate from the release, so the
model now puts a slipping loop on its rail at once. The loss-of-lock case
missed LOST for a related reason: the model stayed phase-locked when slipping
was switched on. It now leaves lock, and that case slips six cycles in 256,
because 2.1 cycles keeps the sum mostly at 254, inside the loss bound of
4W ± 2.

9.3 Phase snap at lock in the loop model
----------------------------------------

In the watchdog case at 50 MHz PCLK the logic set LOCKED and then LOST. The
model locked by moving FB onto REF in one step, which dropped two or three
feedback edges in the window where it happened. The model now pulls the
phase with a proportional path on each feedback edge, as a loop does, and the
sums of four windows in lock stay within 255 to 257.

9.4 Bench run time
------------------

The first complete bench took 217 s of CPU against its budget of 2 minutes.
The monitor on every REF edge called the check task, with its string argument,
even when nothing failed. It now calls the task only on a miss, and the bench
takes about 35 s.

9.5 Structure members in always blocks
--------------------------------------

The first layout of the crossing words passed packed structures through the
ports of the register block and the sequencer. Icarus compiled it with a
"sorry" for every member read inside an always_ff or always_comb block,
because it makes such a process sensitive to the whole structure, and
``make logic`` stopped on that text. The structures are now used only in
``surlock_ctrl``, whose port connections name the members, and both modules
keep their scalar ports.

9.6 Empty message from the band case task
-----------------------------------------

The shared task of the band placement cases first chose its failure message
with a conditional between two ``$sformatf`` results. Icarus returned an empty
string, so a scratch run with a wrong expected band printed its failure with no
text. The task now builds the message with if and else.

9.7 Slow slips read as locked
-----------------------------

A loop slipping once per 256 reference cycles was flagged only after
10.26 us, four slip periods, through the four-window sum, and LOCK came back
at the next good sum. A signed slip count from the first locked window now
sets LOST when it leaves +-2, and LOST holds LOCKED and LOCK low until the
next CAL or enable. The same loop is now flagged after 5.76 us.

9.8 CAL inside a settling step counted at the old ratio
-------------------------------------------------------

A CAL written during a settling step left the sequencer's timer running, so
bit 3 was counted before the new ratio was loaded. Band 8 was chosen at
N = 24 and N = 28, and band 7 with CAL_FAIL at N = 32. Every CAL now restarts
the search from a one-cycle load state that applies NSEL, TRIM and a manual
band.

9.9 Second CAL folded into the first
------------------------------------

A CAL written before the REF domain had acknowledged the previous one was
joined to it, so DIVIDE, CAL, DIVIDE, CAL locked at N = 28 in band 8 instead
of N = 32. The second CAL is now held in the PCLK domain and sent once the
acknowledgement arrives.

9.10 Band moved under a running loop
------------------------------------

The band returned to 8 on the edge where ENABLE fell, and a manual BAND
written in RUN reached the ring at once while LOCK stayed high. A monitor in
the bench now catches any band change while ENABLE is high, and bands load
only in the load state or while the loop is disabled.

10. Behavioural model
=====================

10.1 Edges on the time step grid
--------------------------------

The first model read the oscillator and REF through adc_bridge, which switches
at the first time point past its threshold. FB edges fell on the 10 ps grid of
the largest step, and REF switched up to half an edge late. The oscillator now
bounds its step as it nears each crossing, halving the time left down to
0.2 ps, and each REF edge has a PWL point just past the threshold at its
crossing, so both bridges switch within 0.2 ps of the true time.

10.2 Charge error of a few ps per comparison
--------------------------------------------

The pump model first switched with a 20 mV wide tanh in the middle of the
bridge's 20 ps ramp. The trapezoidal rule took a different share of that edge
wherever other devices' steps fell inside the ramp, and the locked loop
wandered by about 8 ps. The pump now steers in proportion to the ramp, which is
linear between two breakpoints, and the locked error is steady within 0.1 ps.

10.3 DN held high after a runt
------------------------------

The pulse shrink of the detector was a buffer whose rise was slower than its
fall. A runt of zero width from the network, at a phase error near t_d, left
that buffer's output high, the aux pump drove VZ to the bottom of its range and
the loop lost lock at N = 24. Each pulse is now shrunk by an AND with its own
delayed copy, which cannot hold a runt.

10.4 Second d_cosim instance crashed ngspice
--------------------------------------------

With the control logic and the bus master both on the default
``irreversible=1``, ngspice warned of a duplicate value and stopped with a
segmentation fault before the first step. The bus master now has
``irreversible=2``.

10.5 Singular matrix at the operating point
-------------------------------------------

While the preset switch was still open in the first operating-point iteration,
VCTRL had only C1 and the pump on it, and ngspice reported a singular matrix.
A 1 TOhm leak to VMID in the pump model keeps the node defined.

10.6 Pump charge wrong for each phase error
-------------------------------------------

The first charge sweep of the model missed the detector bench's curve by 12 %
of its span, and not smoothly. ngspice stepped over the breakpoint that
dac_bridge posts at the end of each UP and DN ramp, often by 30 ps or more, so
the trapezoidal rule took a part of each pulse that depended on where the
steps fell. A third bridge output is high while the detector is active, from
the first merged UP or DN edge to the reset, and the pump model holds the step
to 3 ps while it is high. The sweep then agrees within 2.4 % of its span.

10.7 Operating point alternating at the oscillator's bridge
-----------------------------------------------------------

The out-of-reach case stopped before its first step at ss and ff with too many
analog and event-driven alternations at the operating point. The start-up kick
acted on x, and the operating point of the quadrature pair is then x = 0, which
puts the differential output exactly on the bridge's threshold, so the counter
input flipped between passes. The kick now acts on y, which leaves the pair at
x = -1 and the output clearly low.

10.8 Model runs that went their full length
-------------------------------------------

The runs with the C bus master were made to end when the master's program
returns, since a bring-up now holds LOCKED for 16 windows and returns about
17.3 us after reset. The deck saved only VCTRL and VZ, so the stop condition
read an unsaved node, every logic run went its full length, and the bench
failed with "no such node". The master's done node is now saved, and a test
checks the deck's stop and save lines.

10.9 Charge sweep in one transient
----------------------------------

To cut bench model's CPU the detector's 13 phases were tried in one transient,
pair after pair. VCTRL still drifts after the preset release, so every later
pair read 0.4 to 0.5 fC high, and reading VCTRL earlier than 23 to 28 ns
leaves about 2 fC of the same drift. Dense breakpoints with a 25 or 50 ps
largest step saved no CPU and moved the +60 ps point from 9.38 to 9.30 fC, and
KLU left the sweep's CPU unchanged. Each phase keeps its own run.

10.10 Lean sweep that hid the worst phase
-----------------------------------------

The sweep was cut from 13 to 11 phases by leaving out +-45 ps. At ss that
halved the charge miss (5.16 to 2.29 %) because the worst point was no longer
judged, so the 13 phases were restored.

10.11 Antiphase state kept with LOCK high
-----------------------------------------

A model run released with FB's divide-by-2 flop set, so that the two PFD
halves compare edges half a reference period apart, stayed in that state for
the rest of its 10 us at tt, ss and ff, with every count right and LOCK high.
The IP cannot reach this state from a normal release, since all six flops of
the PFD leave reset together, but the lock detector cannot see it either. It
stands in the pending list until the logic can detect or leave it.

11. Loop dynamics
=================

11.1 Loop gain twice the plan's
-------------------------------

The linear loop built from the first loop's block figures (detector gain 2.35,
Kvco and VZ gain 424 MHz/V, 55 uA in each pump, 20 kOhm and 1 pF on VZ) gave
9.3 MHz and 2.0 dB of peaking at tt with N = 28, 7.8 MHz and 1.7 dB at ss, and
11.6 MHz and 3.1 dB at ff, where 3 to 7 MHz and 1.5 dB are allowed. Kvco was
1.4 to 2.2 times the planned 300 MHz/V, the detector gain 2.35 rather than 2,
and the VZ pole at 8 MHz sat near the crossover. The zero resistor was halved
to 10 kOhm, which halves the proportional gain, and C1 was doubled to 40 pF,
which keeps the zero at 0.4 MHz and the damping near 1.3. C2 is 0.75 pF, which
puts the VZ pole at 21 MHz, six to eight times the crossover. Kvco and the
pumps were left as they were, so the fine range does not shrink. Fitted at each
corner (bench ``model``), the loop now gives 3.8 to 4.2 MHz at tt, 4.3 to
4.4 MHz at ss and 4.5 to 5.5 MHz at ff over N = 24, 28 and 32, with at most
0.93 dB of peaking. After the 200 ps step the transistor loop at tt settles
without undershoot, and at ss it undershoots to -32 ps instead of -82 ps.

11.2 Pump currents lost between operating points
------------------------------------------------

The first pump fit subtracted the idle current of one operating point from the
next, but every ``op`` opens a new plot in ngspice, so the idle vector was not
found and the run stopped. The currents are now combined in the const plot,
each read from its own plot by name (``op2.i(vhc)``).

11.3 Replica time constant fitted short
---------------------------------------

The first fit of the ring frequency after a VZ step, made in seconds and hertz,
stopped 10 to 17 % short of the known time constant of a synthetic step,
because the solver's tolerances act on parameters eighteen decades apart. The
fit is now made in ns and in hundredths of the starting frequency, and returns
the known value within 8 %.

12. Ring bias
=============

12.1 Bias reference hinted in the loop deck
-------------------------------------------

The reference of vco_bias started through a weak pull-up (0.5/20 um) that
turned on an NMOS between the PTAT core's two nodes until the PTAT line pulled
it off. The core kept its zero-current solution, and the loop deck's operating
point at ff was found only with a ``.nodeset`` on the reference's nodes
(note 8.6). The start-up is now a current comparison. A quarter copy of the
supply-referenced unit (4 uA) sinks against a copy of the PTAT unit (16 uA), and
while the core runs below 4 uA the comparison node turns on a PMOS that feeds
Q20. The core then has no zero-current solution, and once it runs the PMOS is
off, so the reference is unchanged (Vt ln 8 on R23 to 0.1 uV at ff and ss).
Bench loop at ff, with the hint removed, found its operating point by source
stepping and locked to 7.1 ps.

12.2 Power-up bench drivers wired backwards
-------------------------------------------

The first power-up bench placed the kit's inv_4 with its pins in the order
(A, Y), where the cell's order is (Y, A). The inverters drove the tie cells'
outputs, and the band code read 9 instead of 8. The pins now follow the cell.

12.3 Power-up runs stopped in the level shifters
------------------------------------------------

With the band code, trim and preset driven through lvlshift cells from tie
cells, three of the twelve runs at ss and ff stopped with a time step too small
in an npn13G2v of the bias (Q20, Q21 or Q90) or at node nref: both 100 us runs
with VCC first and the 100 us run with both together at ff. Each stop fell
where the band shifter flipped slowly, with VDD at 0.53 to 0.65 V, and the same run
with no shifter flipping passed. Tighter tolerances, ``itl4=100`` and gear
integration stopped at the same time. The bench now ties the static controls to
their VCC levels through 1 kOhm, so the level shifters' own power-up is not
part of it.

12.4 Power-up figures read between time points
----------------------------------------------

A 100 us ramp with the largest step at a two-hundredth of the ramp left no time
point inside the 0.2 us averaging window at the end, and the measure failed at
ss. At ff the same step stopped the run at 0.66 V of VCC with a time step too
small in Q90. The largest step is now a two-thousandth of the ramp, and the
figures are read at two instants, 1 ns and 1 us before the end.

12.5 Replica loop at 1.6 ns not reached
---------------------------------------

Bench replica gives 1.45 to 1.98 ns at tt, 2.55 to 3.79 ns at ss and 1.10 to
1.41 ns at ff. An AC run on a copy of the cell, with the loop opened at the
replica load's gate, shows the loop crossing at 79 to 123 MHz at ss and 369 to
602 MHz at ff, with 44.5 degrees of phase margin at ff in band 11. The loop gain
follows the load PMOS's mobility and the amplifier's Vt, about five times from
ss to ff, and the replica node's own pole near 1.3 GHz at ff sets the margin. A
quarter of the dominant capacitor raised the crossing at ss by 38 % and left 34
degrees at ff. VBT adds a pole of its own, 186 MHz at ss in band 15, from the
band bank's drains, and VBT reaches 2.09 V in band 15, which leaves no headroom
for a cascode. The row stays pending.

12.6 Band bank cascoded off VBT
-------------------------------

The band bank's drains sat on VBT through switches held in triode, and the
offset source M51 drained into VBT directly, so the shared tail reference
carried the capacitance of every selected unit. In a run of the bias with
three static stages, VBT reached 63 % of its move 0.8 to 1.2 ns after a 0.2 V
VZ step at tt and 1.0 to 1.4 ns at ss. Each switch now pulls its gate to vcb
instead of VSS, so it works as a cascode, and M142 cascodes the offset. The
gate vcb comes from a copy of the switch at 16 uA under a resistor to VCC.
Bench replica then gave 1.27 to 1.63 ns at tt, 2.42 to 3.22 ns at ss and 0.97
to 1.21 ns at ff. VBT was still late, because the VZ input's diode node fd
took about 0.5 ns and first moved the wrong way through the gate-drain
capacitance of M81, and at ss the replica loop stayed slow. The row was not
met with this change alone.

12.7 VZ fed forward to VPL, VBT and fd
--------------------------------------

The ring frequency follows VPL, and VPL saw a VZ step only through fd, VBT and
the replica loop. An inverting stage (M150 with R150, and R151 beside the
triode PMOS M152) and an npn follower (Q150) now drive three cmim capacitors
from VZ. C150 steps VPL by about the move that the loop settles to, C151 steps
VBT, and C152 cancels the kick on fd. With C150 alone the loop pushed VPL back
while VBT lagged, since the swing fell before the tail current rose, and VPL
still took 1.5 ns to reach 63 % at tt. M152 makes the stage's gain follow the
PMOS mobility, so the step grows at ss, where the loads need a larger move of
VPL, and shrinks at ff. With C150 at 11 um square, bench replica gave 0.28 to
0.41 ns at tt with the frequency overshooting by 20.6 % of the step, so C150
was cut to 9.8 um. Bench replica now gives 0.31 to 0.52 ns at tt, 0.68 to
1.29 ns at ss and 0.24 to 0.45 ns at ff, against 1.6 ns. The frequency
overshoots by up to 17.1 % at ff, where the coupling is still larger than the
loads need, and at ss band 15 keeps a slow tail from the part of the step that
the coupling leaves to the loop.

12.8 Band bank short of headroom at ss
--------------------------------------

The first cascode gate came from a copy of the switch at a lower current
density than the B1 and B2 switches, under 0.5 V. At ss in band 15 with VCTRL
at its top, the drains of B1 and B2 then sat 0.15 V below their resistors, VBT
fell by 37 mV, and bench vco's highest frequency at ss fell to 3.38 GHz. The
copy now runs at the density of B1 and B2 (1 um at 16 uA) under 0.65 V. At
that point the bank keeps about 0.31 V and each switch at least 0.32 V, VBT is
within 6 mV of the bank without cascodes, and the highest frequency at ss is
3.45 GHz.

13. Closed-loop bench
=====================

13.1 Feedback period still drifting at the release
--------------------------------------------------

Bench ``loop`` once timed its release with a 70 ns probe run, and the cut
bench first placed the REF edge from the feedback edges seen before a pause,
one reference cycle ahead. Those edges are not yet periodic. Their spacing
was 9.962, 9.972 and 9.985 ns at tt and 9.993, 9.973 and 9.978 ns at ss while
the converter's self-bias recovers (note 5.8), so an edge extrapolated over a
whole cycle can miss the 200 ps step by 10 to 20 ps. The run now pauses a
second time, 2.5 ns before the compared feedback edge, and times that edge
from the last edges of the counter clock and the counter's own delay.

13.2 A missing vector printed only a warning
--------------------------------------------

In ngspice, ``print`` of a vector that does not exist gives only "vector ...
is not available" and carries on. The bench's error pattern did not match
that text, and the first test of the pipe-mode session, which asks for an
absent node, ran on without an error. The pattern now includes that text.

13.3 Loop run too short to settle at ss
---------------------------------------

After 50 reference cycles the ss run was still settling. In a 100-cycle run at
ss, the lock error over the last ten cycles differs from that of the ten before
by 5.9 ps after 50 cycles and 3.3 ps after 64, stays below 2 ps from 69 cycles
on, and ends at 0.76 ps. At tt it stays below 2 ps from 44 cycles on. Bench
``loop`` then ran 100 cycles, one constant in the script. At ss a slow tail
remains: the offset moves from -15.4 ps to -11.5 ps between cycles 55 and 100,
about 0.9 ps every ten cycles.

With the rebalanced filter of note 11.1 the loop no longer rings, but at ss it
undershoots to -32.5 ps after 16 cycles and recovers slowly, by 4.3, 3.2 and
2.5 ps over the tens of cycles ending at 30, 40 and 50. The lock error of the
last ten cycles then differs from that of the ten before by 2.9 ps after 50
cycles, and about 1.5 ps was expected after 70. At ff a 100-cycle run costs
about 80 CPU-minutes beside other runs, which CI's two hours cannot carry with
the rest, so the bench was set to 70 cycles. The first whole CI run with 70
cycles gave 2.45 ps at ss (lock error 19.81 ps), so the recovery is slower than
the 50-cycle run suggested, and row ``lock_settled`` stands in
``signoff/pending`` at ss. About 85 cycles would meet it, at about 15 more
CPU-minutes a corner, or a faster slow pole in the loop.

13.4 Settling deck's operating point failed with the phase integrator
---------------------------------------------------------------------

The settling deck first held VDD at its full value from the start, as the
dead-zone bench does. With the behavioural oscillator attached, the operating
point failed in gmin stepping, in source stepping and in the transient
operating point, which stopped in the bias reference's npn (``xbias.xq20``).
The same deck with FB from a plain pulse source converged in source stepping.
VDD now powers up in 0.5 ns, as in the loop deck, and the operating point
converges in dynamic gmin stepping with no node of the bias hinted.

13.5 Settling run too slow with the phase integrator at the ring over 4
-----------------------------------------------------------------------

The first settling deck took FB from the oscillator model at the ring over 4
and the model's counter dividing by 7, as the behavioural loop does. Beside
other runs at tt it cost about 21 CPU-s a reference cycle with a 100 ps
largest step, no less than the whole transistor deck. Each crossing of the
oscillator's output cost about 30 time points, because its step bound halves
towards each crossing to 0.2 ps, and a REF edge through the detector cost
about 40. ngspice lowers trtol to 1 when XSPICE devices are present, and
``xtrtol=7`` did not change the count. With the oscillator at the ring over 14
and a counter of 2 a 20-cycle run cost 9.8 s a cycle, and with the oscillator
at the ring over 28 and no counter, 7.4 s a cycle (both beside other runs),
about 220 time points a cycle, of which about 190 fall on REF's two edges and
the detector's pulses. The phase integrator now turns at FB's rate and drives
FB's pad driver through a bridge.

13.6 Settling run started off its locked point
----------------------------------------------

The first settling run started VZ at VMID and timed the release from the FB
period seen up to 28 ns. With ENABLE low VZ leaves VMID by about 6 mV, so the
FB period changed by about 5 ps a cycle and the first offset was 189.7 ps
rather than 200 ps. A first probe now reads the FB period and where VZ rests,
and the run proper starts VZ there with VCTRL set to the model's own locked
point. That gave 195.7 ps, because VZ and VMID still move by 2 to 4 mV for
about 30 ns after the power-up, so both probes now run to 58 ns.

13.7 Settling run and transistor run part over the first ten cycles
-------------------------------------------------------------------

In the two-run bench the model follows the settling run within 5.4 to 9.6 %
of the step over 200 cycles, but the ten-cycle transistor run differs from
both. Its offset ten cycles after the step is 59.9 ps at tt, -5.1 ps at ss
and 51.4 ps at ff, against 35.1, 29.8 and 16.7 ps in the settling run, so it
falls more slowly at tt and ff and faster at ss, by up to 25 to 35 ps. Row
``agreement`` is therefore met at tt (18.21 %) and ss (14.31 %) and missed at
ff (20.93 %), on the transistor part.

The transistor run does not start at its locked point. Between the operating
point and the release VCTRL moves from the ring search's 1.6574 V to 1.6551 V
at tt, from 1.3268 V to 1.3315 V at ss and from 1.7173 V to 1.7153 V at ff,
and VZ leaves VMID by up to 1.3 mV. Through the fitted gains of the locked
band that puts the ring 0.92 MHz below the ring search's locked point at tt,
1.85 MHz above it at ss and 1.32 MHz below it at ff at the release, so FB
gains or loses 3.3, 6.6 and 4.7 ps a cycle against REF on top of the step:
late at tt and ff and early at ss, which is the sign and about the size of the
difference from the settling run. The settling run starts at its phase
integrator's own locked point (note 13.6). These figures come from the runs'
own waveforms; no transistor run started from a corrected VCTRL has been made.

13.8 Transistor run's start read from the ring before it had settled
--------------------------------------------------------------------

The transistor run was made to start from its own locked point, as the
settling run does. A first probe ran the whole deck with ENABLE low up to
68 ns and read the ring's mean frequency over 40 to 54 ns and over 54 to
68 ns. The run proper then started VCTRL where, through the ring law's gains,
the ring would reach 2.8 GHz over the last half, and VZ where it rested. At ff
the probe read 2807.88 MHz and 2802.14 MHz with VCTRL held at 1.7153 V, so the
run proper started VCTRL at 1.7141 V rather than the ring search's 1.7173 V.
Its ring then gave FB -0.31 ps a cycle against REF over 54 to 68 ns, but it
still slowed by 20.70 ps a cycle from the first half to the last. Ten cycles
after the step its offset was 95.7 ps, against 51.4 ps from the ring search's
VCTRL and 16.7 ps in the settling run, and ``agreement`` rose to 42.37 % at ff
(8.70 % against the settling run, 42.37 % against the transistor run). The
other rows of bench ``loop`` were met at ff. The probe cost 469 CPU-s and the
run proper 1154 CPU-s, with the block fits in a third chain.

A 150 ns copy of the probe with ENABLE low, run by hand at ff from the ring
search's VCTRL, shows the cause. VCTRL drops by 2.6 mV while VDD powers up,
recovers by 0.5 mV over 30 ns and then holds at 1.7153 V, and VZ rests at
1.6790 V from 60 ns on. The ring,
however, runs at 2870.8 MHz over 10 to 20 ns, 2809.0 MHz over 40 to 50 ns,
2799.9 MHz over 70 to 80 ns and 2798.4 MHz over 140 to 150 ns, while the ring
bias's VPL rises from 2.3905 V to 2.4015 V and VBT falls from 1.5093 V to
1.4917 V. The operating point starts the ring still, with VPL at 2.088 V and VBT
at 2.094 V, and after the fast part of the start these two nodes creep to their
rest with a time constant of about 15 ns. FB's spacing goes from 9938.9 ps to
10005.9 ps over the same time. The ring search's VCTRL was therefore only
1.7 MHz below the whole deck's rest, about 5.9 ps a cycle, and the probe's reading
at 54 to 68 ns was 3.8 MHz above that rest. The bench keeps the ring search's
VCTRL, and prints the ring's phase ramp and its drift before the release
(``release_ramp_ps`` and ``release_drift_ps``). A start read from the ring
needs VPL and VBT at rest first. A copy of the probe with their rest at ff
(2.4015 V and 1.4917 V) as initial conditions failed its first time point,
with the time step too small in the bias reference's npn (``xbias.xq20``), so
the next attempt is a probe of about 150 ns, at about 1100 CPU-s at ff. It has
not been run.

With the band cascodes and VZ feed-forward of notes 12.6 to 12.8 the whole CI
run gave 21.08 % at tt, 11.13 % at ss and 23.24 % at ff against the transistor
run, and 4.97 to 9.10 % against the settling run. The ring's phase ramp against
REF still changed by 22.9, 12.3 and 25.7 ps a cycle between the last two
windows before the release, so the ring had not come to rest with the new bias
either.

13.9 Transistor run started at the whole deck's rest
----------------------------------------------------

The ring frequency of the whole deck with ENABLE low, read in 2.5 ns windows
of the CI run's waves and of the probes below, creeps from about 2900 MHz at
5 ns to its rest as f = f_rest + a exp(-t / tau), with tau = 18.1, 24.4 and
15.0 ns at tt, ss and ff in the probes (fitted over 30 to 68 ns). The rest lies at
2797.7, 2800.3 and 2798.0 MHz, so the ring search's VCTRL leaves the whole deck
2.3 MHz slow at tt and 2.0 MHz slow at ff, 8 and 7 ps a cycle against REF.

The third attempt first ran a 68 ns probe of the whole deck, fitted the rest
and started the run proper from the VCTRL that puts the rest on 2.8 GHz,
holding ENABLE low until 128 ns, where the creep is below 0.3 MHz. At ss the
ring's phase ramp before the release was -1.99 ps a cycle and its drift 0.77
ps, and the agreement with the transistor run 7.62 %; at ff -0.03 and 0.50 ps
and 8.96 % (8.70 % against the settling run), so row ``agreement`` was met
there. At tt the run proper's operating point failed in every stepping, with
the time step too small in the bias reference's npn ``xpll.xring.xbias.xq20``,
for a VCTRL moved by 6.6 mV from the probe's, whose operating point had
converged. The probe cost 338 and 486 CPU-s at ss and ff.

The bench therefore keeps the ring search's VCTRL and a single operating
point: it holds ENABLE low until 128 ns, reads the ring over 114 to 128 ns,
and runs REF after the release at that frequency over 28, so the run starts
at its own locked point. The first run of this form stopped at the release,
because REF's period went to ngspice as a numpy value's representation; the
times are now passed as plain numbers. Run then with ``signoff sim`` at each
corner, the three corners at once, REF ran at 99.945, 100.030 and 99.934 MHz
at tt, ss and ff, the ring's drift before the release was -0.65, -0.71 and
-0.40 ps a cycle, and the agreement with the transistor run 8.97, 6.51 and
9.31 % (9.10, 4.97 and 8.70 % against the settling run), so row
``agreement`` is met at every corner. The transistor run cost 1189, 1082 and
1540 CPU-s, and the whole bench 46, 45 and 53 CPU-minutes with the settling
run cut to 150 cycles.

14. Bench cost and faults
=========================


14.1 Dead-zone sweep at a coarser time step
-------------------------------------------

The dead-zone deck takes 10 ps steps, about 2900 points a phase, and cost 27
CPU-minutes at tt. With a 50 ps step a phase took 680 points, but at tt the
charge at +5 ps went from 0.38 to -0.18 fC, the charge at -60 ps from -8.32 to
-7.78 fC, and the REF to UP delay from 634.9 to 676.7 ps. With a 20 ps step the
+5 ps point still moved to 0.22 fC and the delay by 5.7 ps. The step stays at
10 ps. The saving came from the operating point instead. Each phase's reset
redoes it, and at tt and ss both gmin steppings failed before source stepping
found it, in about 2260 Newton iterations at tt and 3620 at ss. Source stepping
alone takes about 810 and 530, and gives the same node voltages. At ff dynamic
gmin stepping succeeded in about 480 iterations and source stepping alone takes
1380, which costs about 7 s a phase there and moves one internal node of a
detector flop by 0.4 mV.

14.2 Power-up ramps at a coarser time step
------------------------------------------

The power-up deck took its largest step as a two-thousandth of a ramp. At a
five-hundredth, the 100 us ramp with VDD first stopped at 119.7 us with a time
step too small in the bias reference's npn13G2v diode (Q20 of vco_bias), as in
note 7.5. At a thousandth all six cases ran at tt, ss and ff and gave the same
emitter voltage as before to six digits with the ring bias of that time. With
the band cascodes and VZ feed-forward of notes 12.6 to 12.8, the whole CI run
at a thousandth stopped at ff in the 100 us ramp at 119.4 us with a time step
too small in Q90 of vco_bias, so the deck is back at a two-thousandth, at which
the new bias ran at every corner.

14.3 Error notes inside output lines
------------------------------------

With the fits and model runs side by side, each run's output and error
streams were first read as one pipe. In the whole CI run the planted fault's
bench ``model`` at tt stopped with an unreadable pump line, because ngspice
wrote "Note: Starting dynamic gmin stepping" to its error stream in the middle
of an echoed line. The fault was still seen at ss and ff (8.5 and 10.7 MHz at
N = 28), but the error at tt failed the faults check and the run. Each stream
now goes to a file of its own and the error stream follows the output, as
before the runs went side by side. The next whole CI run read every pump line;
the ngspice sessions in pipe mode, which still merged the two streams, now
keep them apart too, and check what the error stream gained after each
exchange.

14.4 Dead-zone operating point with the aux bias doubled
--------------------------------------------------------

In the next whole CI run the planted fault ``aux_bias_double`` (M134 and R135
of the ring bias at m=2) failed the faults check again at tt: the charge
sweep of bench ``model`` stopped, because the dead-zone deck's operating point
failed in every phase. The deck went to source stepping at once (note 14.1),
and with the doubled aux branch source stepping failed, and the transient
operating point after it stopped with the time step too small in the bias
reference's npn ``xbias.xq20``. Run by hand on that deck, gmin stepping found
the point in 11 s, and the plain default order in 32 s. On the unfaulted
deck with the present ring bias gmin stepping now finds it in 9, 11 and 11 s
at tt, ss and ff (source stepping alone took 12 to 21 s), while the default
order's first plain iteration failed at ss and took 219 s. The deck now skips
only that first iteration; with the fault, gmin stepping finds the point in 5
to 6 s at tt, ss and ff. The times were taken beside other runs.


14.5 Settle figure that followed single edges
---------------------------------------------

The settle figure was the difference of two ten-cycle maxima of the offset's
magnitude. It jumped by whole picoseconds whenever the offset crossed zero
inside a window, so the same commit read 0.03 ps at ss on one machine and
1.08 ps on another, and at tt it read 1.22 ps at 100 cycles while the offset
still moved 5.3 ps over cycles 50 to 100. The figure is now the change over
ten cycles of a straight line fitted by least squares to FB minus REF over the
last 50 cycles. A static offset reads zero and a +-1 ps alternation of the two
halves moves it by 0.024 ps. With it the settling run was cut from 150 to 100
cycles (1.07 ps at tt and 0.59 ps at ss in the runs that sized it). The
Verilog-A models are now compiled for a generic CPU as well.

14.6 KLU lost the transistor loop's operating point at ff
----------------------------------------------------------

``.option klu`` found the whole deck's operating point in 3.5 s against 22 s
at tt, with the same node voltages. At ff the same deck failed gmin and source
stepping with a singular matrix at the loop filter's resistor and stopped in
the ring bias's npn xq20, which is the ill-conditioned reference of note
13.9. The deck is back on the default solver, which converges at every corner
and costs about 20 CPU-s more a corner.

14.7 CI over its wall-time budget
---------------------------------

The whole CI run of 51fd8c3 took 53 minutes against the budget of 50, within
its 400 CPU-minutes (347.7). The planted fault on the model reruns bench
``model`` at every corner after all the benches, about 15 minutes at the end
of the run, and bench ``model`` is over its CPU line for the reasons of
notes 10.9 and 10.10 and the 16-window hold of the bring-up code. The three
attempts at its detector sweep are those of note 10.9. Cutting the model
runs with the bus master (the early-CAL case at one ratio, for example) or a
cheaper detector deck for the fits is what remains.

14.8 Bench model stopped at every corner
----------------------------------------

The whole CI run of 3d1ce38 failed row ``bandwidth`` and the eight other
rows of bench ``model`` at tt, ss and ff, since the bench exited before its
first fit. Its counter-delay fit rewrites the counter bench's parameter line,
found by ``.param vdd=``, and that commit had taken the supplies out of the
counter bench's line so that the corner sets them. The tests of the rewrite
used a copy of the old deck and still passed. The fit now looks for the
bench's own ``.param fck=`` line, and a test reads the counter bench as it
stands. The bench then met every row at the three corners, at 18 CPU-minutes a
corner.

14.9 Planted aux-bias fault on the longest bench
------------------------------------------------

Fault ``aux_bias_double`` was caught by row ``bandwidth``, so each CI run
reran bench ``model`` at every corner for it, 54 CPU-minutes and the last 15
minutes of the run. The doubled bias copy shows directly in the aux pump's
current, so bench ``pump`` (which biases both pumps from the ring bias) now
prints the aux over main current and row ``pump_aux_ratio`` holds it between
0.9 and 1.1. On the faulted copy it reads 2.00 at tt against 1.00, in 2.2
CPU-minutes.

15. Drawn PFD
======
15.1 Supplies shorted through every single transistor
-----------------------------------------------------

The first drawing failed LVS with VDD and VSS as one net. Magic's ``box
values`` gives microns once the device procedures have run, and the script
scaled the turned device's box as internal units, so each transistor sat with
its corner at its slot's centre, and the straps from its sources to the rails
ran across its gate and drain. The script now sets ``units microns`` and
centres each device from its box in microns.

15.2 Tap contacts under the shared rail
---------------------------------------

With a 2.4 um gap between the UP and DN networks, the lower row sat half a
site off the upper one, and the kit cells' tap contacts under the shared VDD
rail overlapped those of the row above off their grid (Cnt.b and ContBar
errors). The taps that the slots of single transistors carried added more.
The gap is now 2.88 um, which keeps both rows on the 0.48 um site grid, and
the slots carry no taps: the kit cells beside each slot tie its well and
substrate.

15.3 Implant notch and Metal2 spacing at the single transistors
---------------------------------------------------------------

A pMOS placed with its gate contact 0.45 um into its slot left 0.30 um between
its pSD and that of the kit cell beside it, under the 0.31 um of pSD.b; the
contact now sits 0.47 um in. The device procedure's drain cut runs to within
0.25 um of the gate contact, so the Metal2 wire from an inverter's gate passed
the drain pad 0.14 um away (M2.b asks 0.21 um). The inverters' drain cuts now
cover half the width (``viadrn 50``), and the output wire lands where both
drain pads overlap. Unused gate contacts, stacked cuts and the crossing cuts
were each below the minimum metal area, and now carry a pad of 0.144 um2 or
more.

15.4 Unmatched clocks and coupled outputs
-----------------------------------------

The first placement, with the inverters of the falling-edge clocks outside the
divide-by-2 flops and the DN flops nearest the centre, gave 16.0 fF of wiring
on ref_rise against 8.8 fF on fb_rise, and 6.5 fF on ref_fall against 12.1 fF
on fb_fall. The UP and DN outputs of each half ran on neighbouring tracks of
the upper channel and coupled by 5.3 to 5.6 fF, and up_rise carried 18.0 fF
against 11.4 fF on dn_rise. The inverters now sit inside the flops, the UP
flops nearest the centre, and the lighter net of each matched group has its
track lengthened.

15.5 Skew between the halves from coupled wiring
------------------------------------------------

With those wiring capacitances matched within 0.4 fF, the extracted PFD still
gave a half offset of 8.67 ps at tt in bench pfd, against -0.02 ps on the
schematic, and 22.9 ps of skew between UP and UPB. A run that printed the edge
times of the internal nets showed ref_rise 6 ps behind fb_rise and the DN
merge 5.6 ps slower than the UP merge in the rising-edge half. Each came from
coupling to a net that switches the other way at the same time: ref_rise ran
beside fb_half_b (1.8 fF), the lengthened dn_rise beside dn_nor (1.8 fF
against 0.5 fF on up_rise), and the four crossings sat 0.6 um apart, so the two
inner ones had twice the coupling of the outer ones. The clocks and half
outputs now run between VSS shield tracks, each crossing has a VSS shield on
Metal5 on either side, and the lengthening is set again. The matched groups
then agree within 0.21 fF, the same edge times put ref_rise and fb_rise within
0.1 ps, and bench pfd gives a half offset of 1.10 ps. The skew between UP and
UPB stays at 20.4 ps (5.4 ps on the schematic), and its cause has not been
traced yet.

15.6 Half outputs beside the other flop's inverted output
---------------------------------------------------------

Bench ``pfdnoise`` at ss gave a jitter of 3.99 ps on the extracted PFD,
almost all of it a fixed UP minus DN of 5.23 ps in the rising-edge half and
2.09 ps in the falling-edge half. A short deck with the same pumps, a quiet
supply and 12 comparisons gave 5.48 and 2.07 ps (0.89 and 0.87 ps on the
schematic). Its edge times put the DN flop's output 3.5 ps behind the UP
flop's in the rising-edge half and 2.4 ps in the falling-edge half, with
both clocks within 0.2 ps. With every coupling capacitance of the netlist
moved to ground, UP minus DN was 2.45 and -0.98 ps, with only those of the
four half outputs moved 2.43 and -0.52 ps, and with those of the t_d legs
moved 5.71 and 2.01 ps. The common part thus came from coupling on the half
outputs and the difference between the halves from their total capacitance,
24.19 fF on up_rise against 24.39 fF on dn_rise and 24.40 against 24.36 fF
on the falling-edge pair. At ss UP minus DN moves by about 12 ps for each fF
between the two outputs of a half. Each DN flop's output wire ran 1.1 um
from the NOR input that carries the UP flop's inverted output, which falls
as the DN output rises (0.23 fF), and the UP flop's output ran beside the DN
flop's D input on the static net high (0.24 fF).

Lengthening the DN flops' inverted outputs over the UP flop's output wire,
so that each output crossed both inverted outputs, added only 0.02 fF there
and 2.8 fF on the inverted outputs, since the coupling lay between the
parallel Metal2 pin wires and not at the crossings. It was dropped without
a run. A fill_2 cell now stands between the two flops of each half and a
fill_4 cell between the DN flop and the NOR, which widens the block by
5.76 um. The coupling to the other flop's inverted output fell to 0.09 fF
and that to high to 0.12 fF. With the clocks and half outputs matched again
within 0.002 fF, the short deck gave 1.85 and 2.18 ps.

15.7 Remaining coupling to the inverted outputs
-----------------------------------------------

Each DN output still couples 0.25 fF to the two inverted outputs of its
half, against 0.13 fF on the UP output. With these moved to ground the short
deck gave 0.46 and 1.09 ps. The DN output tracks were therefore shortened
below the match: by 0.30 and 0.40 um (0.10 and 0.13 fF lighter than UP) the
deck gave 0.64 and 0.85 ps, by 1.0 um each -2.01 and -1.78 ps. At 0.25 and
0.40 um (0.08 and 0.13 fF) it gave 0.86 and 0.78 ps at ss and 0.61 and
0.44 ps at tt, against 0.66 and 0.70 ps on the schematic. Bench
``pfdnoise`` at ss then gave a jitter of 0.739 ps, with a mean UP minus DN
of 0.693 ps and a spread of 0.257 ps.

15.8 Inverted t_d legs beside rising legs
-----------------------------------------

The skew between UP and UPB of note 15.5 came from the lower channel, where
dn_late_b, which falls, ran beside up_late, which rises at the same time,
with 2.19 fF against 0.14 fF for the mirror pair. In the short deck at tt
DNB rose 20 ps after DN fell, against 4 ps on the UP side. A VSS shield
track between the inverted legs and the legs through the pass gates cut the
largest skew to 12.0 ps, but UP minus DN went to -2.67 and -2.75 ps. On its
fixed track up_late_b ran beside both delayed legs, which rise as it falls,
with 2.72 fF against 1.13 fF on dn_late_b, and this had offset the half
outputs' coupling before. Each pair on neighbouring tracks between two
shields matched them, but nearly doubled the legs' capacitance (19.2 fF on
up_late against 9.6 fF), which would lengthen t_d, and was dropped without
a run. The inverted legs now swap tracks at the centre, so that each runs
beside the delayed leg of its own side. The legs' couplings then agree
within 0.05 fF and the delayed legs need no lengthening. With the DN output
tracks 0.60 and 0.74 um shorter than the match (0.19 and 0.24 fF lighter
than UP), the short deck gave 0.88 and 0.80 ps at ss and 0.75 and 0.63 ps
at tt, and a largest skew between UP and UPB of 12.1 ps at tt, against
5.7 ps on the schematic. The block is 3004.9 um2 with 450.7 fF of wiring,
against 2749.5 um2 and 440.3 fF before these notes.

Bench ``pfdnoise`` at ss then gave a jitter of 0.739 ps, with a mean UP
minus DN of 0.725 ps and a spread of 0.142 ps (0.832 ps for the plain PFD
in the same run), in 33 CPU-minutes. Bench ``pfd`` gave a half offset of
0.10 ps at tt, 0.13 ps at ss and 0.06 ps at ff, a skew between UP and UPB
of 11.4, 15.1 and 7.2 ps, and t_d of 136.3, 194.1 and 93.5 ps. The drawing
before these notes gave 1.55 ps of half offset, 28.3 ps of skew and t_d of
201.0 ps at ss. The REF to UP delay of the rising-edge half is still 60 ps
shorter than that of the falling-edge half at tt (3.8 ps longer on the
schematic), since the falling-edge clocks pass their inverter and its
15 fF of wiring, and this was left as it was. At ss bench ``pfd`` reports a
width measure that finds no falling UP edge, on this drawing and on the one
before it alike.

15.9 Far phases of the PFD bench cut short at ss
-----------------------------------------------

Bench ``pfd`` stops every phase but the lock point at a fixed time to save
its run. On the schematic that came 1.2 ns after the last pulse it reads,
but on the extracted PFD at ss the REF to UP delay grew to 1.17 ns and the
UP pulse of the +3000 ps phase ended at 19.38 ns, behind the 19.5 ns stop,
so its width measure found no falling edge and the run, with row
``pfd_release_dn``, was void. The far phases now run to 20.5 ns. At ss on
the extracted PFD that pulse is 3209.5 ps wide, and the row reads 0 ps.

15.10 Release case that barely happened at ss
--------------------------------------------

On the extracted PFD at ss the falling-edge half raised DN at 12.96 ns, while
the release deck sampled the stale DN level at a fixed 12.9 ns (0.28 V) and
RSTN crossed half supply at 13.18 ns. DN was high for only 0.22 ns before the
reset, so the 0 ps that row ``pfd_release_dn`` read at ss rested on a case
that only just took place, and the new precondition (DN above half supply as
RSTN falls) failed it. RSTN's source now falls at 14 ns, about 1 ns after DN
rises at ss and 1 ns before REF's next edge, and the stale level is sampled as
RSTN crosses half supply. DN then reads 1.14 V at ss when the reset arrives.

16. Detector bench
==================

16.1 Offset search that wandered on rounded readings
----------------------------------------------------

The first detector bench read VCTRL at the two ends of each locked cycle with
``meas ... find ... at=`` and took the difference in Python. A measure comes
back with seven significant digits, so at about 1.67 V each reading was
rounded to 1 uV, while the net charge near lock moves VCTRL by only 4 to 10 uV
a picosecond over a 20 ns cycle. At tt the secant search on the FB offset
jumped between -1.0 and +0.4 ps with changes of -5 and +7 uV and stopped after
six steps without meeting its 0.2 ps tolerance. The bench now keeps VCTRL at
each cycle boundary as a vector in ngspice and prints only the difference, and
the same search met its tolerance in five steps.

16.2 Offset search misled by the time step
------------------------------------------

The search began as a plain secant on the FB offset, bounded by six steps of
two locked cycles each, with the deck's largest time step at 20 ps. It met
its tolerance at tt, ss and ff without mismatch, but failed in mismatch
samples at tt. In the first sample each step moved by only 0.3 to 0.7 ps
and the bound was reached at -7.9 ps. In the second, a false-position search
that replaced it ran out of steps too, because VCTRL's change over a cycle
fell from -11.8 uV at -10 ps to -26.1 uV at -7.5 ps, the wrong way. At a fixed
offset the change repeated to 0.1 uV from cycle to cycle, so the fall looked
real, but it came from the time step: at 5 ps the same two points gave -24.8
and -8.6 uV. Without mismatch at tt, -1.0 and -0.8 ps gave -5.3 and +1.6 uV at
20 ps, -2.2 and -0.1 uV at 20 ps with reltol 1e-4, -1.28 and +0.08 uV at 10 ps
and -1.15 and +0.04 uV at 5 ps, so a 20 ps step left errors of several ps in
the offset. The deck now runs at 10 ps. The search steps out from zero
offset until the change's sign turns and closes the bracket by bisection,
which needs only the sign, to 1 ps or to a change within 0.2 uV of zero, in
at most eight steps of one cycle each.

16.3 Exact-time stop passed over
--------------------------------

Once the ring's runs and the dead-zone sweep moved into the detector's own
session, ``stop when time = 502.5 ns`` did not stop the run at tt, with and
without KLU alike, and the run went on to its end. The cause inside ngspice
was not found. Each period now also sets ``stop when time >`` the same time
and accepts a stop up to one largest step late.

16.4 Ripple window past the record
----------------------------------

After that change the last cycle's Fourier window ended a hair past the
written record, and the tt run failed. The session now runs 1 ns past the
last period before it writes the record.

16.5 Bench cost with the sweep
------------------------------

With the dead-zone sweep moved into bench ``detector``, one locked cycle (two
reference periods) a sweep point gave about 580 CPU-s at tt and a projected
104 CPU-minutes for the bench in CI, over its line of 80. The sweep now takes
one reference period a point, the two halves taking the points in turn, a
sample's search starts after one warm period, and the ring is loaded by the
output buffer and the first divider alone, since the rest of the chain moved
it by 11 ppm. The whole CI run then gave 56.5 CPU-minutes for the three
corners and ten samples.

17. Detector jitter bench
=========================

17.1 Pulse widths at the default tolerance
------------------------------------------

The first runs of bench ``pfdnoise`` at ss used ngspice's default reltol of
1e-3. Over 20 comparisons with a quiet supply the plain PFD's UP pulse came
out at 171.5 ps, and at 154.4 ps with the noise on, against 137.4 ps in a run
at reltol 1e-4, trtol 1 and a 50 ps step. Its UP minus DN scattered by
0.64 ps rms with no noise at all, so the figure was the simulator's rather
than the circuit's. The deck now runs at reltol 1e-4 with the default trtol
and a 250 ps step. Over the same 20 comparisons the widths stay within 0.4 ps
of the tight run and UP minus DN within 0.02 ps. The quiet scatter is
0.012 ps rms for each PFD (0.009 and 0.012 ps in the tight run), at half the
tight run's cost (154 against 303 CPU-s).

17.2 Bench cost far above the plan
----------------------------------

The plan gave bench ``pfdnoise`` 5 CPU-minutes. Both PFDs with their four
pumps cost about 9 CPU-s a comparison at ss (194 CPU-s for 20 comparisons
with the noise on, 154 CPU-s without it). The noise source's PWL corners every
0.25 ns nearly double the time points, 6808 against 3872 over 230 ns. The
same table read by an XSPICE filesource, which sets no breakpoints, cost more
(293 CPU-s), and plain capacitors in place of the pumps saved only 30 %, so
neither was kept. The 200 comparisons now run as two parts of 100 side by
side, each on its own stretch of one seeded noise record. The whole bench
took 31 CPU-minutes and 15.6 minutes of wall time at ss, beside other runs.

17.3 Pump bias at twice its current
-----------------------------------

The pumps' bias inputs were first sunk by rppd resistors of 58 um, sized from
the loop filter's resistor at its nominal 20 kOhm. At ss (res wcs, 125 C) each
one carried 105 uA at 1.77 V, twice the pump reference that the ring bias
gives there. They are now 120 um long and carry 57 uA at 1.98 V.

18. Crossings
=============

18.1 Replica time constant with slow MOS and fast passives
----------------------------------------------------------

At slow_devices_fast_passives (ss MOS, 125 C, 1.14 V and 3.135 V, bcs
resistors and capacitors, wcs bipolars) bench ``replica`` gave 1.154, 1.142
and 2.149 ns in bands 0, 7 and 15, against at most 1.6 ns (row
``replica_pole``, run ``slow_devices_fast_passives-replica`` of 0defae4). The
ss corner differs only in its passives and gives 1.29 ns in band 15. Two
runs of the same bench with one passive corner changed at a time found the
cause in the resistors: bcs resistors with wcs capacitors gave 2.025 ns in
band 15, and wcs resistors with bcs capacitors 1.319 ns. Notes 18.4 to 18.8
give the cause and the fix.

18.2 Replica amplifier tail in triode cold at low VCC
-----------------------------------------------------

At -40 C and VCC 3.135 V the tail node of the replica amplifier sits at
0.305 V (slow_cold) and 0.314 V (cold_low_vcc_ff) in band 15, leaving 0.184
and 0.187 V across the tail device M110 against a saturation voltage of 0.300
and 0.320 V, so M110 is in triode. fast_bipolar_slow_mos gives 0.214 against
0.297 V. The replica time constant still meets its row there (at most
0.572 ns), so the loop works with a reduced tail current. Notes 18.5 and
18.6 give the fix.

18.3 Power-up runs stopped cold with slow resistors
---------------------------------------------------

Bench ``powerup`` with the IP's level shifters stopped with a time step too
small in an npn13G2 of the ring bias at slow_cold, fast_devices_slow_passives
and fast_bipolar_slow_mos (Q20 at 170.8 us, Q90 at 28.3 us), the three
crossings with wcs resistors at -40 C, in runs of b47bd8f. It finished at the
other four crossings and at tt, ss and ff, with the reference at 94.8 % or
more and every shifter in its reset state. The stop is the one of notes 12.3
and 19.7, in a run of 100 us ramps.

The VDD-sense shifters were then taken out (note 19.9), and the bench drives
the band, trim and preset controls through 1 kOhm ties again. In runs of
01f5da0 it finished all six power-ups at every crossing, with the reference
at 94.8 % or more at the three cold crossings with wcs resistors, so the stop
was not seen again. The ties leave the level shifters' own power-up out of
the bench, as in note 12.3.

18.4 Replica loop gain falls with the loads' overdrive
------------------------------------------------------

Hand runs of the replica deck with the loop opened at the gate of M100 (an AC
source in series, one operating point and one AC run a band) found the cause
of note 18.1. The ring loads and M100 work in triode at a Vds of 0.35 V, so
their gm is set by Vds while their gds grows with the overdrive. The bcs
resistors raise every reference current, and at slow_devices_fast_passives in
band 15 M100 needs 0.87 V of overdrive, with a gm of 0.18 mS against a gds of
0.66 mS. The gain from VPL to the replica node is then 0.21, against 1.62 at
fast_devices_slow_passives. The amplifier's gm follows its tail over Vt, so
the loop crossed at 57.7 MHz (86 degrees) at slow_devices_fast_passives and
at 556 MHz (47 degrees) at fast_devices_slow_passives, and the replica node's
own pole holds the fast end. Two plain changes were tried on a copy of the
cell. Without C100 the slow end crossed at 81.7 MHz and the fast end kept 34
degrees, and with the output mirrors doubled the slow end crossed at 114 MHz
and the fast end kept 11.5 degrees. Neither was kept.

18.5 Overdrive-shaped tail, first cut
-------------------------------------

The tail then took part of its current from M160, a PMOS of the loads' length
with its gate on VPL, whose current grows as the square of the loads'
overdrive. With 0.3 of the old tail left beside it, the slow end rose only to
68.7 MHz. The old tail, which follows the ring current, was replaced by a PTAT
tail (M110 from two PTAT units), whose gm does not move with temperature, and
M160 was given an offset of nref units, so that it adds tail current only
where the overdrive is large. The second Vbe shift of each input follower
became a 14 kOhm resistor, for the headroom of note 18.2. On the same hand
runs the resistor and Q114's input capacitance added a pole that left 33.9 to
44.8 degrees in band 15 at tt, ff and the cold crossings, and at
slow_devices_fast_passives in band 15 the larger tail pulled the 4 um mirror
PMOS down to 1.13 V, below the pair's base at 1.71 V, so Q114 saturated and
the loop gain fell to -10 dB.

18.6 Replica amplifier mended
-----------------------------

A 10 um cmim capacitor now bypasses each level-shift resistor, the mirror PMOS
are 24 um and the output NMOS 8 um wide, and M160 was five 8 um devices against
an offset of 25 nref units (400 uA), copied to the tail by M162 and M163. On the
hand runs of that circuit (cf8e45d) the loop crosses at 102.9 to 358 MHz with at
least 50.7 degrees over bands 0, 7 and 15 at tt, ss, ff and five crossings (all
but fast_hot_low and slow_bipolar_fast_mos), and Q114 keeps 0.12 V of Vcb at
slow_devices_fast_passives in band 15. Bench replica at cf8e45d gave 1.279 ns
at slow_devices_fast_passives (band 15), 0.459 ns at slow_cold, 0.418 ns at
cold_low_vcc_ff and 0.260 ns at fast_bipolar_slow_mos, and 0.377, 0.703 and
0.327 ns at tt, ss and ff. The tail node sits at 0.720 V or more at -40 C and
VCC 3.135 V, with 0.152 to 0.158 V of Vdsat on M110.

18.7 Ring creeps to its rest through nref
-----------------------------------------

With the circuit of note 18.6 bench loop stopped at tt and ff, because the ring
still crept at the end of the hold with ENABLE low and rested 0.55 % (tt) and
1.2 % (ff) away from 28 times REF. The ring fell from 2902 to 2814 MHz between
15 and 115 ns at tt, with a time constant of about 40 ns against 18 ns in the
bench's own notes. The 25 sink devices of M161 doubled the gate load on nref,
the supply unit's diode node, which sits behind 125 kOhm (R10), and nref sets
the swing reference and the followers. The overdrive branch is now a fifth as
large: M160 is one 8 um device against five nref units (80 uA), and M163 copies
M162 five times, so the tail current is unchanged and nref carries five more
gates. Bench loop at tt then met every row.

18.8 No operating point of the top level at ff
----------------------------------------------

With the branch of note 18.7, bench loop at ff stopped at the transistor run's
operating point (gmin and source stepping failed, time step too small at Q90).
The circuit of note 18.6 had found it. A copy of the run's deck reduced to the
transient's operating point reproduced the stop in 26 s. Among six variants
tried on that copy, a 25, 51 or 102 kOhm resistor from the branch's node to
VSS found ff and lost tt, two-finger copy devices (M162 and M163) lost ff, and
a branch twice as large lost ff. M160 drawn as two fingers of 4 um found tt, ss
and ff, and that is the circuit now. The top level's operating point is
sensitive to small changes of the ring bias, as in note 19.9, and this fix is
one of convergence, not of the circuit's function. Bench loop at 3968bee then
met every row at tt, ss and ff (lock error 3.49, 2.83 and 2.69 ps, agreement
16.05, 6.17 and 15.09 %). The ring's drift before the release is -4.11, -1.35
and -7.00 ps a cycle, against -1.28, -0.87 and -1.91 with the earlier tail, so
nref still settles more slowly than before.

18.9 Chain sweep without an operating point cold
------------------------------------------------

On the ring bias of note 18.6, bench ``chain`` at slow_cold and
fast_bipolar_slow_mos counted exactly with the ring at its reach (3.981 and
4.235 GHz, count error 0), but the operating point of its sweep run, with
the ring stopped and the chain driven from the CML source, failed dynamic
and true gmin stepping, source stepping and the transient operating point,
with the time step too small in Q20 of the ring bias (runs slow_cold-chain
and fast_bipolar_slow_mos-chain of bd1dd21). The same runs on the earlier
ring bias passed (baabd33). Rows ``chain_count`` and ``chain_reach`` have no
value there, and the crossings stay open. No fix has been tried.

19. Supply order
================

19.1 NREF on thin-oxide gates with VDD off
------------------------------------------

With VCC up and VDD at 0 V the pumps' return device MRS, whose gate is VDD,
is off, so the follower MSF lifted NREF to about VCC - Vth. Bench ``vddoff``
on the previous revision read 2.52 V at -40 C and 2.56 V at 125 C (tt, VCC
3.465 V) on the gates of MRN, MTU, MTD, MTK and MTC, and across MRS. Each pump
now has a VDD sense on hv devices whose output HOLD drives an hv clamp from
NREF to VSS while VDD is low.

19.2 Level shifters undefined with VDD off
------------------------------------------

With VDD low both pull-downs of a shifter's latch are off, and the same run
left every output at VCC only by the latch's own imbalance. Each shifter now
has the same VDD sense as the pumps, with hysteresis, and HOLD drives one hv
pull-down on the latch. Two variants set the output low (lvlshift) or at VCC
(lvlshift_set), and the top level places them so that the outputs come up in
the logic's reset state of band 8, trim 4 and PRESET active.

19.3 No operating point with some shifters held low
---------------------------------------------------

With BAND and TRIM held low, or at the reset state, and PRESET at VCC, the
whole top level with VDD at 0 V found no operating point at tt in hand runs
of the deck of bench ``vddoff``. Dynamic and true gmin stepping and source
stepping failed every time, and ngspice's transient operating point passed
in one of four tries. ``itl1=1000`` with 100 gmin and source steps, KLU, a
100 us transient operating point, ``gmin=1e-11`` and a DC sweep of VCC from
zero (stopped at 2.25 V after 5 CPU-minutes) failed as well. With every output
at VCC, dynamic gmin stepping converged in 6 CPU-s, and that version was
tried next (note 19.7).

19.4 Sharp NREF release stopped the power-up bench
--------------------------------------------------

The pumps' VDD sense first had the shifters' hysteresis, a weak feedback
pull-up and an inverter. In the 100 us run with VCC first at tt, the run
stopped with a time step too small in an npn13G2 of the ring bias at
187.3 us, with VDD at 0.81 V, where the sense released NREF at once. The same
run with the pumps' feedback removed passed, and with the shifters' feedback
removed it stopped at the same time. The pumps' sense now has no hysteresis,
so NREF is released over a range of VDD, as MRS released it before.

19.5 Power-up bench cost of the VDD wait
----------------------------------------

Holding VDD off for 20 us after a 1 us VCC ramp, at the largest step of a
two-thousandth of the ramp, took over three minutes for that one run at tt.
The 1 us ramps were given 10 ns more in the largest step, chosen in the
control block by ``($length < 2e-5)``. ngspice read the ``<`` as a
redirection, the largest step fell to the 1 ns print step, and the bench ran
past signoff's 30 minutes at tt and ss (a 20 us stretch took 1000 steps a
microsecond). The comparison is now written ``lt``, and the same stretch
takes 418 time points in all.

19.6 No operating point at tt and 125 C
---------------------------------------

With every shifter held at VCC, bench ``vddoff`` found its operating points
at ss and ff at both temperatures and at tt at -40 C by dynamic gmin
stepping, but at tt and 125 C gmin stepping, source stepping and the
transient operating point all failed. ``abstol=1e-11`` with ``vntol=1e-5``
failed as well in a hand run of the same deck. With ``gmin=1e-11``, ten times
the default, dynamic gmin stepping converged in 11 CPU-s, and the deck now
sets it at every corner.

19.7 Shifters flipping as VDD rose stopped the power-up bench
-------------------------------------------------------------

With every shifter held at VCC (band 15, trim 7), bench ``vddoff`` converged
at tt, ss and ff (largest lv voltage 1.29, 1.37 and 1.24 V). In bench
``powerup`` the band and trim shifters then flipped to the reset state as VDD
rose, and one or two of the three 100 us runs at each corner stopped with a
time step too small in an npn13G2 of the ring bias, as in note 12.3. The
shifters were put back to power up in the reset state, where none flips, and
the 100 us runs then passed at every corner.

19.8 No operating point in the reset state
------------------------------------------

With the shifters back in the reset state (note 19.7), bench ``vddoff``
through signoff sim, with ``gmin=1e-11``, failed dynamic and true gmin
stepping, source stepping and the transient operating point at both
temperatures at tt, ss and ff (418 to 425 CPU-s a corner). Hand runs of the deck at tt
with ``rshunt`` at 1e10 and 1e11 failed the same way, so nodes left floating
by the switched-off band and trim units are not the cause, and so did
``noopiter``, ``itl1=500`` with 50 gmin and source steps, and
``pivrel=1e-2`` at -40 C. Row
``vddoff_lv_voltage`` stays open in ``signoff/pending`` with the figures of
the version that held every shifter at VCC.

Further hand runs of the tt deck, one temperature at a time, showed that -40
C is the failing point. At 125 C alone, source stepping completed after both
gmin steppings failed whenever ``optran`` was given in the deck, even with
its default values (36 CPU-s, NREF at 69 mV in both pumps). At -40 C it
failed with ``optran`` as given, with supply ramping, with ``gmin=1e-10``,
and on a copy whose ring stages were each tied on themselves, so the ring's
loop is not the cause. The kit resistor model warned of terminal voltages
over its limit in the ring bias's resistors during the gmin steps. The row
stays open.

19.9 Closed loop without an operating point
-------------------------------------------

The whole CI run of 9265992, the first with the VDD sense in the pumps and
the level shifters, met every row of benches detector, model, chain, pump,
powerup and the block benches, but bench ``loop`` stopped at tt, ss and ff.
Its deck of the whole top level found no operating point with VDD at
1.2 V: dynamic and true gmin stepping, source stepping and the transient
operating point all failed, where the same deck had converged before the
change. The bench's runs of the parts had not included the top level with
VDD up. The sense circuits, bench ``vddoff``, row ``powerup_safe`` and the
planted fault on the NREF clamp were taken out again, so that the loop's rows
hold, and the supply order stands open. The next attempt must run bench
``loop`` at one corner before anything else.

19.10 Reset-state shifters stop the loop's operating point at ss and ff
-----------------------------------------------------------------------

The second design has one VDD-valid detector (vddok, a ratioed inverter with
no feedback) whose output HOLD drives an hv clamp on NREF in each pump and an
hv device in each level shifter that sets the logic's reset state. Bench
``loop`` met every row at tt (run loop-tt, 21.5 CPU-minutes), but at ss and
ff its deck of the whole top level found no operating point (runs loop-ss and
loop-ff, 11.1 and 11.3 CPU-minutes). Dynamic and true gmin stepping,
source stepping and the transient operating point all failed, with the
time step too small in Q20 of the ring bias. Note that the deck takes its
operating point with VDD at 0 V (VDD rises in its first 0.5 ns), not at
1.2 V as note 19.9 read it, so HOLD is asserted there. Hand runs of the ss
deck, one change at a time, found the cause in the band shifters. With HOLD
on the pumps alone, on PRESET alone or on the trim shifters alone, dynamic
gmin stepping converged in 13 to 17 CPU-s. With HOLD on the band shifters
(band 8) it failed, also with VDD at 1.14 V from the start and every shifter
input low. Without HOLD the unheld latches fall to VCC (band 15), and that
state converges. The reset state of the bands therefore cannot be held in
this deck as long as the ring bias finds no operating point in band 8.

19.11 Band shifter flip stopped the 100 us power-up
---------------------------------------------------

With the real shifters, bench ``powerup`` at tt stopped with a time step
too small in Q20 of the ring bias at 28.06 us of the 100 us run that ramps
both supplies together. There, at 0.92 V of VCC and 0.34 V of VDD, HOLD
(0.5 V) overcame the band 3 latch, which had come up low, and B3 rose to VCC
in a few nanoseconds. The run passes with a largest step of 10 ns (a
ten-thousandth of the ramp) in place of 50 ns, and the bench now uses it.
The bench then costs 4.3 CPU-minutes at tt.

19.12 Weaker shifter hold
-------------------------

The shifters' hold devices (1 um by 0.45 um) were tried at 0.3 um by 1 um,
so that a driven input pull-down wins over HOLD while both pull-downs off
still leave the latch to HOLD. A hand test of the shifters alone kept that
order from W/L 0.1 to 0.75 at ss, ff, sf and fs, -40 and 125 C. The loop
deck at ss and ff still found no operating point, so the size was not
changed.

19.13 Solver options and a clamp-only copy
------------------------------------------

On the ss and ff loop decks, ``gmin=1e-11``, KLU, and VDD starting at 0.8 V
(above the detector's threshold, so HOLD is low at the operating point and
the bands follow their inputs) all failed the same way in hand runs. On a
copy whose shifters have HOLD tied to VSS, so that only the detector and the
pumps' NREF clamps act, bench ``loop`` met every row at ss (lock error
2.96 ps, 20.7 CPU-minutes, run clamponly-loop-ss) and at ff (2.67 ps,
23.4 CPU-minutes, run clamponly-loop-ff). The clamp is thus compatible with
the loop, and the shifters' reset state is what blocks it. The shifter
hold stays in this revision and bench ``loop`` stays open at ss and ff.

19.14 No operating point with VDD off at 125 C
----------------------------------------------

Bench ``vddoff`` at tt found its operating point at -40 C by the transient
operating point (NREF 31 mV in both pumps), but at 125 C every method
failed (211 CPU-s in all, run vddoff-tt). At ss only 125 C converged and at
ff only -40 C (runs vddoff-ss and vddoff-ff, 186 and 192 CPU-s). A hand run at 125 C with the
default gmin failed as well (211 CPU-s), and a DC sweep of temperature
from the -40 C point failed at its first point. A long transient from VDD up
to VDD off was not built, because the ring runs from VCC with VDD off and its
oscillation would hold every step to a few picoseconds. The NREF of both
pumps with VDD off is read by bench ``powerup`` instead (row
``powerup_nref_off``), and row ``vddoff_lv_voltage`` stays open.

19.15 Shifters held high stop the power-up bench
------------------------------------------------

With the replica amplifier of note 18.4 as well, the reset-state shifters of
note 19.10 stopped bench ``loop`` at tt, ss and ff (no operating point, Q20
of the ring bias, in runs of the merged circuits). The unheld latches of the
earlier revision fall to VCC, and that state converged, so HOLD was made to
set every shifter high (band 15, trim 7, PRESET active) at 252e6de. Bench
``loop`` then met every row at tt, ss and ff (lock error 3.57, 2.87 and 2.69
ps, agreement 16.63, 5.82 and 15.53 %), and bench ``vddoff`` found every
operating point for the first time (largest lv voltage 1.291, 1.370 and 1.242
V). Bench ``powerup`` with the real shifters, however, stopped with a time
step too small in the ring bias (Q20, Q90 or its node nref) at tt, ss and ff,
each time with VDD between 0.64 and 0.78 V, where HOLD lets go and five
shifters flip to the logic's band 8 and trim 4. A largest step of 2 ns in
place of 10 ns, and gear integration in place of damped trap, stopped at the
same points at ss. Runs with the controls tied through 1 kOhm, on the same
ring bias without the supply-order circuits, finished at ss and ff (97.1 and
95.0 %).

19.16 Shifters left without a power-on state
--------------------------------------------

The third design keeps the VDD-valid detector and the pumps' NREF clamps and
takes the hold out of the level shifters, whose latches again come up by
their own imbalance. NREF stays clamped with VDD off, and rows
``vddoff_lv_voltage`` and ``powerup_nref_off`` are met, but the shifters'
power-on output is not defined and ``supply_order`` stays open. A power-on
state that neither flips the bands as VDD rises nor holds them at 8 needs the
ring bias to start and to switch bands without the solver stopping, which the
three attempts of notes 19.1 to 19.15 did not reach.

19.17 Ring bias and supply-order circuits taken out again
---------------------------------------------------------

The whole CI run of 1d1989c, the first with the replica amplifier of note
18.6 and the NREF clamps of note 19.16, met the loop, chain, power-up and
VDD-off rows, but bench ``detector`` found no operating point at tt and in
eight of its ten mismatch samples, and the fits of bench ``model`` found
none at ss (dynamic and true gmin stepping, source stepping and the
transient operating point failed, with the time step too small in Q20 of the
ring bias and singular matrices at the new devices M161 and R113). Neither
bench had been run on that ring bias before the merge. The ring bias, the
VDD-valid detector, the NREF clamps and their benches, rows and fault were
taken out, so the circuits are again those of 3a2cbfe, whose rows met in the
whole CI run of 7b8ff08. The designs stay in the history (merges ee37d3c and
d4a4673, commit 6dfd8a9). A next attempt at the ring bias must run benches
``detector`` and ``model`` at tt, ss and ff as well as ``loop``.

20. Ring noise in bench jitter
=======================


20.1 Kicks beside a crossing
----------------------------

The first impulse-sensitivity run read each kick's phase shift from the last
zero crossing before the next kick. Where the next kick fell within a few
picoseconds after that crossing, its pulse, which begins 1.5 ps before its
centre, had already moved the crossing, so the kick before it read about half
its shift (0.35 against 0.71 ps at phase 0.88 at tt, against a run with the
kicks 14 cycles apart) and the fitted ISF left a residual of 20 % of its rms.
A window now closes at the last crossing 0.05 of a cycle or more before the
next kick. The residual is 0.60 % at tt, and kicks of twice the charge agree
with the fit within 0.82 %.

20.2 A stage held by its inputs alone
-------------------------------------

The first frozen stage held only its inputs at the cycle's values and referred
the noise at each output to a node current by the node's impedance. Its
outputs then sat at the DC response to those inputs, which leads the cycle by
a stage delay, so the loads were in a state that the cycle does not have at
that phase. The ring's gain from VPL came out small and of the wrong sign,
and the ISF predicted a VCTRL gain of -26 MHz/V against the 427 MHz/V that
the ring search measured at tt. The outputs are now held at the cycle's values
as well, and the holding sources carry the node currents directly. The ISF
then predicts 492, 337 and 788 MHz/V against 427, 303 and 654 MHz/V at tt, ss
and ff.

20.3 Period still drifting when the kicks began
-----------------------------------------------

With the first kick 3.7 ns after the ring started, the period at ss rose by
62 ppm between the clean cycles before the first kick and those after the
last, and the kicks of twice the charge departed from the fit by 8.3 %. A
run at 7 ps steps showed VPL settling for about 7 ns after the start, as the
replica loop follows the ring's average current. The kicks now begin after
22.5 cycles (8 ns). The drift is then under 1 ppm at every corner and the
check kicks agree within 1.1 % at ss.

20.4 Ring noise over its budget lines
-------------------------------------

Bench jitter's ring half, shaped by the datasheet's loop figures at each
corner in place of the loop half, gives the following jitter in ps rms. No
circuit was changed.

========================  ======  ======  ======  ======
Source                    Budget  tt      ss      ff
========================  ======  ======  ======  ======
ring_stages               2.0     4.08    4.54    3.80
tail_reference            1.5     0.58    0.57    0.65
vtoi_inputs                       1.28    1.14    1.47
band_bank                         2.84    3.84    1.99
replica                           4.09    5.91    3.98
bias_core                         4.08    5.66    2.81
Ring and reference alone          7.76    10.20   6.70
========================  ======  ======  ======  ======

The shared tail reference itself meets its line, but the rest of the ring bias
reaches the ring through VBT and VPL and is not in the budget. The largest
single shares of the ring's phase noise at 1 MHz and 10 MHz are R23 of the
PTAT core (23 and 13 % at ss), R40 (17 %) and R30 (7 %) of the swing
reference at ss, the load PMOS M1 and M2 of the stages (5 to 8 % each at 1 MHz,
11 to 12 % at 10 MHz), R50 of the band bank's feed (6 %) and the replica's
load M100 (6 to 7 % at ff). The ring stages' own noise is white above about
100 kHz and set mostly by the loads (M2 66 %, R2 22 % and the pair Q2 11 % of
the white node current at OUTP at the first point at tt). L(1 MHz) of the
ring alone is -76.5, -74.2 and -76.9 dBc/Hz at tt, ss and ff. The ring's share
at ss exceeds the 9 ps limit before the loop's own sources are added.

20.5 Reference noise filtered off the ring
------------------------------------------

The .noise contributions of note 20.4 reach the ring by three lines that are
not in the tuning path: the swing reference vsw, the bank feed's diode node
pbg, and the gate lines of M31 (npt) and M35 (nref) that feed it. R23 and
the rest of the PTAT core reach the ring only through M31. The following
filters were added, and no operating point moved.

========  ==========================  ==============================
Device    Size                        Corner at tt
========  ==========================  ==============================
C40       6 x 30 x 30 um (8.1 pF)     0.89 MHz with R40 (was 11.7)
C50       4 x 30 x 30 um (5.4 pF)     2.0 MHz on pbg (was 9.0)
R36, C36  250 kOhm, 30 x 30 um        0.46 MHz in M31's gate line
R37, C37  250 kOhm, 30 x 30 um        0.46 MHz in M35's gate line
========  ==========================  ==============================

The bank units' own gate line was not filtered. A hand transient of the
ring bias with three held stages at ss, stepping from band 8 to band 12
with 250 kOhm and 1.35 pF between pbg and the unit gates, left the stage
tail current 0.67 % off its final value on average over the count window
(0.2 to 0.84 us after the step), and 2.4 % for band 0 to band 15. The
switched units' drains swing by about 1.5 V and kick the line through their
gate-drain capacitance, and the kick's error integrated over its recovery
grows with the series resistance, not with the capacitance. C50 on the
diode itself leaves 0.01 %. The gate lines of M31 and M35 carry one small
gate each and see no switching. R36 and R37 are counted in band_bank.

Bench jitter's ring half, shaped by the datasheet's loop figures, gives the
following jitter in ps rms, before and after.

========================  ======  ======  ======  ======  ======  ======
Source                    tt      tt      ss      ss      ff      ff
                          before  after   before  after   before  after
========================  ======  ======  ======  ======  ======  ======
ring_stages               4.08    4.08    4.54    4.54    3.80    3.80
tail_reference            0.58    0.58    0.57    0.57    0.65    0.65
vtoi_inputs               1.28    1.28    1.14    1.14    1.47    1.47
band_bank                 2.84    1.86    3.84    2.27    1.99    1.32
replica                   4.09    2.51    5.91    2.91    3.98    2.68
bias_core                 4.08    0.83    5.66    1.06    2.81    0.58
Ring and reference alone  7.76    5.40    10.20   6.08    6.70    5.14
========================  ======  ======  ======  ======  ======  ======

The stage loads M1 and M2 now hold the largest shares at 1 MHz and 10 MHz
(10 to 12 % and 19 to 27 % each), then R40 (8 to 12 % at 1 MHz), R50 (8 to
10 %) and the replica load M100 (5 to 8 %). Bench vco gives the same range
and overlap as before (1.474 to 4.125 GHz and 12.6 % at tt, 1.268 to
3.447 GHz and 9.65 % at ss, 1.754 to 5.114 GHz and 15.06 % at ff), and
bench jitter's ring search found the same bands within 0.1 MHz. Bench
powerup at ss gives 97.1 % as before. A hand power-up run at ss (both
supplies in 1 us) put the stage tail current at 91.7 % of its final value
1 us after the ramp and 98.9 % 2 us after it, against 100 % before. Bench
replica at ss gives 0.781, 0.603 and 0.917 ns in bands 0, 7 and 15
against 0.818, 0.679 and 1.285 ns before, with the same step sizes. A run
without C50 gave 1.108 ns in band 15, so the VZ step had kicked pbg and nref
through gate-drain capacitance, and the filters now hold both. Bench
detector at tt without samples met every row (static phase error 0.747 ps,
spurs -76.1 and -47.9 dBc, no flat step), and bench model at ss met every
row with the same bandwidth and peaking as before (3.97 to 4.08 MHz, 0.71
to 0.73 dB), its fits finding their operating points.

The added MIM area is 10,400 um2 (15.6 pF), and R36 and R37 are 490 um of
0.5 um rppd each.

21. Held band over temperature
==============================

21.1 Held band slower hot
-------------------------

Bench ``drift`` gave 5.359 % at tt, 1.758 % at ss and 1.535 % at ff against
at least 2 % (row ``drift_hold``). The worst cases were searched cold and held
hot: N = 28 in band 9 at ss (VCTRL 2.081 V, 0.154 V below the window top) and
N = 32 in band 4 at ff (2.132 V, 0.103 V below it). The held band's frequency
at VMID fell by 4.8 to 7.4 % from cold to hot. The bank feed was one PTAT unit
(M31) and one supply unit (M35) into a diode of four (M50).

DC runs of a copy of vco_bias with its three stage loads, over -40 to 125 C,
gave the units' temperature coefficients in the following table (band 8,
VCTRL and VZ at VMID). The supply unit hardly moves with temperature but
follows VCC, so from the cold extreme (3.465 V) to the hot one (3.135 V) it
falls by 14 % while the PTAT unit rises by 68 %. The old feed therefore rose
by 20 % from cold to hot. The fine current from VCTRL and VZ fell with VMID
(191 to 164 uA at tt), and the tail reference in band 8 rose by 8 % in all
(553.6 to 597.9 uA), yet the band's frequency at VMID fell by 5.3 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT unit at 3.3 V, -40 to 125 C (uA)
     - Supply unit at 3.3 V, -40 to 125 C (uA)
     - PTAT unit, cold to hot extreme (uA)
     - Supply unit, cold to hot extreme (uA)
   * - tt
     - 11.67 to 19.72 (+69 %)
     - 15.66 to 15.35 (-2.0 %)
     - 11.69 to 19.68
     - 16.72 to 14.36
   * - ss
     - 10.60 to 17.87 (+68.5 %)
     - 14.00 to 13.77 (-1.7 %)
     - 10.63 to 17.83
     - 14.97 to 12.86
   * - ff
     - 12.95 to 21.93 (+69 %)
     - 17.69 to 17.30 (-2.2 %)
     - 12.98 to 21.89
     - 18.87 to 16.19

Ring runs of the same copy at VMID in every band, at both extremes, showed
that the drift depends on the band, because the bank's share of the tail
current grows with the band. At tt the old feed drifted by -7.0 % in band 3
and -1.6 % in band 15, and a feed of three PTAT units to one by +0.9 % and
+9.0 %. No single mix zeroes every band, so the mix was chosen by the least
headroom that the drift bench's own search and hold gave on such copies
(outside signoff, same corners). Two PTAT units and one supply unit into a
diode of six lost the drift deck's transient operating point at tt (hot,
band 6, singular matrix in the first divider), and seven and three into a
diode of twenty overshot at ss, where N = 32 was searched cold in band 15 and
held hot 6.1 % fast, below the window's bottom.

.. list-table::
   :header-rows: 1

   * - PTAT, supply and diode units
     - tt (%)
     - ss (%)
     - ff (%)
   * - 1, 1, 4 (before)
     - 5.359
     - 1.758
     - 1.535
   * - 5, 3, 16
     - 8.340
     - 4.104
     - 8.204
   * - 2, 1, 6
     - no operating point
     - 3.228
     - 9.314
   * - 7, 3, 20
     - 6.726
     - -1.243
     - not run

21.2 Bank feed of five PTAT and three supply units
--------------------------------------------------

M31 and R31 are now five units, M35 and R35 three, and M50 and R50 sixteen,
so a unit keeps its current at tt (7.60 uA against 7.64 uA before, DC at
27 C) and the band current rises by 30 % from cold to hot. The held band now
moves by -3.1 to -0.2 % from cold to hot at tt, -2.2 to +2.3 % at ss and -4.0
to -2.6 % at ff, and row ``drift_hold`` is met at every corner. The feed draws
about 90 uA more from VCC. As expected, ss runs faster and ff slower, and the
band table's spread over corners narrows. Every row run on the
change is met, as the following table shows (signoff sim of 2e5d8f0, before
figures from the same bench where it was run, otherwise from the results
table of the README).

.. list-table::
   :header-rows: 1

   * - Row (bench, corner)
     - Before
     - After
     - Limit
   * - drift_hold (drift, tt, ss, ff)
     - 5.359, 1.758, 1.535 %
     - 8.340, 4.104, 8.204 %
     - at least 2 %
   * - range_low (vco, tt, ss, ff)
     - 1.47, 1.27, 1.75 GHz
     - 1.4707, 1.2944, 1.7202 GHz
     - at most 2.4 GHz
   * - range_high (vco, tt, ss, ff)
     - 4.12, 3.45, 5.11 GHz
     - 4.1134, 3.5301, 4.9929 GHz
     - at least 3.2 GHz
   * - band_overlap (vco, tt, ss, ff)
     - 12.6, 9.7, 15.1 %
     - 12.66, 9.21, 15.77 %
     - at least 3 %
   * - replica_pole (replica, ss)
     - 1.29 ns
     - 1.248 ns
     - at most 1.6 ns
   * - pump_aux_ratio (pump, tt)
     - 0.999033
     - 0.999033
     - 0.9 to 1.1
   * - chain_count, chain_reach (chain, ff)
     - 0, 1.4 (ring 5.73 GHz)
     - 0, 1.4 (ring 5.615 GHz)
     - 0, at least 1.1
   * - bandwidth (model, ss; N = 24, 28, 32)
     - 3.98, 4.08, 3.97 MHz
     - 4.036, 3.957, 3.874 MHz
     - 3 to 7 MHz
   * - bandwidth (model, ff; N = 24, 28, 32)
     - 5.64, 5.09, 4.61 MHz
     - 5.531, 5.136, 4.638 MHz
     - 3 to 7 MHz
   * - peaking (model, ss, ff)
     - 0.73, 0.89 dB
     - 0.737, 0.889 dB
     - at most 1.5 dB
   * - relock, bringup, bringup_no_reference (model, ss, ff)
     - 6.50 us, 3, 1
     - 6.5 us, 3, 1
     - at most 10 us, 3, 1
   * - model_charge_fit, model_linear (model, ss)
     - not in the results table
     - 5.39, 6.77 %
     - at most 10 %
   * - model_charge_fit, model_linear (model, ff)
     - not in the results table
     - 3.76, 4.35 %
     - at most 10 %
   * - model_out_of_reach (model, ss, ff)
     - 1
     - 1
     - at least 1
   * - spur_half, spur_ref (detector, tt)
     - -76.4, -47.9 dBc
     - -76.366, -47.872 dBc
     - at most -35 dBc
   * - static_phase_error (detector, tt)
     - -0.75 ps
     - -0.734 ps
     - magnitude 60 ps
   * - deadzone_flat_steps (detector, tt)
     - 0
     - 0
     - 0
   * - lock_corners, lock_settled (loop, ss)
     - 2.97, 0.59 ps
     - 2.87, 0.64 ps
     - at most 60 and 2 ps
   * - lock_count, lock_correction (loop, ss)
     - 0, 1
     - 0, 1
     - 0, at least 1
   * - agreement (loop, ss)
     - 6.6 %
     - 12.71 %
     - at most 20 %

Benches detector and model found their operating points, unlike the ring
bias changes of notes 18.6 and 19.17. The model's agreement with the
transistor run at ss rose from 6.6 to 12.71 % (9.96 % against the settling
run), and its cause has not been looked into. Note 19.17 asks for benches
detector and model at tt, ss and ff as well as loop. Bench detector at ss and
ff, bench model at tt and bench loop at tt and ff were not run on this change,
nor were benches ``powerup``, ``jitter`` and the crossings.

21.3 Loop deck without an operating point at tt
-----------------------------------------------

The whole CI run of 18a7022, the first on the bank feed of note 21.2 and the
reference filters of note 20.5 together, stopped bench ``loop`` at tt in the
transistor run's operating point. Gmin stepping, source stepping and the
pseudo-transient all failed. The message named Q20 of the ring bias, which is
only the first device of the subcircuit and says nothing of the cause. The
deck held the ring's outputs by ``.ic`` at VCC and VCC - 0.35 V, besides
VCTRL and VZ at their locked values. Run by hand from the CI's own deck, the
operating point was found at once with the two ring entries taken out and
not with VDD at its full value from t = 0, so the held ring was the cause.
Why the combined bias has no solution with the ring held there, while ss and
ff had one, was not looked into.

The ring now starts from a 100 uA, 50 ps current kick into RINGP, as in
bench ``ring_search``, and the run still holds ENABLE low for 107 to 125 ns
while the ring comes to rest. The following table gives bench ``loop`` at
every corner with the kick (``signoff sim signoff/surlock.toml loop``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lock_error_ps, settle_ps
     - 3.48, 1.08
     - 2.91, 0.62
     - 2.96, 1.04
     - at most 60 and 2
   * - count_error, correction_sign
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, at least 1
   * - power_mw
     - 25.81
     - 23.52
     - 29.12
     - at most 45
   * - agreement_pct
     - 8.41
     - 14.07
     - 7.86
     - at most 20

22. Settle figure
=================

22.1 A ringing loop read as settled
-----------------------------------

The settle figure of note 14.5 kept only the slope of the line fitted to the
last 50 FB offsets of the settling run. A loop that keeps ringing 40 ps with a
period of 8, 12.5, 20 or 25 cycles has almost none, and read 1.56, 0.96, 0.77
and 0.96 ps against the 2 ps limit, with a lock error of 40 ps against 60. An
FB edge slipped or added left every offset to the nearest REF edge in place.
The figure now also takes the largest departure from the line of the offsets
averaged in pairs, each pair one locked cycle of both PFD halves counted from
the release, which reads 37.5 to 40.9 ps for those cases. The settling run
counts FB against REF edges over the same 50 cycles (row
``lock_settled_count``) and is refused when its first FB edge after the
release is not the compared one. Bench ``loop`` at a1b0748 met both rows at
every corner with the settling run still 100 cycles long, as the following
table gives (``signoff sim``, schematic with the extracted PFD).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - settle_line_ps, settle_ringing_ps
     - 1.08, 0.85
     - 0.62, 0.56
     - 1.04, 0.66
     -
   * - settle_ps
     - 1.08
     - 0.62
     - 1.04
     - at most 2
   * - settling_count_error
     - 0
     - 0
     - 0
     - 0

23. Detector gain step
======================

23.1 Complementary pump inputs lost from 22 ps
----------------------------------------------

The charge curve of bench ``detector`` at tt rose 0.126 fC/ps within 10 ps
of lock, 0.30 fC/ps from 20 to 30 ps and about 0.11 fC/ps beyond, while
section 5.5 of the plan expects 2 x Icp (about 0.10 fC/ps) across the whole
sweep, since t_d (136 ps on the extracted PFD) is wider than the sweep. A
short deck of the bench's circuit at tt (extracted PFD, band 6, VCTRL
1.691 V, FB held at each offset for five comparisons, meters on each pump's
UP and DN output branches) reproduced the bench's charges within 0.15 fC.

The reset pulse (595 ps, ending 450 ps after UP and DN), the interleaving
(the two halves' charges agree within 0.1 fC) and the filter split (the
metered main pump charge moves with phase as C1 times VCTRL's change, 1.240
against 1.237 fC from 0 to +10 ps, and the aux pump's follows it within
0.02 fC) play no part. UP and DN are sound: their widths move by 0.90 to
1.04 ps for each ps of phase error. The fault is in the complementary
inputs UPB and DNB, which come from nor2_2 gates whose output rises through
two series pMOS into the next inverter and its wiring. At lock the NOR output
is cut off at 0.99 V, before it reaches VDD, so the runt that follows
shrinks faster than its input window. The low pulse of DNB is 130.6 ps wide
at lock, 110.8 ps at +10 ps and 72.9 ps at +20 ps, and at +25 ps DNB never
falls below 0.79 V, while DN is still 113 ps wide. UPB behaves the same for
FB early. The narrower pump then runs with both steering gates high and its
current divides between the output and the dump side: the metered DN charge
falls from 45.7 uA times the DN width at lock to 30 uA at +25 ps and 20 uA
at +40 ps. The complement's double rate gives the excess gain near lock,
and its loss gives the step. The schematic of ipfd shows the same step
(DNB lost at +25 ps with DN 67 ps wide), and the same deck loses DNB
between 30 and 40 ps at ss and between 10 and 20 ps at ff, where those
corners' sweeps step.

Attempts at a mend on the schematic of ipfd, in the same deck at tt, are
listed in notes 23.2 to 23.4. None was carried into the drawing, and the
fault stands open under ``model_detector_curve`` in signoff/pending.

23.2 Complement taken from the NAND
-----------------------------------

UPB and DNB were taken from the NAND output through a pass gate and two
inverters, with the NOR, its first inverter and the pass gates that fed the
NOR removed. No UP or DN pulse remained at lock. Without the pass gates'
load the merged edge came 19 ps earlier and the delayed leg 49 ps earlier,
so the NAND's window shrank from 108.6 to 79 ps and its output fell only to
0.36 V. The pass gates on the merged and delayed nodes are part of t_d.

23.3 Complement taken from the first driver
-------------------------------------------

With those pass gates kept, UPB and DNB were taken from the first inverter
after the NAND through a pass gate into the output inv_4. The extra load on
that inv_2 cut UP to 36.6 ps at lock and the slope near lock rose to
0.29 fC/ps. Taking them from the second inverter through one more inv_2
left UP 87.4 ps wide, UPB 37 ps late, and 0.168 fC/ps near lock. A second
nand2_2 on the NAND's own inputs, with a pass gate and two inverters after
it, gave a UPB low pulse 18 ps narrower than UP at lock and a DNB of
36.7 ps at +10 ps, lost by +20 ps, and 0.153 fC/ps near lock.

23.4 Lighter NOR load
---------------------

An inv_1 in place of the inv_2 after each NOR gave 0.119 fC/ps near lock
and 0.248 fC/ps from 20 to 25 ps, and DNB was still lost at +25 ps. The
output network's gates pass the pulses near t_d with little margin on the
schematic (UP is 99 ps wide at lock, and the NAND's window 108.6 ps), so a
mend needs the complementary path rebuilt from the same gate as the true
output, with the drivers and t_d sized again for the extracted loads and
the coupling matches of notes 15.5 to 15.8 made again.

24. Divider chain at the ring's reach
=====================================

24.1 Bench cost with the second ratio
-------------------------------------

Bench ``chain`` was to cost less once its sweep left out the idle ring. At
tt (d3656f5) a sweep run of the chain alone took 85 CPU-s on average
against 258 CPU-s for the ring run at N = 24, but the ring run at N = 32
(329 CPU-s) and the sweep at both ratios raised the bench from 11.7 to 15.5
CPU-minutes (14.3, 13.4 and 18.1 at tt, ss and ff in the runs of the
datasheet, section 4.2). Sweeping N = 32 at the ring's frequency alone, or running the
ring decks with KLU after a comparison of their figures, are the cuts left
to try.

25. Model with the measured detector curve
==========================================

25.1 Small step unsettled at ss, N = 32
---------------------------------------

The model was given the measured charge curve as a table of 25 knots, and
bench ``model`` was made lean (the acquisition and drift cases moved to a
bench of their own) with bandwidth and peaking read from the model's own
response to a 10 ps REF step, less the same run without the step. The work
is kept on branch bandwidth (9d0db9f) and has not been merged. Its runs
(``signoff sim``, schematic) gave at tt 4.11 to 4.44 MHz and 1.12 to
1.22 dB, and at ff 4.72 to 5.93 MHz and 1.16 to 1.32 dB, with the near-lock
slope within 0.72 % of the transistors' and the step within 9.71 % of the
linear transfer. At ss the N = 32 step failed its own settling check: FB
departed by 0.5 ps (5 % of the step) from 2.24 us after the step in the
stepped run only, with VZ falling 0.1 mV, so the bench printed no figure.
The cause was not found. The planted fault aux_bias_double on that branch
raised the bandwidth to 8.79 to 9.68 MHz at tt and 7.68 to 9.28 MHz at ss,
so it is caught by ``bandwidth``, but the lean bench still cost 10.7
CPU-minutes at tt (640 CPU-s), twice the 5 a corner that the fault's rerun
allows. A bench that crashes at one corner cannot land, so bench ``model``
keeps its earlier detector and the fault stays on ``pump_aux_ratio``.

26. Ring noise with every device counted
========================================

26.1 Transistor noise left out of bench jitter
----------------------------------------------

The kit's npn13G2 and npn13G2v are subcircuits of the VBIC transistor and two
resistors, Rsub and Rt, so the frozen stage's noise plot holds three vectors
for each of them under one instance path. Bench ``jitter`` kept one density
for each path, the last written (Rt, 1 GOhm to ground), and so dropped the
transistors' own shot and resistance noise in the ring stages and in
vco_bias. Its unit test gave one vector to each device, and the sum of the
devices was never compared with the output's total. The bench now reads the
whole noise table and sums the power of every vector of an instance, and the
devices must add up to onoise_spectrum at each output. At ss (band 10) the
mean white node current rose from 3.95e-23 to 7.02e-23 A^2/Hz and the jitter
from 7.09 to 10.38 ps against 9, with 8.52 ps from the ring stages. The
stage's pair Q1 and Q2 then hold 19 % each of the ring's phase noise at
1 MHz and 28 % at 10 MHz, and the loads M1 and M2 7 to 10 % each.

26.2 Stage of twice the width slows the replica loop
----------------------------------------------------

The stage's noise current falls with its current at a fixed frequency and
swing only in relative terms, so the stage was doubled whole: the pair and
the tail Nx = 2, R3, R1 and R2 twice as wide, the loads 80 um, C1 two cells
and 12 fF of wire on each output. The replica keeps its size, so it becomes a
quarter of a stage at the same density, and the bias is otherwise unchanged.
``signoff sim`` at ss gave 8.59 ps (band 8), but bench ``replica`` gave
2.163 ns in band 15 against replica_pole's 1.6 ns, because six load gates of
twice the width now sit on VPL beside C100.

26.3 C100 taken out
-------------------

With C100 (18 x 18 um) removed the load gates alone set VPL's dominant pole,
and bench ``replica`` gave 1.428 ns at ss in band 15 and at most 2.1 %
overshoot. Bench ``jitter`` gave 7.31, 8.70 and 6.65 ps at tt, ss and ff,
with the replica's share at ss up from 3.68 to 3.99 ps, since C100 had also
filtered the replica's white noise on VPL. The quarter-size replica load M100
held 7 to 10 % of the ring's phase noise at 10 MHz at tt and ff.

26.4 Replica at half a stage again
----------------------------------

The replica was doubled to half of the new stage (M100 40 um, R100 and R102
twice as wide, Q101 Nx = 2), 0.2 to 0.4 mA more. Bench ``jitter`` gave 7.08,
8.47 and 6.30 ps at tt, ss and ff, and bench ``replica`` 0.759, 1.442 and
0.654 ns at most. Benches ``loop``, ``model``, ``vco`` and ``powerup`` met
every row at the three corners; the loop draws 29.05 mW at tt.

26.5 Benches that lost their runs on the wider stage
----------------------------------------------------

Three benches stopped on the design of note 26.4, and bench ``detector`` on
that of note 26.3 as well. Bench ``detector`` at ff stopped with a time step
too small at 14.63 ns (28.05 ns with the default solver) of its first locked
period, naming xbias.nref. A rerun of the same commands, saved to the stop, showed accepted steps
of 10 ps up to it and no node faster than the first divider's 8e9 V/s, with
RINGN - RINGP at 11 mV and that divider running free: the hold current of
0.6 mA, set as 1.5 stage tails of the old stage, now roughly equalled one
tail (0.57 to 0.60 mA at ff in band 1), so the ring sat near balance. The hold is now
1.5 times the largest stage tail measured by the bench's own ring runs. The
first operating point of bench ``detector`` and the cold search's of bench
``drift`` at ss were lost by KLU with every gmin and source stepping, and
found by the default solver, which both decks now keep. Bench ``chain`` at
ss measured 4.55 GHz over the ring's first periods at its reach but 4.21 GHz
once VZ had settled under the held pumps, and its probe window, sized from
the first figure, held ten periods instead of eleven. Its windows now allow
the ring to run 10 % slower than its start.
