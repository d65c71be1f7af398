.. ============================================================================
.. datasheet.rst   surlock clock PLL datasheet
.. ============================================================================

=========================================
surlock 2.4 to 3.2 GHz fabric clock PLL
=========================================

1. Design
=========

surlock multiplies a 100 MHz reference by N = 24, 28 or 32 to give a 2.4, 2.8
or 3.2 GHz CML clock for the network-on-chip fabric. The oscillator is a ring of
three differential npn13G2 CML stages whose sg13_hv PMOS loads are set by a
replica, so the swing stays at 350 mV while the tail current tunes the
frequency. A 4-bit band current sets the coarse frequency, and VCTRL (integral
path) and VZ (proportional path) add fine current through two degenerated
V-to-I inputs.

The feedback path is a CML divide-by-2, a second CML divide-by-2, a CML-to-CMOS
converter and a TSPC counter dividing by 6, 7 or 8. The interleaved PFD divides
the reference and the feedback by 2, compares rising edges in one PFD and
falling edges in another, merges them with OR gates, and removes the reset pulse
with an inverter-AND network. The inverter leg of that network carries a
deliberate delay t_d, so at lock both UP and DN carry a pulse of width t_d and
the pumps have no dead zone. Each PFD runs at 50 MHz, half the comparison rate.

The main pump charges C1 (40 pF) and the aux pump drives VZ, which rests on VMID
through 10 kOhm with C2 (0.75 pF) across it. Both pumps mirror a current from the
ring bias, so Icp follows the ring's tail current and the loop gain
Icp Kvco / N stays nearly constant over process, as in a self-biased PLL.

2. Blocks
=========

Each leaf block is an xschem cell in ``xschem/``. The levels above are SPICE
subcircuits in ``spice/``. The following table lists the blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Supply
     - Function
   * - CML delay stage
     - vco_stage
     - VCC
     - npn13G2 pair, sg13_hv PMOS loads set by the replica, mirrored tail
   * - Ring bias
     - vco_bias
     - VCC
     - Replica at 350 mV swing, 4-bit band current, VCTRL and VZ V-to-I inputs,
       start-up, VMID reference, pump reference currents
   * - CML divide-by-2
     - cml_div2
     - VCC
     - Master-slave npn13G2 latches with rppd loads (two instances)
   * - CML to CMOS
     - cml2cmos
     - VCC, VDD
     - CML to 1.2 V rail-to-rail clock
   * - Counter
     - tspc_div678
     - VDD
     - sg13_lv TSPC counter dividing by 6, 7 or 8
   * - Interleaved PFD
     - ipfd
     - VDD
     - Divide-by-2 flops, two PFDs, OR merge, inverter-AND network with t_d;
       drawn in Magic (section 4.7)
   * - Plain PFD
     - pfd_plain
     - VDD
     - Conventional PFD of the same flops, for the comparison bench only
   * - Level shifter
     - lvlshift
     - VDD, VCC
     - 1.2 V to VCC for BAND, TRIM and PRESET
   * - Charge pump
     - cp
     - VCC, VDD
     - Self-biased pump with 3-bit static trim, placed twice: the main pump
       into C1 and the aux pump into VZ
   * - Loop filter
     - loop_filter
     - VCC
     - C1, C2 and the VZ resistor, preset switches to VMID
   * - Output buffer
     - outbuf
     - VCC
     - CML buffer into 150 fF per side

3. Ports
========

The analog top level ``surlock`` (``spice/surlock.sp``) has the ports in the
following table. Logic levels are 1.2 V CMOS.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VCC
     - supply
     - 3.3 V +-5 %
   * - VDD
     - supply
     - 1.2 V +-5 %
   * - VSS
     - ground
     - Common ground
   * - REF
     - input
     - 100 MHz reference
   * - ENABLE
     - input
     - Low holds every flop of the PFD in reset, high runs the loop
   * - PRESET
     - input
     - High holds VCTRL and VZ at VMID
   * - BAND0 to BAND3
     - input
     - Band code, static
   * - NSEL0, NSEL1
     - input
     - Ratio: 0 for 24, 1 for 28, 2 for 32
   * - TRIM0 to TRIM2
     - input
     - Pump trim, static, code 4 nominal
   * - OUTP, OUTN
     - output
     - 2.4 to 3.2 GHz CML into 150 fF per side
   * - FB
     - output
     - Feedback clock, 100 MHz, for the control logic's counters

4. Block results
================

The figures in this section come from each block's own bench on the schematic,
run with
``signoff sim`` at the three corners of the specification: tt (1.2 V, 3.3 V,
27 C), ss (1.14 V, 3.135 V, 125 C, slow passives and bipolars) and ff (1.26 V,
3.465 V, -40 C, fast passives and bipolars). No mismatch samples and no
extracted layout were run for them. The MOS junction areas and perimeters are
those that the kit's device wrapper computes from each width before layout
(diffusion lengths of 0.34 um at the ends and 0.38 um between fingers), and
each schematic carries its estimated wire loads as kit wire capacitors.

4.1 Ring oscillator
-------------------

Each stage steers 0.6 to 0.8 mA at 2.8 GHz through a pair and a tail of two
npn13G2 emitters into 80 um sg13_hv PMOS loads with 1.25 kOhm shunts, a size
set by the ring's noise (section 5.1). The ring is loaded by the first
divider, which drives the second, and by the output buffer into 150 fF per
side. The following table gives bench ``vco`` (schematic). The tuning range,
overlap and power come from the whole CI run of fc32da3, and the band, VCTRL,
Kvco and VMID at 2.8 GHz from bench ``model``'s ring fits in the same run. The
tail reference and pump reference rows were read before the ring bias took
its band cascodes, VZ feed-forward and bank feed (section 4.6, Design
failures, note 21.2) and before the stages were made twice as wide, and were
not read again.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lowest frequency, band 0 at 0.8 V (GHz)
     - 1.562
     - 1.375
     - 1.828
   * - Highest frequency, band 15 at VCC - 0.9 V (GHz)
     - 4.433
     - 3.773
     - 5.418
   * - Smallest overlap of adjacent bands (%)
     - 12.3
     - 8.9
     - 15.5
   * - Band and VCTRL for 2.8 GHz
     - 5, 1.539 V
     - 9, 1.314 V
     - 1, 1.778 V
   * - Kvco at 2.8 GHz (MHz/V)
     - 467
     - 323
     - 769
   * - Ring and bias power, band 7 at 1.6 V (mW)
     - 15.2
     - 13.7
     - 17.4
   * - Tail reference current at 2.8 GHz (mA)
     - 0.53
     - 0.62
     - 0.46
   * - Tail reference degeneration at 2.8 GHz (V)
     - 0.84
     - 1.11
     - 0.65
   * - Pump reference IBM = IBA at 2.8 GHz (uA)
     - 51.5
     - 59.8
     - 45.4
   * - VMID (V)
     - 1.595
     - 1.506
     - 1.679
   * - Replica loop time constant after a VZ step, bands 0, 7 and 15 (ns)
     - 0.46 to 0.76
     - 0.96 to 1.44
     - 0.37 to 0.65

Kvco is above the plan's 300 MHz/V at tt, and Icp Kvco at N = 28 moves from
-18 % (ss) to +44 % (ff) of its typical value (bench ``model``'s fits in the
same run), outside the +-25 % budget at ff. In earlier runs, before the
stages were made twice as wide, the fine range near 3.2 GHz at ss was 13.3 to
13.8 %, just under the 14 % goal, and with the band held at 2.8 GHz (tt)
VCTRL moved 0.25 V from -40 to 125 C and 2 mV over VCC +-5 %. These are
open items of the ring.

4.2 Feedback dividers
---------------------

The chain must divide correctly up to the highest frequency that the ring can
reach with VCTRL and VZ past the control window, 6.366 GHz at ff (bench
``chain`` below), with 10 % of margin. The dividers therefore need 7.00 GHz,
and the converter and the counter 1.75 GHz (the ring's top over four, with
the margin). The sweeps of benches ``cml2cmos`` and ``tspc`` below were set
for an earlier reach of 5.731 GHz and stop at 1.58 GHz, just under the
present reach over four (1.59 GHz), so the margin of the converter and the
counter rests on bench ``chain``, which divides exactly at 1.4 times the
reach at every corner. The flow's FB clock is the ring's top over 24,
265 MHz.

The following table gives benches ``cml_div2``, ``cml2cmos`` and ``tspc`` on
the schematic, run with ``signoff sim signoff/surlock.toml`` at tt, ss and ff
at 0defae4. Bench ``cml_div2`` drives the first divider through 400 Ohm
per side with 25 % edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Dividers correct at 1.0, 2.4, 3.2, 4.0 and 4.5 GHz input
     - yes
     - yes
     - yes
   * - Highest divider input frequency searched, divides (GHz)
     - 10
     - 10
     - 10
   * - Power per CML divider (mW)
     - 3.47
     - 2.84
     - 4.28
   * - Converter duty cycle, 300 MHz to 1.58 GHz (%)
     - 49.00 to 49.91
     - 48.96 to 49.80
     - 49.85 to 50.06
   * - Converter duty cycle at 1.58 GHz (%)
     - 49.00
     - 49.18
     - 49.85
   * - Converter power at 800 MHz (mW)
     - 0.22
     - 0.19
     - 0.29
   * - Counter ratios at 300 MHz, 700 MHz, 1.2 GHz and 1.58 GHz
     - 6, 7, 8
     - 6, 7, 8
     - 6, 7, 8
   * - Counter CK to FB delay at 700 MHz (ps)
     - 177
     - 244
     - 133
   * - Counter power at 700 MHz (mW)
     - 0.06 to 0.07
     - 0.05 to 0.06
     - 0.06 to 0.08
   * - CPU of the run, cml_div2, cml2cmos, tspc (s)
     - 43, 76, 110
     - 44, 67, 101
     - 51, 65, 107

The dividers' 10 GHz is the top of bench ``cml_div2``'s own sweep, and the
counter's 2 GHz is the top of bench ``tspc``'s, at which only the ratio of 7
is run. Both are lower bounds and not measured maxima. The rows
``divider_top`` and ``counter_top`` are met at every corner, and so are
``converter_duty_low`` and ``converter_duty_high`` (45 to 55 %) over the
sweep that now ends at 1.58 GHz. The converter keeps its design, since the lowest duty cycle of the
sweep is 48.96 % (ss, 1.2 GHz).

Bench ``chain`` (schematic) runs the ring in band 15 with the IP's own pumps
held UP at trim code 7 into the loop filter, so VCTRL and VZ rest where the
pumps can drive them, through both dividers, the converter and the counter,
with FB loaded by the PFD's input flop and 20 fF. It runs once at N = 24 and
once at N = 32, side by side, and counts 20 FB periods after two. After the
count the N = 24 run draws 50 uA from each ring output for ten periods, and
the shift of their common mode gives the outputs' resistance. The chain
alone is then driven through that resistance from a clipped sine of the
ring's swing, common mode and crossing slope, with the output buffer on the
same nets, at 1.1 and 1.4 times the ring's frequency and at both ratios, 50
steps a cycle. Its count and probe windows allow the ring to run 10 %
slower than over its first periods, since at ss the ring at its reach slows
by about 8 % as VZ settles (Design failures, note 26.5). The following table
gives the whole CI run of fc32da3 (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - VCTRL with the main pump held UP (V)
     - 3.295
     - 3.128
     - 3.461
   * - VZ above VMID with the aux pump held UP (V)
     - 1.167
     - 1.011
     - 1.203
   * - Ring frequency at the reach (GHz)
     - 5.148
     - 4.214
     - 6.366
   * - Count error over 20 FB periods, N = 24 and 32 (ring cycles)
     - 0, 0
     - 0, 0
     - 0, 0
   * - Converter duty cycle, period by period (%)
     - 49.59 to 50.37
     - 49.65 to 50.20
     - 50.36 to 50.76
   * - Ring output swing, single-ended peak to peak (V)
     - 0.153
     - 0.135
     - 0.156
   * - Ring output common mode (V)
     - 3.152
     - 2.988
     - 3.316
   * - Ring output resistance (Ohm)
     - 222
     - 235
     - 210
   * - Reach ratio
     - 1.4 (7.207 GHz, the top of the sweep)
     - 1.4 (5.899 GHz, the top of the sweep)
     - 1.4 (8.913 GHz, the top of the sweep)
   * - CPU of the ring runs at N = 24 and 32, of the sweep (s)
     - 435, 532, 433
     - 386, 479, 420
     - 507, 638, 533

The ring's outputs swing only 135 to 156 mV at the reach and are close to a
sine (crossing slope 0.86 to 0.94 times a sine's), so the source takes a
plain sine. The ring stages of twice the width reach 6.366 GHz at ff, against
5.871 GHz before, and halve the outputs' resistance. The chain divides
exactly up to the sweep's 8.913 GHz there, where the converter and counter
see 2.23 GHz, and the FB clock of the routed logic's constraints follows the
reach (3.770 ns, section 6.5). The bench took 23.4, 21.4 and 28.0
CPU-minutes at tt, ss and ff in that run, with up to 18 processes on eight
cores (section 10). Section 4.9 gives the chain at the crossings, from an
earlier bench and ring.

4.3 Interleaved PFD
-------------------

The following table gives bench ``pfd``, with each output loaded by 20 fF, on
the schematic with its estimated wire loads (2 fF on each of six nets, from
the whole CI run of the previous revision) and on the extracted drawing
(section 4.7, from the whole CI run of this revision). The drawing is
3004.9 um2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - ss, schematic
     - ss, extracted
     - ff, schematic
     - ff, extracted
   * - t_d (ps)
     - 96.9
     - 136.3
     - 134.5
     - 194.1
     - 67.6
     - 93.5
   * - Reset pulse at lock (ps)
     - 485
     - 595
     - 683
     - 862
     - 347
     - 422
   * - UP - DN slope near lock (ideal 2)
     - 2.35
     - 1.98
     - 2.33
     - 1.98
     - 2.55
     - 2.10
   * - Offset between the rising and falling halves at lock, magnitude (ps)
     - 0.015
     - 0.103
     - 0.018
     - 0.126
     - 0.003
     - 0.057
   * - REF to UP delay (ps)
     - 641
     - 825
     - 895
     - 1170
     - 460
     - 579
   * - REF to UP delay of the rising half minus the falling half (ps)
     -
     - -60.1
     -
     - -95.2
     -
     - -46.4
   * - Largest skew of UPB against UP (ps)
     -
     - 11.4
     -
     - 15.1
     -
     - 7.2
   * - Power at 100 MHz (mW)
     - 0.10
     - 0.14
     - 0.09
     - 0.12
     - 0.12
     - 0.15
   * - Wiring capacitance (fF)
     - 12
     - 450.7
     - 12
     - 450.7
     - 12
     - 450.7

The narrower of UP and DN loses width in each gate, so on the schematic the
gain near lock is 17 to 28 % above the plan's 2, and it falls to 1 (the error
plus t_d) once the narrower pulse vanishes at 35 ps (tt), 55 ps (ss) or 25 ps
(ff). The extracted wiring slows every gate: t_d and the REF to UP delay grow
by 26 to 44 %, and with the wider t_d the gain near lock comes to 1.98 to
2.10. The transfer stays monotonic with no flat region. The falling half is
clocked through an inverter and its 15 fF of wiring, so its pulses come 46
to 95 ps after those of the rising half, a delay common to its REF and FB
paths that leaves the offset between the halves at 0.06 to 0.13 ps. The
skew of UPB against UP was 5.4 ps at tt on the schematic (in the runs made
while the drawing was matched). All six flops are held in reset while ENABLE
is low. In the release case FB leads REF by 3 ns, RSTN falls at 14 ns while
the falling-edge half holds DN (1.20, 1.14 and 1.26 V as RSTN crosses half
supply at tt, ss and ff), and FB returns 15 ns behind REF after the release.
Both halves start cleared and DN stays low (row ``pfd_release_dn``, 0 ps at
every corner on the extracted drawing). The DN time is printed only when DN
was above half supply as RSTN fell, so a run in which DN never rose gives no
figure and fails the row. Until this revision RSTN fell at 13 ns, only
0.22 ns after DN rose at ss (Design failures, note 15.10).

4.4 Output buffer and level shifter
-----------------------------------

The following table gives benches ``outbuf`` and ``lvlshift`` (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Output swing at 3.2 GHz into 150 fF, single-ended (mV)
     - 381
     - 342
     - 414
   * - Output buffer power at 2.8 GHz (mW)
     - 6.66
     - 5.47
     - 8.09
   * - Level shifter delay with its 20 fF wire, rise and fall (ns)
     - 0.38, 0.94
     - 0.63, 1.44
     - 0.24, 0.65
   * - Level shifter static current (nA)
     - 0.05
     - 0.46
     - 0.05

4.5 Charge pumps and loop filter
--------------------------------

The following table gives bench ``pump`` (schematic). The pumps are driven by
kit inverters with real edges, mirror the IBM and IBA lines of a ring bias
loaded by three stages, at band 8 and trim code 4, and VCTRL and VZ are held
by sources through 10 Ohm, so a period's charge is read from their currents.
The window runs from 0.8 V to VCC - 0.9 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Main pump current at the window centre, UP and DN (uA)
     - 55.4, 55.4
     - 52.4, 52.5
     - 61.5, 61.5
   * - Pump current over its reference IB
     - 1.009
     - 1.014
     - 1.011
   * - UP over DN mismatch at the low end, centre and top (%)
     - 0.40, -0.05, -0.61
     - 0.45, -0.17, -1.01
     - 0.69, 0.01, -0.66
   * - Pump current over the window, following IB (uA)
     - 49 to 62
     - 48 to 57
     - 53 to 70
   * - Pump current at trim codes 0 and 7 (uA)
     - 28.3, 75.4
     - 26.4, 70.3
     - 31.7, 83.6
   * - Aux pump current at the centre (uA)
     - 55.3
     - 52.4
     - 61.4
   * - Narrowest pulse within 5 % of its full charge, UP and DN (ps)
     - 66, 56
     - 74, 75
     - 72, 53
   * - Static phase error with UP and DN both 120 ps, low end, centre, top (ps)
     - 5.4, 0.9, -1.1
     - 5.9, -0.3, -1.8
     - 7.5, 2.0, -1.2
   * - Preset settling of VCTRL from 0 V (ns)
     - 224
     - 347
     - 154
   * - Net current into VCTRL with the pumps off, keep-alive residue (nA)
     - 3.2
     - 3.4
     - 4.7
   * - Shift of the lock point by that current (ps)
     - 0.58
     - 0.65
     - 0.76
   * - Pump and filter supply current from VCC (uA)
     - 403
     - 381
     - 448

Each pump keeps about 0.55 uA flowing in its UP mirror and takes the copy back
from its output with a twin sink, so the mirror never idles below threshold
(Design failures, note 7.6). The narrowest full-charge pulse is below the
detector's t_d at every corner (97 ps tt, 135 ps ss, 68 ps ff), so at lock both
pumps deliver their full pulse. The static phase error of this table comes from
the pumps alone, driven by kit inverters with set pulse widths. The
specification's static phase error rows are judged with bench ``detector``
(section 4.8).

Bench ``detector`` (section 4.8) also sweeps the phase error from -60 to
+60 ps in 5 ps steps at the lock point, one reference period a step, the two
halves taking the steps in turn. In the whole CI run of fc32da3 the net
charge rises at every step at tt, ss and ff, with no flat step (row
``deadzone_flat_steps``). In the runs made while the bench was reworked the
smallest step was 1.93, 1.48 and 1.54 times the flat threshold at tt, ss and
ff. Section 4.8 gives the curve at each corner and the cause of its
changes of slope. This sweep replaces the separate dead-zone bench of earlier
revisions, which swept the same detector, pumps and ring bias in band 8.

4.6 Ring bias start-up and replica loop
---------------------------------------

The reference of vco_bias starts by a current comparison. A quarter copy of the
supply-referenced unit (4 uA) sinks against a copy of the PTAT unit (16 uA),
and while the reference runs below 4 uA the comparison turns on a PMOS that
feeds the PTAT core, so the core has no zero-current solution. Once it runs the
PMOS is off and the reference is the same as without the start-up. No deck
hints a node of the bias. Bench ``powerup`` loads vco_bias with the three ring
stages, both pumps and the loop filter, ramps VCC and VDD from zero together,
VCC first and VDD first, each in 1 us and in 100 us, and reads the reference
current 6 us after the last ramp. It also meters IBM into the pumps and
prints the time after both supplies are in range from which IBM stays within
1 % of its final value. A first CAL must wait 2.0 us after both supplies are
in range, the largest of those times at tt, ss and ff rounded up (1.98 us at
ss, supplies ramped in 1 us, whole CI run of fc32da3). Bench ``replica``
steps VZ by 0.2 V through 100 Ohm in bands 0, 7 and 15 of the loaded ring and
fits the time constant of the ring frequency. The following table gives both benches in the whole CI
run of fc32da3 (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Smallest reference current after the six power-ups (% of nominal)
     - 95.9
     - 97.1
     - 95.0
     - at least 90
   * - IBM within 1 % of its final value, time after both supplies are in
       range, largest of the six power-ups (us)
     - 1.50
     - 1.98
     - 1.09
     -
   * - Replica time constant, bands 0, 7 and 15 (ns)
     - 0.76, 0.46, 0.56
     - 1.15, 0.96, 1.44
     - 0.65, 0.37, 0.38
     - at most 1.6
   * - Largest overshoot of the ring frequency after the step (% of the step)
     - 0.9
     - 2.6
     - 1.3
     -

The replica loop alone, whose gain follows the load PMOS's mobility and the
amplifier's threshold about five times from ss to ff, settled in 1.45 to
1.98 ns at tt and 2.55 to 3.79 ns at ss (Design failures, note 12.5). Two
changes bring it within 1.6 ns. The band bank's switches now work as cascodes
off VBT, with their gates at a copy of a switch at the same current density,
so VBT no longer carries the capacitance of every selected unit. VZ is also
fed forward to VPL, VBT and the VZ input's diode node through three MIM
capacitors, driven by an inverting stage whose triode PMOS load makes the step
follow the PMOS mobility and by an npn follower. The step then reaches the
loads at once and the replica loop only trims the rest (notes 12.6 to 12.8).
Since the stages were made twice as wide, their six load gates set VPL's
dominant pole, and the MIM capacitor that did so before was taken out, which
brought the slowest band at ss from 2.16 to 1.44 ns (notes 26.2 to 26.4). The
frequency now overshoots the step by 2.6 % at most, against 19.5 % at ff
before. IBM is within 1 % at the end of every 100 us ramp. After a 1 us
ramp it settles at the same time after VCC's ramp whichever supply comes
first, so the case with VCC first reads 1 us less. The power-up bench
drives the band, trim and preset controls at their reset levels through
1 kOhm, because with the level shifters powering up as well three of the twelve
runs at ss and ff stopped with a time step too small (Design failures, note
12.3), so the level shifters' own power-up is not covered.

4.7 Drawn interleaved PFD
-------------------------

The interleaved PFD is the one drawn block. ``layout/ipfd.tcl`` draws it in
Magic from the kit's standard cells, read from the kit's GDS, and twenty
single transistors from the kit's device procedures, and places every wire,
cut and label itself (``layout/README.md`` gives the floor plan). Two
standard-cell rows share their VDD rail. The upper row holds the divide-by-2
flops at the centre with the falling-edge PFD mirrored on one side and the
rising-edge PFD on the other, and the lower row holds the OR merge and the
inverter-AND network, the UP side mirrored against the DN side. Each net has
one Metal3 track in the channel beside its row.

.. figure:: plots/layout_ipfd.png
   :width: 100%

   The drawn interleaved PFD, from ``make layout`` of this revision
   (``build/layout/ipfd.gds``, drawn by ``layout/render.py``).

The drawing, built by ``make layout``, is 3004.9 um2 with 450.7 fF of
extracted wiring capacitance. Wiring between the halves and between UP and
DN is matched by mirroring, by VSS shields beside every clock, half output
and crossing, and by track lengths set against the extracted capacitance:
at ss UP minus DN moves by about 12 ps for each femtofarad of difference
between a matched pair (Design failures, notes 15.4 to 15.8). The first
drawing with matched capacitances still gave 3.1 ps between the halves and
2.8 ps of UP against DN at ss, from coupling to nets that switch the other
way; the shields, fill cells between the flops and a twist of the inverted
t_d legs removed it.

In the whole CI run of fc32da3 ``signoff run signoff/ipfd.toml`` found
no DRC error in the kit's KLayout deck (density and antenna rules not run) and an
LVS match of the flattened extraction against ``xschem/ipfd.sch`` with
netgen. Its planted fault is caught by LVS (section 9). Every bench of
``signoff/surlock.toml`` and the closed loop simulate the extracted netlist
(capacitance only), since ipfd has its layout key there.

``signoff/ipfd.toml`` holds the drawing checks and one row on the block
alone. Its bench ``pfd`` runs the release case above on the extracted PFD at
tt, ss and ff (``benches/ipfd_release.sp``, which shares its fixture with
bench ``pfd`` of ``signoff/surlock.toml``), about 25 CPU-seconds a corner. The
phase sweep of both PFDs and the detector jitter run in
``signoff/surlock.toml`` only.

4.8 Static phase error, spurs and detector jitter
-------------------------------------------------

Bench ``detector`` runs the extracted PFD, both pumps, the loop filter and the
ring with its bias in one ngspice session, so that a mismatch sample's single
draw serves the ring and the detector. The ring is loaded by the output
buffer and the first divider; the rest of the chain moved the ring by 11 ppm
at tt and is left out. Ring runs at VMID find the band nearest 2.8 GHz.
The search starts from the band where the corner locked in earlier runs
(tt 5, ss 9, ff 1), always asks that band's neighbour towards the target,
and steps on until two bands bracket it, so the start saves runs but does
not set the answer. One more run in that band gives the lock point, and
Kvco and df/dI as a secant from VMID. VCTRL's change is converted to charge
by C1 as the corner's capacitor models give it, read by an AC run at 10 MHz
on a spare loop filter of the same deck. During the detector's
periods a current out of RINGP of 1.5 stage tails, from the largest summed
tail of the bench's own ring runs, holds the ring switched, so that the
stages carry their DC tail current as in the earlier static load, and the
bench checks that RINGN - RINGP stays above 0.1 V (``ring_held_v``). REF and
FB come through 200 Ohm into kit buffers with 80 ps edges. At a corner the
sweep of section 4.5 comes first. A bracketing search on FB's offset, from
the sweep's zero at a corner and from one locked cycle in a sample, then
finds the offset at which VCTRL ends the cycle where it began (the net
main-pump charge is zero). The phase error at the IP's REF and FB ports there
is the static phase error, FB late positive. One more locked cycle gives the
ripple of the stages' summed tail current, and a ripple of amplitude dI_k at
offset f_k gives a sideband of 20 log10(df/dI dI_k / (2 f_k)) dBc. The
deck uses the default solver, since KLU lost its first operating point at ss
(Design failures, note 26.5). The following table gives the whole CI run of
fc32da3 (schematic with the extracted PFD).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Band of 2.8 GHz, and the neighbour that brackets it
     - 5, 4
     - 9, 8
     - 1, 2
     -
   * - Band and neighbour from 2.8 GHz at VMID (%)
     - +0.93, -4.37
     - +2.19, -2.30
     - -2.68, +4.57
     -
   * - C1 at the corner (pF)
     - 39.99
     - 43.99
     - 36.00
     -
   * - Kvco at the lock point (MHz/V)
     - 466.8
     - 321.6
     - 761.4
     -
   * - df/dI of the stages' summed tail current (MHz/mA)
     - 1152
     - 951
     - 1602
     -
   * - Hold current out of RINGP (mA)
     - 1.02
     - 1.23
     - 0.90
     -
   * - Static phase error, untrimmed, FB late positive (ps)
     - -0.99
     - -1.14
     - -1.21
     - magnitude at most 60
   * - Spur at 50 MHz offset (dBc)
     - -75.8
     - -73.0
     - -74.6
     - at most -35 (stretch -40)
   * - Spur at 100 MHz offset (dBc)
     - -47.6
     - -47.4
     - -46.3
     - at most -35 (stretch -40)
   * - Flat steps of the -60 to +60 ps sweep
     - 0
     - 0
     - 0
     - 0 (project)
   * - CPU of the bench (s)
     - 564
     - 622
     - 530
     -

Over the ten mismatch samples at tt of the same run the static phase error
lies between -10.6 and +4.6 ps, the spur at 50 MHz between -68.9 and
-46.8 dBc and the spur at 100 MHz between -48.1 and -46.8 dBc, so the worst
samples keep 49.4 ps, 11.8 dB and 11.8 dB from the specification's limits. A
sample cost 208 to 317 CPU-s. The
ripple is nearly all VZ's. The aux pump kicks VZ at every compared edge, and
the two V-to-I inputs are the same size, so VZ carries about 98 % of the
tail ripple at 100 MHz. At 50 MHz the ripple comes from unequal charges of
the two halves: without mismatch the drawn halves leave -73 to -76 dBc
(-88 to -107 dBc on the schematic of the PFD, in the runs made while the
bench was built), and the mismatch of the flops and pumps brings it to
-47 dBc at worst.

Near 2.8 GHz the bands step by 5.1 to 5.5, 4.3 to 4.6 and 7.4 % at tt, ss
and ff, and the chosen band is the nearer of the two in every case. With a fixed 40 pF
the sweep's charges would read 9 % low at ss and 11 % high at ff.

.. figure:: plots/charge_corners.png

   Net main pump charge per comparison against phase error, bench
   ``detector`` at tt, ss and ff from the whole CI run of fc32da3
   (schematic with the extracted PFD), one comparison a point, C1 of the
   corner.

The charge curve is not the straight line of twice the pump current that
t_d (136 ps at tt on the extracted PFD, wider than the sweep) should give.
At tt it rises 0.125 fC/ps within 10 ps of lock, 0.30 fC/ps from 20 to
30 ps and 0.11 fC/ps beyond. The cause is a fault of ipfd and is not mended
(Design failures, section 23). UP and DN follow the phase error, but the
complementary inputs UPB and DNB come from NOR gates whose output is cut off
before it reaches VDD, at 0.99 V at lock. Their runts shrink about twice as
fast as UP and DN, which gives the excess gain near lock, and the narrower
one is lost at 22 to 25 ps at tt. The pump on the narrower pulse then has
both steering gates high, its current divides between output and dump, and
the charge curve steps up. The same deck at ss and ff (bands 10 and 3 at
the lock points of the runs above) loses DNB between 30 and 40 ps at ss,
with DN still 155 ps wide, and between 10 and 20 ps at ff, where the sweeps
step at 30 to 40 ps and 10 to 20 ps. At ff DN itself vanishes between 40
and 50 ps (41 ps wide at 40 ps), which gives the second step, and beyond it
the slope falls to 0.071 fC/ps, about the UP pump alone. The loop's gain
therefore depends on the size of the phase error, and the model must carry
the measured curve (section 7).

The following table gives the widths at VDD/2 of one comparison of the
rising-edge half, from a short deck of bench ``detector``'s circuit at tt
(extracted PFD, band 6, VCTRL 1.691 V from the tt run of the table above,
FB held at each offset for five comparisons, third and fourth comparisons
read). Its net charges agree with the bench's sweep within 0.15 fC. A dash
marks a complementary input that never crosses VDD/2, with its lowest
voltage.

.. list-table::
   :header-rows: 1

   * - FB - REF (ps)
     - UP (ps)
     - DN (ps)
     - UPB low (ps)
     - DNB low (ps)
     - Net charge (fC)
   * - -40
     - 96.9
     - 179.3
     - \- (1.17 V)
     - 183.0
     - -6.48
   * - -25
     - 114.3
     - 163.2
     - \- (0.62 V)
     - 165.9
     - -3.97
   * - -20
     - 120.3
     - 157.9
     - 78.2
     - 159.7
     - -2.61
   * - -10
     - 129.2
     - 147.6
     - 112.9
     - 146.2
     - -1.14
   * - 0
     - 138.5
     - 137.7
     - 132.1
     - 130.6
     - 0.09
   * - +10
     - 148.3
     - 128.6
     - 147.4
     - 110.8
     - 1.34
   * - +20
     - 158.6
     - 119.6
     - 160.7
     - 72.9
     - 2.84
   * - +25
     - 163.9
     - 113.2
     - 166.9
     - \- (0.79 V)
     - 4.35
   * - +40
     - 179.9
     - 96.2
     - 183.8
     - \- (1.17 V)
     - 6.61

In the same deck the metered DN branch of the main pump delivers 45.7 uA
times the DN width at lock, 30 uA at +25 ps and 20 uA at +40 ps. The reset
pulse, the interleaving and the split between VCTRL and VZ play no part:
the reset pulse ends 450 ps after UP and DN, the two halves' charges agree
within 0.1 fC, and the aux pump's metered charge follows the main pump's
within 0.02 fC.

Bench ``pfdnoise`` runs the extracted interleaved PFD and, beside it, the
plain PFD of the same flops (its schematic, with estimated wire loads of
2 fF on the merged outputs), each driving its own pump core, on one 1.2 V
supply that carries 10 mV rms of seeded white noise cut at 500 MHz (a PWL
source written from numpy with a fixed seed; measured 10.01 mV rms, 99 % of
its power below 492 MHz). REF and FB come from kit buffers on a quiet
supply, with FB at zero offset, for 200 comparisons in two runs of 100 side
by side. The figure is the rms of UP width minus DN width, so it counts the
fixed offset between them with the scatter. The following table gives the
whole CI run of fc32da3 at ss, from ``signoff/surlock.toml``, the
only configuration that runs it.

.. list-table::
   :header-rows: 1

   * - Figure at ss
     - Interleaved (extracted)
     - Plain (schematic)
     - Limit
   * - Rms of UP minus DN over 200 comparisons (ps)
     - 0.739
     - 0.832
     - interleaved at most 3
   * - Mean UP minus DN (ps)
     - 0.725
     - 0.831
     -
   * - Standard deviation of UP minus DN (ps)
     - 0.142
     - 0.041
     -
   * - UP and DN width, mean (ps)
     - 196.6, 195.9
     - 137.0, 136.2
     -

The interleaved PFD's figure is 0.89 times the plain one's, and both are
set by the fixed offset of UP against DN rather than by the noise. The
scatter about the mean is 0.142 ps on the extracted interleaved PFD against
0.041 ps on the plain schematic: the two drawn halves still differ by a few
tenths of a picosecond, which alternates from one comparison to the next.
On the interleaved PFD's schematic, in the runs made while the bench was
built, the scatter was 0.025 ps against 0.038 ps for the plain one, and
0.012 ps for each with a quiet supply. The run cost 26.0 CPU-minutes at ss in
the whole CI run of fc32da3, about 8 CPU-seconds a comparison for both PFDs
and their pumps with up to 18 runnable processes on the eight cores (Design
failures, note 17.2).

4.9 Crossings
-------------

The three corners tie each process to one temperature and supply. The block
benches were also run once at seven crossings of the specification's ranges,
on the schematic, with ``make crossings CROSSINGS_JOBS=3
CROSSING_BENCHES="vco replica cml_div2 cml2cmos tspc chain pfd outbuf"`` at
0defae4 and ``make crossings CROSSING_BENCHES="pump lvlshift powerup"
CROSSINGS_JOBS=2`` at 01f5da0. Bench chain was run again at baabd33, after
its figures were given plain names (section 4.2), with ``make crossings
CROSSING_BENCHES="chain" CROSSINGS_JOBS=1`` twice side by side, each given
part of the crossings in ``CROSSING_CORNERS``. The PFD bench simulates the
drawn PFD's extracted netlist, as at the corners. The following table gives
the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD (V)
     - VCC (V)
     - Temperature (C)
     - Resistors and capacitors
     - Bipolars
   * - slow_cold
     - ss
     - 1.14
     - 3.135
     - -40
     - wcs
     - wcs
   * - fast_hot_low
     - ff
     - 1.14
     - 3.135
     - 125
     - bcs
     - bcs
   * - fast_devices_slow_passives
     - ff
     - 1.26
     - 3.465
     - -40
     - wcs
     - bcs
   * - slow_devices_fast_passives
     - ss
     - 1.14
     - 3.135
     - 125
     - bcs
     - wcs
   * - fast_bipolar_slow_mos
     - ss
     - 1.14
     - 3.135
     - -40
     - wcs
     - bcs
   * - slow_bipolar_fast_mos
     - ff
     - 1.26
     - 3.465
     - -40
     - bcs
     - wcs
   * - cold_low_vcc_ff
     - ff
     - 1.14
     - 3.135
     - -40
     - bcs
     - bcs

Each run is named by its crossing and bench (for example
``slow_cold-chain``). Benches vco, replica, cml_div2, cml2cmos, tspc, pfd
and outbuf were run at 0defae4, benches pump, lvlshift and powerup at
01f5da0, and bench chain at baabd33, each with no change under xschem, spice,
benches or signoff. The circuits under xschem and spice are the same at the
three commits and are those of this revision. Every chain figure of baabd33
is the same as in the runs of 0defae4. The generated table Crossing runs
holds every row and printed figure with each run's CPU. The following table
gives the results.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_devices_slow_passives
     - slow_devices_fast_passives
     - fast_bipolar_slow_mos
     - slow_bipolar_fast_mos
     - cold_low_vcc_ff
   * - Lowest frequency in the control window, band 0 (GHz)
     - 1.190
     - 1.825
     - 1.278
     - 1.689
     - 1.213
     - 1.714
     - 1.745
   * - Highest frequency in the control window, band 15 (GHz)
     - 3.490
     - 4.942
     - 3.875
     - 4.576
     - 3.690
     - 4.764
     - 4.976
   * - Smallest band overlap (%)
     - 13.1
     - 9.8
     - 15.2
     - 9.5
     - 13.7
     - 14.2
     - 13.3
   * - Replica time constant, largest (ns)
     - 0.57
     - 1.33
     - 0.42
     - 2.15
     - 0.54
     - 0.46
     - 0.55
   * - Replica tail node, band 15 (V)
     - 0.305
     - 0.837
     - 0.594
     - 0.797
     - 0.339
     - 0.550
     - 0.314
   * - M110 drain-source and saturation voltage, band 15 (V)
     - 0.184, 0.300
     - 0.661, 0.437
     - 0.433, 0.302
     - 0.633, 0.440
     - 0.214, 0.297
     - 0.393, 0.324
     - 0.187, 0.320
   * - Highest divider input frequency searched, divides (GHz)
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
   * - Converter duty cycle, 300 MHz to 1.58 GHz (%)
     - 46.7 to 50.4
     - 49.5 to 50.0
     - 49.5 to 50.2
     - 49.1 to 49.9
     - 48.2 to 50.3
     - 49.7 to 50.1
     - 49.1 to 50.1
   * - Counter top, all ratios to 1.58 GHz (GHz)
     - 1.58
     - 2.00
     - 2.00
     - 2.00
     - 1.58
     - 2.00
     - 2.00
   * - Chain: ring frequency at the reach (GHz)
     - 3.972
     - 5.430
     - 4.356
     - 4.991
     - 4.227
     - 5.304
     - 5.659
   * - Chain: count error (ring cycles)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Chain: reach ratio
     - 1.4
     - 1.4
     - 1.4
     - 1.4
     - 1.1
     - 1.4
     - 1.4
   * - PFD: DN time after a release (ps)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - PFD: t_d (ps)
     - 190
     - 116
     - 94
     - 194
     - 190
     - 94
     - 115
   * - Output swing at 3.2 GHz (mV)
     - 341
     - 375
     - 393
     - 361
     - 346
     - 406
     - 364
   * - Aux over main pump current
     - 0.999
     - 0.999
     - 0.999
     - 0.999
     - 0.999
     - 0.999
     - 0.999
   * - Narrowest full-charge pulse, UP and DN (ps)
     - 71, 71
     - 65, 57
     - 93, 71
     - 76, 89
     - 71, 71
     - 72, 53
     - 59, 56
   * - Level shifter delay, rising and falling (ns)
     - 0.48, 0.98
     - 0.39, 1.11
     - 0.25, 0.67
     - 0.61, 1.41
     - 0.48, 0.98
     - 0.24, 0.65
     - 0.28, 0.73
   * - Smallest reference current after the six power-ups (% of nominal)
     - 94.8
     - 97.4
     - 94.9
     - 97.1
     - 94.8
     - 95.0
     - 94.8
   * - CPU of the seven runs of 0defae4 (minutes)
     - 13.3
     - 12.6
     - 13.8
     - 13.2
     - 13.4
     - 14.0
     - 13.5
   * - CPU of the chain run of baabd33 (minutes)
     - 15.9
     - 12.1
     - 15.9
     - 12.4
     - 15.2
     - 15.0
     - 14.5
   * - CPU of the pump, lvlshift and powerup runs of 01f5da0 (minutes)
     - 3.2
     - 3.5
     - 3.4
     - 3.2
     - 3.0
     - 3.2
     - 3.9

Every row is met at every crossing but one. Bench ``replica`` misses
``replica_pole`` at slow_devices_fast_passives, with 2.149 ns in band 15
against at most 1.6 ns. Two more runs of that bench with one passive corner
changed at a time put the cause in the resistors (2.025 ns with bcs
resistors and wcs capacitors, 1.319 ns with wcs resistors and bcs
capacitors). The block is not mended yet (Design failures, note 18.1).

Bench ``powerup`` of this revision, which drives the band, trim and preset
controls through 1 kOhm ties (section 4.6), finished all six power-ups at
every crossing, and the reference reached 94.8 % of nominal or more. This
includes the three crossings with wcs resistors at -40 C (slow_cold,
fast_devices_slow_passives and fast_bipolar_slow_mos), where the runs of
b47bd8f, with the VDD-sense level shifters in place of the ties, stopped with
a time step too small in an npn13G2 of the ring bias (Design failures, note
18.3). The level shifters' own power-up is not covered at the crossings, as
at the corners. Against the runs of b47bd8f, the pump figures are the same
to within 0.001 ps, the level shifters' falling delay is 0.004 to 0.016 ns
shorter with the VDD sense taken out, and the reference current is the same
at the four crossings where those runs finished.

The divider chain divides by 24 with no count error at every crossing, with
the ring at the top of band 15 and VCTRL and VZ at their extremes. The
highest ring frequency of the crossings is 5.659 GHz (cold_low_vcc_ff),
below the chain's top given in section 4.2, which therefore stands. The
reach ratio is at least 1.4 everywhere except at fast_bipolar_slow_mos, where
the count is one cycle off at 1.4 times (5.92 GHz) and the reach is 1.1,
exactly the required margin. At slow_cold and fast_bipolar_slow_mos the
counter's bench fails at 2 GHz (ratio of 7) and passes every ratio at
1.58 GHz. The converter's lowest duty cycle is 46.7 % (slow_cold), inside
45 to 55 %. The dividers' 10 GHz and the counter's 2 GHz are the tops of
their benches' sweeps, so they are lower bounds.

The replica amplifier's tail runs out of headroom cold at low VCC, as the
design review expected. At -40 C and VCC 3.135 V the tail node in band 15 is
at 0.305 V with ss devices (slow_cold) and 0.314 V with ff devices
(cold_low_vcc_ff), leaving 0.184 and 0.187 V across M110 against a
saturation voltage of 0.300 and 0.320 V, so the tail device is in triode.
The replica time constant there is still 0.57 and 0.55 ns at most, within
its row, so the loop keeps working on a reduced tail current (Design
failures, note 18.2).

Self-heating is off in every npn13G2 of the ring, so ``make
crossings-junction`` first runs bench ``selfheat`` at ss, which works out
the junction rise of a ring stage in band 15 at the top of the control
window from its operating point and the thermal resistances of the
npn13G2 model card. The following table gives that run and bench ``vco`` at
ss with the temperature raised to 127.5 C (125 C and the largest rise,
rounded up to half a degree), both on the schematic at 0defae4 (runs
``ss-selfheat`` and ``ss_junction-vco``, 2.5 and 270.7 CPU-seconds).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Power in the stage's differential pair, in its tail (uW)
     - 214.6, 467.5
   * - Junction rise of the pair, of the tail (K)
     - 2.44, 2.45
   * - Lowest frequency in the control window at 127.5 C (GHz)
     - 1.269
   * - Highest frequency in the control window at 127.5 C (GHz)
     - 3.447
   * - Smallest band overlap at 127.5 C (%)
     - 9.61

The top of the range at the junction temperature is 3.447 GHz, the same to
four digits as the 125 C figure of section 4.1, so ``range_high`` keeps
7.7 % of margin over 3.2 GHz at ss.

The whole ``make crossings`` run of 0defae4 took 79 minutes of wall time and
213.2 CPU-minutes (user and system time of make and every child), with three
runs side by side and other work on the machine. It ends with an error because
of the missed row above. The run of pump, lvlshift and powerup at 01f5da0 took
12 minutes of wall time with two runs side by side, and its 21 runs took
23.5 CPU-minutes. It ended without an error. The two runs of bench chain at
baabd33 took 64 minutes of wall time together, and the seven chain runs took
101.0 CPU-minutes. Both ended without an error.

4.10 Held band over temperature and supply
------------------------------------------

The band found by the logic's search is held while temperature and supply
move, so the fine range must take up the search residue and the held band's
drift. Bench ``drift`` searches the band for 2.4, 2.8 and 3.2 GHz at one end
of the range, cold (-40 C, VCC 3.465 V, VDD 1.26 V) or hot (125 C, 3.135 V,
1.14 V), by the logic's rule (count over 64 reference cycles at VMID, bit 3
down, then b and b + 1 compared). It then holds that band at the other end
and finds the VCTRL that gives the target. The headroom is the held band's
frequency at the nearer end of the control window over the target, less one.
Row ``drift_hold`` (project) holds the least headroom of the six cases at
2 % or more, which is left for mismatch, the loop's excursion during
acquisition and supply ripple.

The bank feed is five PTAT units and three supply units into a diode of 16
units (Design failures, note 21.2). The PTAT share makes the band current rise
by about 30 % from cold to hot, which cancels most of the ring's slowing when
hot. The following table gives bench ``drift`` (schematic), run at one corner
at a time with ``signoff sim`` before and after that change, and the least
headroom and CPU of the whole CI run of fc32da3, on the stages of twice the
width.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Least headroom, first bank feed (%)
     - 5.359
     - 1.758
     - 1.535
     - 2
   * - Least headroom, second bank feed (%)
     - 8.340
     - 4.104
     - 8.204
     - 2
   * - Held band's change at VMID from cold to hot, second bank feed (%)
     - -3.1 to -0.2
     - -2.2 to +2.3
     - -4.0 to -2.6
     -
   * - Least headroom, stages of twice the width, fc32da3 (%)
     - 5.393
     - 5.623
     - 5.226
     - 2
   * - CPU of the bench, fc32da3 (s)
     - 140
     - 147
     - 167
     -

With the first bank feed the held band fell by 4.8 to 7.4 % from cold to hot,
and the worst cases were searched cold and held hot (N = 28 in band 9 at ss,
N = 32 in band 4 at ff, VCTRL 0.154 and 0.103 V below the top of the window).
The drift depends on the band (from -7.0 % in band 3 to -1.6 % in band 15 at
tt with the first feed), so no mix of units cancels it in every band. The
bench's deck is the ring with its level shifters, the output buffer and the
first divider as loads, on the default solver, since KLU lost the cold
search's operating point at ss (Design failures, note 26.5).
The CPU figures were taken beside other runs.

5. Closed loop
==============

Bench ``loop`` judges the closed loop at 2.8 GHz (N = 28) after a 200 ps phase
step. The whole surlock deck on transistors costs 39.8 CPU-seconds per
reference cycle at tt with nothing else running (ten cycles from power-up,
14 411 time points at the 7 ps step that 50 steps a cycle at 2.8 GHz need,
3.6 iterations a point), and 55 to 72 s beside other runs. A run long enough
to settle at ss (about 85 cycles) therefore exceeds 30 minutes at every corner,
and the bench uses the two-run form of the plan at every corner. The runs are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 50 14 20

   * - Run
     - Blocks
     - Length
     - Figures
   * - Ring search
     - Ring with its divider chain: a binary search over five or six bands at
       VMID, the VCTRL that gives 2.8 GHz, then the VCTRL and VZ gains and the
       replica pole of that band (ring law)
     - short runs
     - band, Kvco, VZ gain
   * - Transistor run
     - The whole top level on transistors, started at the ring search's VCTRL
       with ENABLE low until 117, 125 or 107 ns (tt, ss, ff), while the ring
       and its bias come to rest;
       REF then runs at the ring's rest frequency over 28 and is placed 200 ps
       ahead of the compared FB edge, timed from the counter clock, and ENABLE
       is released
     - 10 cycles
     - count error, correction sign, power, counter delay
   * - Settling run
     - ipfd, pump_core and vco_bias with three vco_stage loads on transistors;
       FB from the Verilog-A phase integrator with the ring law, turning at
       FB's rate, through 200 Ohm and a kit buffer; started at its own locked
       point
     - 100 cycles
     - lock error, settling, count over the last 50 cycles
   * - Model run
     - The behavioural loop fitted at the corner (pumps and a six-phase
       detector sweep in the locked band, and the filter, from the same
       script, and the transistor run's counter delay), same band and step
     - 100 cycles
     - agreement with both runs

REF comes from a pulse source through 200 Ohm and a kit buffer with 80 ps
edges, OUTP and OUTN each drive 150 fF, and no bias node is hinted. The
transistor run, the settling run and the model's block fits go on side by
side. The lock error is the largest FB - REF offset over the last ten cycles
of the settling run.

The settling figure (``settle_ps``) is read over the last 50 cycles of the
settling run. A straight line is fitted by least squares to FB - REF there,
and the offsets are averaged in pairs of consecutive cycles. Each pair is one
locked cycle of both PFD halves, the rising half's comparison and the falling
half's after it, counted from the first REF edge after the release, which is
the rising half's because both divide-by-2 flops leave reset together. The
figure is the larger of two magnitudes: the line's change over ten cycles
(``settle_line_ps``), which reads how far the offset still creeps, and the
largest departure of a pair's mean from the line (``settle_ringing_ps``),
which reads a loop that keeps ringing. A sustained 40 ps ring with a period
of 8, 12.5, 20 or 25 cycles reads 37.5 to 40.9 ps, where the line alone reads
0.77 to 1.56 ps. A static offset reads zero, and a +-1 ps alternation of the
two halves 0.06 ps. The run is refused when the first FB edge after the
release is not the one compared with the first REF edge, since the halves
would then start out of step.

The offset to the nearest REF edge cannot show a whole cycle slipped, so the
settling run also counts FB edges against REF edges over the same 50 cycles,
from half a period before the first to half a period after the last
(``settling_count_error``, project row ``lock_settled_count``). An
earlier figure, the difference of two ten-cycle maxima, jumped by whole
picoseconds when the offset crossed zero inside a window, and read 0.03 and
1.08 ps at ss for the same commit on two machines (Design failures, note
14.5).

The agreement is the larger of the model's largest difference from the
settling run over its 100 cycles and from the transistor run over its ten
cycles, as a share of the step. The model takes the counter's delay from its
clock to FB as measured in the transistor run before the release, from the
FB edges after the ring has come to rest (``counter_delay_ps``).

The correction sign is 1 only when VCTRL moves the right way over the
transistor run's first three comparisons by at least half of what the pumps
fitted in the same bench should move, and FB's offset after the ten cycles
is below the 200 ps step. The expected move is (I_main / C1) sum w(e_k) over
those comparisons, where e_k is FB's offset at each and w(e) = 2e inside
+-t_d and e + t_d sign(e) beyond it, the UP minus DN time of section 4.3.
The sign is 0 when the move is too small or the offset has not shrunk, and
-1 when VCTRL moves the wrong way, so a loop with its pumps dead fails the
row. The transistor run also prints REF's frequency and the ring's drift
before the release, FB's phase gain a cycle against that REF, which is zero
for a ring at rest. The following table gives bench ``loop`` in the whole CI
run of fc32da3 (schematic with the extracted PFD, and model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Band
     - 5
     - 9
     - 1
     -
   * - Kvco and VZ gain of that band (MHz/V)
     - 466.2, 466.5
     - 319.5, 323.4
     - 758.4, 769.1
     -
   * - Replica pole of that band (ns)
     - 0.53
     - 0.90
     - 0.64
     -
   * - Lock error, settling run (ps)
     - 3.42
     - 3.31
     - 2.47
     - 60
   * - Settling figure, the larger of the two below (ps)
     - 1.00
     - 0.60
     - 0.91
     - 2 (project)
   * - Change of the fitted line over ten cycles (ps)
     - 1.00
     - 0.55
     - 0.91
     -
   * - Largest departure of a pair's mean from the line (ps)
     - 0.57
     - 0.60
     - 0.70
     -
   * - Feedback count error over the last 50 cycles, settling run
     - 0
     - 0
     - 0
     - 0 (project)
   * - Counter clock to FB before the release, transistor run (ps)
     - 172.8
     - 242.3
     - 126.9
     -
   * - REF after the release, at the rested ring's frequency over 28 (MHz)
     - 100.026
     - 100.034
     - 99.885
     -
   * - Ring's drift before the release (ps a cycle)
     - -0.51
     - -0.58
     - -0.82
     -
   * - Feedback count error, transistor run
     - 0
     - 0
     - 0
     - 0
   * - VCTRL move over the first three comparisons, and the pumps' expected move (mV)
     - 1.097, 1.152
     - 1.359, 1.421
     - 0.952, 0.956
     -
   * - Correction sign, transistor run (1 when VCTRL moves to reduce the step)
     - 1
     - 1
     - 1
     - 1
   * - Power from VCC and VDD, transistor run (mW)
     - 29.05
     - 27.20
     - 32.35
     - 45 at tt
   * - Model against the settling run (%)
     - 8.30
     - 2.72
     - 5.37
     -
   * - Model against the transistor run (%)
     - 9.39
     - 6.29
     - 6.75
     -
   * - Agreement, the larger of the two (%)
     - 9.39
     - 6.29
     - 6.75
     - 20
   * - CPU of the transistor run per reference cycle (s)
     - 38.08
     - 37.30
     - 47.88
     -
   * - CPU of the settling run per reference cycle (s)
     - 4.53
     - 4.55
     - 4.51
     -
   * - CPU of the whole bench (minutes)
     - 28.7
     - 29.5
     - 32.1
     -

The model follows both runs within 9.4 % of the step at every corner, the
most at tt against the transistor run. At ss it read 14.2 % against the
transistor run with the stages of half the width (a1b0748), and the cause of
its fall to 6.3 % was not examined. The model's pump currents and
detector are fitted in the locked band. The ten-cycle transistor run
holds ENABLE low while the ring and its bias come to rest after the operating
point (time constant 15 to 25 ns), and the hold of each corner ends when the
ring's creep is below 0.3 MHz. REF then runs at the rested ring's frequency
over 28, within 0.13 % of 100 MHz, so the step starts from the run's own
locked point (Design failures, notes 13.7 to 13.9). The Verilog-A models are
compiled for a generic CPU, and the transistor run's deck uses the default
solver, since KLU lost its operating point at ff (note 14.6).

.. figure:: plots/lock_tt.png

   FB - REF after the 200 ps step in the three runs of bench ``loop`` at tt:
   the settling run and the transistor run (schematic with the extracted PFD)
   and the model fitted at tt, from the whole CI run of fc32da3.

.. figure:: plots/deadzone_tt.png

   Net pump charge per comparison against phase error, bench ``detector`` at
   tt (schematic with the extracted PFD), from the whole CI run of fc32da3.
   The interleaved PFD drives both pumps, which are loaded by
   the ring bias, and the charge is read on C1, one comparison a point.

.. figure:: plots/tuning_tt.png

   Ring tuning over the 16 bands and the control window, bench ``vco`` at tt
   (schematic), from the whole CI run of fc32da3.

5.1 Random jitter
-----------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the random jitter is an estimate from simulated sensitivities
and device noise, never from the jitter of a noiseless run. Bench ``jitter``
finds the 2.8 GHz band at the corner and takes the ring's impulse sensitivity
function from 24 charge kicks of 0.2 fC into both outputs of the second stage
in one transient (trap, 210 steps a cycle), each at its own phase. Eight
kicks of twice the charge agree with the fitted ISF within 0.9 to 2.7 % of
its rms, so the phase shift is linear. One stage is then frozen at 16 points
of the cycle, its inputs and outputs held at the transient's values, and
.noise there gives the noise current at both outputs (sparse solver). The
kit's npn13G2 is a subcircuit of the transistor and two resistors, so every
noise vector of one device is summed in power, and the bench stops unless
the devices add up to each output's total noise. The
ISF weights the white part and its mean the flicker part. The ring bias's
noise reaches every stage together through VBT and VPL and is converted to
frequency by the ring's gains on those lines.

The pumps' .noise (both pumps biased by the ring bias at the lock point)
gives the current noise into VCTRL and VZ, the switched part weighted by the
share of the period that UP and DN are on. The PFD, the dividers, the
converter and the counter give edge jitter as node noise over the edge's
slope, referred to the reference edge. Every source is shaped by the loop
fitted in the same bench (the ring's gains and replica pole in the band,
the pump currents and filter, and the detector's near-lock slope from a
three-point charge sweep), which gives 4.23, 3.96 and 5.48 MHz of bandwidth
at N = 28 at tt, ss and ff. The reference floor of -150 dBc/Hz is an
assumption of the estimate.

The following table gives the jitter of each source, integrated from 10 kHz
to 50 MHz at 2.8 GHz, in ps rms (schematic with the extracted PFD), from the
whole CI run of fc32da3.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - Ring stages (thermal and flicker)
     - 5.500
     - 6.610
     - 4.657
   * - Ring bias core (PTAT core, supply unit)
     - 1.915
     - 2.376
     - 1.399
   * - Replica and swing reference
     - 2.881
     - 3.608
     - 2.978
   * - Band bank and its feed
     - 2.154
     - 2.622
     - 1.580
   * - V-to-I inputs
     - 1.507
     - 1.299
     - 1.844
   * - Shared tail reference
     - 0.688
     - 0.651
     - 0.788
   * - Main pump
     - 0.161
     - 0.171
     - 0.156
   * - Aux pump
     - 0.236
     - 0.235
     - 0.264
   * - VZ filter resistor and C2
     - 0.242
     - 0.209
     - 0.299
   * - VMID buffer, through VZ
     - 0.587
     - 0.505
     - 0.698
   * - PFD and its flops
     - 0.042
     - 0.066
     - 0.030
   * - Dividers, converter and counter
     - 0.067
     - 0.101
     - 0.045
   * - Reference, -150 dBc/Hz floor (assumed)
     - 0.173
     - 0.164
     - 0.197
   * - Total (limit 9, stretch 6)
     - 7.079
     - 8.471
     - 6.305
   * - L(1 MHz) of the free-running ring (dBc/Hz)
     - -77.8
     - -76.9
     - -77.5
   * - CPU of the bench (s)
     - 403
     - 451
     - 447

The limit of 9 ps is met at every corner, with 0.53 ps to spare at ss, and
the stretch goal of 6 ps is missed at every corner. The ring stages are the
largest source. In the kicked stage the pair Q1 and Q2 hold 15 to 17 % each
of the ring's phase noise at 1 MHz and 20 to 27 % each at 10 MHz, and the
loads M1 and M2 5 to 6 % and 8 to 9 %: the pair's noise is largest near
balance, where the stage's input stays for much of a cycle at 2.8 GHz. The
stages are sized for this noise: at a fixed swing and frequency the charge
at each node grows with the stage's width and current faster than the
noise does, and the stages of twice the earlier width brought the ring's
L(1 MHz) at ss from -75.3 to -76.9 dBc/Hz and the jitter at ss from 10.38 to
8.47 ps (Design failures, section 26). The bias sources were larger before the reference
lines were filtered (Design failures, notes 20.4 and 20.5): the swing
reference's vsw, the bank feed's diode node and the gate lines of the bank
feed's PTAT and supply units have corners of 0.46 to 2 MHz, which adds
10,400 um2 of MIM capacitance. The shared tail reference meets its budget
line of 1.5 ps. The CPU figures were taken in the CI run.

.. figure:: plots/phase_noise_tt.png

   Single-sideband phase noise of each source and the total at the output,
   closed loop, bench ``jitter`` at tt (estimate from the ISF and .noise,
   schematic with the extracted PFD), from the whole CI run of fc32da3.

6. Control logic
================

The control logic (``rtl/``, top module ``surlock_ctrl``) runs the band search,
releases the loop, detects lock and its loss, watches the reference and holds
the register block. The sequencer runs on REF, the feedback counter on FB, and
the APB registers with the reference watchdog on PCLK, so the bus answers
while REF is stopped. The search, lock rules and crossings are described in
``rtl/README.md``, and the cases of the self-checking bench in ``tb/README.md``.

6.1 Ports
---------

The ports of ``surlock_ctrl`` are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - REF
     - input
     - 100 MHz reference, clock of the sequencer
   * - FB
     - input
     - Feedback from the counter, up to 214 MHz during the search
   * - PCLK, PRESETN
     - input
     - Bus clock (25 to 100 MHz) and its asynchronous reset, which also resets
       the REF and FB domains through reset synchronisers
   * - PSEL, PENABLE, PWRITE, PADDR[3:0], PWDATA[15:0]
     - input
     - APB access, word addresses
   * - PRDATA[15:0], PREADY, PSLVERR
     - output
     - Read data, ready (always high), error response
   * - LOCK
     - output
     - High while LOCKED. Low at once on a CAL write and on a write that
       changes ENABLE, MANUAL, the ratio or the manual band, until the REF
       domain has echoed it. Low on REF_LOST until the REF domain echoes a
       CAL or a settings change made after the stop. After LOST it stays low
       until the next CAL or enable
   * - ENABLE, PRESET
     - output
     - Loop running, preset switches closed (complements, from one edge)
   * - BAND[3:0], NSEL[1:0], TRIM[2:0]
     - output
     - Band (8 after reset), ratio and pump trim to the analog top level.
       NSEL, TRIM and a manual band change only while the loop is disabled
       or on the first cycle of a search, so BAND never moves under a
       running loop

6.2 Registers
-------------

The registers are listed in the following table. Bits not listed read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0
     - CTRL
     - 0 ENABLE, 1 CAL (write 1 starts the band search, reads 1 until the
       loop is released), 2 MANUAL (use BAND as written)
   * - 1
     - DIVIDE
     - 1:0 NSEL, 0 for 24, 1 for 28, 2 for 32; 3 is refused with PSLVERR.
       Applied by the next CAL or enable
   * - 2
     - BAND
     - 3:0 written band in manual mode, band in use on read. A written band
       is applied by the next CAL or enable
   * - 3
     - TRIM
     - 2:0 PUMP_TRIM, 4 after reset. Applied by the next CAL or enable, and
       a write leaves LOCK alone
   * - 4
     - STATUS
     - 0 LOCKED (at the written settings, as echoed by the REF domain),
       1 CAL_DONE, 2 CAL_FAIL, 3 LOST (sticky, write 1 to clear; holds LOCKED
       low until the next CAL or enable), 4 REF_LOST (sticky, write 1 to
       clear; holds LOCKED low until the next echo), 5 PENDING (a written
       DIVIDE, TRIM or manual BAND not yet applied)
   * - 5
     - COUNT
     - 7:0 feedback count of the band chosen by the last search

LOCKED is set when four consecutive windows of W = 64 reference cycles sum to
4W +-1. From that window on a signed slip count adds each window's count minus
W, and LOST is set and LOCKED cleared when the count leaves +-2 or a sum of
four windows leaves 4W +-2, so a slipping loop is flagged within three slips
however slowly it slips. LOCKED is allowed only while the applied ratio and
manual band equal the registers. A CAL at any moment, in a settling step too,
restarts the search from its first settling cycle with the newest settings,
and a CAL written before the previous one is acknowledged is held until it
is. PRESETN reaches the PCLK flops through a reset synchroniser.

A write that changes ENABLE, MANUAL, the ratio or the manual band flips a
settings identifier that crosses to the REF domain with the settings of that
moment, and the REF domain echoes it on the edge at which it acts on them,
clearing its lock flag there. The identifier flips again only after the echo,
and a write that clears ENABLE waits for a flip that carries it, so ENABLE
written 0 then 1 always disables the loop and enables it again, which applies
a waiting TRIM without CAL. LOCKED and LOCK stay low from the write until the
echo. After REF_LOST they stay low until the next echo of a CAL or a settings
change, because the REF domain keeps its lock flag while REF is stopped, and
a write of 1 to REF_LOST does not end this. LOST crosses as a level that the
next search clears, and STATUS.LOST is set on its rise only while the status
is not masked by a CAL, so a loss of the old lock is never read after a new
CAL.

The C bring-up code (``sw/``) writes the ratio, sets CAL and polls STATUS
against a bound of 250 us, longer than the logic's own time-out of 256
windows. It returns success only after LOCKED has held for 16 windows without
LOST, returns an error for CAL_FAIL, LOST, REF_LOST or the time-out, and
disables the loop on every error path. After REF_LOST the next call waits for
REF to run again before it writes CAL. A loop that slips once per 1,024
cycles takes 32 to 48 windows to show LOST, longer than the hold, so an
application must still watch LOST after a successful bring-up.

6.3 Verification
----------------

Bench ``logic`` lints the logic with Verilator and Icarus, where any warning
is a failure, and runs the self-checking testbench and the reset test in
Icarus. The testbench closes the logic's loops around a behavioural loop in
SystemVerilog with a table of 16 bands. Its 46 cases (listed in
``tb/README.md``) cover lock at each ratio, relock from 2.4 to 3.2 GHz,
targets outside every band, just below a band edge and between bands, loss of
lock, a loop slipping once per 256 and once per 1,024 cycles after lock and
its relock judged by the bring-up rule, a phase swing of 3.6 cycles that only
the four-window sums flag, the reference removed during a bus access and for
3 us while locked, PCLK at 25, 50 and 100 MHz with REF 200 ppm off for
100,000 cycles, a poll right after CAL, 72 CALs timed against a loss, and
every mode change a user can make: DIVIDE during a search, during acquisition
and rewritten while locked, TRIM and MANUAL written while locked, CAL inside a
settling step at each ratio, DIVIDE, CAL, DIVIDE, CAL within 200 ns, and CTRL
written 0 then 1 at the shortest APB spacing and with gaps, with and without
REF, at PCLK 25, 50 and 100 MHz. On every edge the bench checks that LOCK is
never high with PRESET high, without a reference, or within four windows of
the loop's restart. The results are given in the following table (RTL
simulation, no process corner, ``make logic`` at d959956, 18 s of CPU).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Failed checks (``logic.failures``)
     - 0
     - 0
   * - Cases run (``logic.cases``)
     - 46
     - at least 6
   * - Outputs unknown after reset (``logic.unknown_outputs``)
     - 0
     - 0

Each rule of the settings and LOST crossings, and the rules of the lock
detector that no case caught before, has a planted fault that takes it out
(section 9). ``make logic-rules`` runs the bench on a copy with each applied,
and every one fails at least one case. ``tb/README.md`` names the cases. In
a sign-off run the twelve logic faults cost one ``make -s logic`` each, about
3.8 CPU-minutes in all by the CPU of ``make logic-rules`` at d959956.

6.4 Routed logic
----------------

Bench ``flow`` (``make flow``, described in ``flow/README.md``) takes the
logic through the stock OpenROAD flow scripts on the platform ihp-sg13g2, from
synthesis to the routed and filled layout. Timing is repaired at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a derate of 0.95 early
and 1.05 late on cells and nets and a hold margin of 0.1 ns. REF and PCLK are
constrained at 100 MHz and FB at 265 MHz (section 4.2). The layout is then
timed with its extracted parasitics at both corners and checked for routing
DRC, antenna and Liberty's slew, capacitance and fanout limits. The following
table gives the whole CI run of fc32da3, with FB constrained at 3.770 ns for
the reach of 6.366 GHz. The flow took 8.1 CPU-minutes and 10.6 minutes of
wall time in that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Limit
   * - Worst setup slack, recovery and crossing bounds included
       (``flow.setup_slack_ns``, ns)
     - 1.573
     - 2.892
     - at least 0
   * - Worst hold slack, removal included (``flow.hold_slack_ns``, ns)
     - 0.258
     - 0.107
     - at least 0
   * - Routing DRC markers, antenna nets, slew, capacitance and fanout
       violations (``flow.violations``)
     - 0, 0, 0
     -
     - 0 in all

The figures of the layout are given in the following table, from the same
run except the breakdowns of cells and power, which come from the run of
68bee5d on the earlier FB constraint (32,705 um2, 1,914 cells, 3.795 mW).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cell area without fill (um2)
     - 32,703, 44 % of the 74,463 um2 core
   * - Cells without fill
     - 1,915; at 68bee5d 1,914: 285 flip-flops, 95 clock buffers, 21 clock inverters, 170
       repair buffers, 71 inverters and 1,272 other gates
   * - Die
     - 309.3 um by 309.3 um, with the power ring
   * - Power at typical, 1.2 V and 25 C (mW)
     - 3.893; at 68bee5d 3.795: 1.969 in flip-flops, 1.539 in the clock trees, 0.288 in the
       gates

The worst setup path at the slow corner runs from PADDR through the read
multiplexer to PRDATA, with 3 ns outside the block at each end. The worst
hold slack is that of a synchroniser's second flop at the fast corner, which
the hold margin of the repair sets. Power is computed with every clock at its
constrained rate, so FB runs at 265 MHz instead of its 100 MHz in lock, and
with the data inputs making 0.1 transitions a clock period, propagated
through the logic. It is an upper estimate. The flow's LVS is not run.

6.5 Crossing constraints
------------------------

The three clocks are asynchronous groups with their paths kept, and every
path from one clock to another is bounded to one period of the destination
clock, from the source flop and without clock latency, with no hold check. A
handshake word is loaded with its request toggle and taken two destination
edges after the first edge that samples the toggle, so it has at least two
destination periods and the bound leaves one to spare. For a synchroniser
the bound limits the delay that it adds. The crossings of the logic and
their constraints are listed in the following table. In the run of 68bee5d
the worst crossing path reported has 3.643 ns of slack (the window count's
acknowledge, slow corner).

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Scheme
     - Constraint
   * - PRESETN release
     - PRESETN
     - PCLK, REF, FB
     - Reset synchroniser in each domain
     - PRESETN to the synchronisers within 3.770 ns (one FB period), no hold
       check. Each synchroniser's output is timed for recovery and removal
       in its own domain
   * - Settings word
     - PCLK
     - REF
     - Toggle handshake
     - Word and request within 10 ns (REF), acknowledge within 10 ns (PCLK
       at 100 MHz)
   * - Status word
     - REF
     - PCLK
     - Toggle handshake
     - Word and request within 10 ns (PCLK at 100 MHz), acknowledge within
       10 ns (REF)
   * - Window mark
     - REF
     - FB
     - Two-flop synchroniser of a toggle
     - 3.770 ns (FB)
   * - Window count
     - FB
     - REF
     - Toggle handshake started by each mark
     - Word and request within 10 ns (REF), acknowledge within 3.770 ns (FB)
   * - Watchdog toggle
     - REF
     - PCLK
     - Two-flop synchroniser
     - 10 ns (PCLK at 100 MHz)

7. Behavioural model
====================

The behavioural loop (``model/``, run by ``model/behaviour.py``) is an
ngspice deck of the whole loop. The oscillator and the pumps with their filter
are Verilog-A modules compiled by OpenVAF, with the ring's phase integrated as a
quadrature pair at a quarter of the ring frequency in place of the two CML
dividers. The counter and the interleaved PFD are XSPICE parts with every
delay given, the control logic runs from ``rtl/`` through d_cosim (Verilator),
and the C bring-up code of ``sw/`` is the bus master through a second d_cosim
instance. Bench ``model`` fits the model at each corner to block runs made in
the same script: the ring's frequency, VCTRL gain and VZ gain by band, the
replica time constant from a VZ step, both pump currents by band, the net
charge of the interleaved PFD and pumps from -60 to +60 ps, the detector's
delay, the counter's CK to FB delay from a short counter run, and C1, C2 and
Rz from the cells. The band table holds only the bands that the search walks
for N = 24, 28 and 32 (10, 10 and 8 bands at tt, ss and ff), taking both ways
where a band lies within 1.5 counts of W, and the bands not measured are
filled linearly in the band code (within 0.8 % of the full table at tt). The
pump currents are fitted in the three lock bands and band 8. KLU is used in
the fit decks, which gave the same figures as the default solver at tt. Bandwidth and peaking come from the
loop's linear transfer (``model/loop.py``) with these parameters, each ratio in
the band where it locks at that corner.

7.1 Fitted parameters
---------------------

The following table gives the fitted parameters at 2.8 GHz (N = 28), from
bench ``model`` in the whole CI run of fc32da3 (model fitted to the
schematic with the extracted PFD).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - Band, VCTRL for 2.8 GHz (V)
     - 5, 1.539
     - 9, 1.314
     - 1, 1.778
   * - VCTRL and VZ gain (MHz/V)
     - 467
     - 323
     - 769
   * - Main and aux pump current (uA)
     - 46.9
     - 55.7
     - 40.9
   * - Detector gain near lock, t_d (ps)
     - 2.41, 142
     - 2.45, 199
     - 2.41, 100
   * - REF to UP delay (ns)
     - 0.81
     - 1.15
     - 0.57
   * - Counter CK to FB delay (ps)
     - 176
     - 244
     - 134
   * - Replica time constant, slowest band fitted (ns)
     - 0.67
     - 1.07
     - 0.73
   * - C1 (pF), C2 (pF), Rz (kOhm)
     - 40.0, 0.756, 10.0
     - 44.0, 0.832, 11.2
     - 36.0, 0.681, 8.93

7.2 Loop dynamics
-----------------

The following table gives the closed-loop bandwidth and peaking for each ratio
(model, from the linear transfer on the fitted parameters, whole CI run of
fc32da3). The specification allows 3 to 7 MHz and at most 1.5 dB.

.. list-table::
   :header-rows: 1

   * - Ratio (band at tt, ss, ff)
     - tt
     - ss
     - ff
   * - N = 24 (2, 5, 0): bandwidth (MHz), peaking (dB)
     - 4.55, 0.77
     - 3.92, 0.74
     - 6.37, 0.72
   * - N = 28 (5, 9, 1)
     - 4.17, 0.81
     - 3.98, 0.73
     - 5.48, 0.80
   * - N = 32 (8, 12, 3)
     - 3.96, 0.84
     - 3.86, 0.74
     - 4.85, 0.87

The phase margin is 71.1 to 72.5 degrees, and the VZ pole sits 5.9 to 7.4
times above the crossover. Icp Kvco at N = 28 is 21.9 uA GHz/V at tt, 18.0 at
ss and 31.5 at ff, -18 % to +44 % of typical. The ring stages of twice the
width raised Kvco at ff by 19 % (band 1 against band 3 before), so N = 24 at
ff now reads 6.37 MHz, 0.63 MHz inside the 7 MHz limit.

7.3 Model runs
--------------

The following table gives the runs of the behavioural loop with the fitted
parameters of each corner (model), from bench ``model`` in the whole CI run of
fc32da3.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Net charge against phase error, largest miss of the transistor sweep (%)
     - 3.78
     - 4.94
     - 3.78
     - 10
   * - Response to a 20 ps step against the linear transfer, largest miss
       over N = 24, 28, 32 (%)
     - 1.70 (N = 32)
     - 7.88 (N = 28)
     - 3.86 (N = 28)
     - 10
   * - Ratios at which the C bring-up code reached lock
     - 3
     - 3
     - 3
     - 3
   * - Time from reset to LOCKED at N = 24, 28, 32 (us)
     - 6.69 each
     - 6.69 each
     - 7.57, 6.69, 6.69
     -
   * - Time to the bring-up code's success, after 16 windows of LOCKED (us)
     - 17.31 each
     - 17.31 each
     - 18.19, 17.31, 17.31
     -
   * - CAL written right after ENABLE at another ratio: ratios locked
     - 3
     - 3
     - 3
     -
   * - Released with the PFD halves in antiphase: left the state, LOCK high
     - no, yes
     - no, yes
     - no, yes
     - pending
   * - REF removed: REF_LOST returned by the bring-up code, after (us)
     - yes, 1.35
     - yes, 1.35
     - yes, 1.35
     - reported
   * - Ratio beyond every band: CAL_FAIL returned
     - yes
     - yes
     - yes
     - reported
   * - Relock from 2.4 to 3.2 GHz, band search included (us)
     - 6.50
     - 6.50
     - 6.50
     - 10

The relock time is set by the logic rather than by the loop. The band search
takes four steps of about 91 reference cycles (3.6 us), and LOCKED follows
once four consecutive windows of 64 cycles sum to 4W +-1. The relock figure is
the later of LOCKED and the time from which the phase error stays within
30 ps. Each search now begins with a one-cycle load of the written
settings, which adds 20 ns against the previous revision. The bring-up code
returns success only after LOCKED has held for 16 windows (10.24 us), so the
model runs with the bus master end when its program returns rather than at a
fixed length. A CAL written right after ENABLE, with DIVIDE changed just
before, reaches lock at the new ratio at every ratio and corner. A loop
released with FB's divide-by-2 flop set, so that the two halves compare edges
half a reference period apart, stayed in that state with LOCK high for the
rest of its 10 us run at every corner (Design failures, note 10.11). The IP
cannot enter it from a normal release, since all six flops leave reset
together, but the lock detector cannot see it, and the case stands in
``signoff/pending`` as ``model_antiphase``.

In the whole CI run of fc32da3 bench ``model`` cost 24.6 to 25.4
CPU-minutes a corner: fits 12.5 to 13.4 (the detector sweep 6.9 to 7.3 of
them) and model runs about 12, so the bench is over its line of 15
CPU-minutes a corner (section 10).

The run has the logic with the settings identifier and LOST as a level
(d959956).

7.4 Model against transistors
-----------------------------

Bench ``loop`` fits the model at its own corner and runs it on the 200 ps
step of the transistor runs, in the band where they lock (section 5), with
the pump currents and the six-phase detector sweep fitted in that band. The
model follows the 100-cycle settling run within 2.72 to 8.30 % of the step
and the ten-cycle transistor run within 6.29 to 9.39 % (whole CI run of
fc32da3), against the specification's 20 %. The loop bench's model takes the
counter's delay from the transistor run of the same corner, 126.9 to
242.3 ps.

7.5 Drift over temperature and supply
-------------------------------------

Bench ``model`` also reads the ring's band frequencies at VMID at both ends
of the temperature and supply range, cold (-40 C, VDD 1.26 V, VCC 3.465 V)
and hot (125 C, VDD 1.14 V, VCC 3.135 V), in one ngspice session of the ring
deck (``model/README.md`` gives the method). The VCTRL and VZ gains, the pump
currents and VMID stay the corner's, and the pumps' window is held at the
narrower end's margins about VMID. In each drift case the C bring-up code
calibrates at 3.2 GHz on one end's table, LOCK rises, and the oscillator's
drift input moves every band to the other end's table from 8.5 to 11.5 us.
The bus master runs the bring-up again after a LOST error. The following
table gives the cases at each corner (model), from bench ``model`` in the
whole CI run of fc32da3.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Calibrated cold, drifted hot: band, VCTRL at the end (V), margin to
       the window (V)
     - 7, 1.818, 0.499
     - 12, 1.427, 0.627
     - 3, 1.964, 0.432
     -
   * - Calibrated hot, drifted cold: band, VCTRL at the end (V), margin to
       the window (V)
     - 8, 1.344, 0.463
     - 12, 1.436, 0.636
     - 4, 1.541, 0.579
     -
   * - Both cases held lock without LOST (``drift_handled``)
     - 1
     - 1
     - 1
     - 1
   * - CPU of the two cases, and of the band tables' session (s)
     - 101.7, 77.9
     - 103.3, 94.6
     - 103.4, 89.0
     -

No case railed or lost lock, so the recalibration after LOST did not run at
any corner. The tightest case is ff calibrated cold, which leaves VCTRL
0.432 V inside the window. A hand run at tt on the stages of half the
width, with the hot table set to 0.82 of the cold one, beyond the
ring's drift, and the ramp then from 7.5 to 10.5 us, was lost 4.3 us after
the ramp started at three slips, the bring-up returned LOST, and the second
bring-up locked in band 14. With 0.90 of the cold table, VCTRL ended 58 mV
above the window's top while LOCK held on VZ without LOST, which the cases
count as held and print as railed. The 2.8 GHz cases are not run,
since two more would take the cases past 2 CPU-minutes a corner. The CPU
figures were taken in the CI run, with up to 18 runnable processes on eight
cores.

8. Open items
=============

Every row of the specification that is not met yet, and every part not built
yet, is listed with its reason in ``signoff/pending``. The rows of the closed
loop, the model, the detector, the drawn PFD, the jitter estimate, the held
band and the logic, with its OpenROAD flow, that have their benches are met.
The jitter's stretch goal of 6 ps is missed at every corner (7.08, 8.47 and
6.30 ps at tt, ss and ff), where the ring stages' pair gives the largest
share (section 5.1). The whole CI run takes 67 minutes and 457.0
CPU-minutes, over its budget of 50 minutes and 400 CPU-minutes (section 10).
Not built: the supply-order protection, the like-for-like comparison of
the two PFDs, a row on t_d's margin over the pump's narrowest pulse, the
PFD's antiphase flag, the mend of the PFD's complementary outputs, whose
loss sets the detector's gain step (section 4.8), the measured detector
curve in the model with a circuit fault on a model row (built on a branch
and not merged, Design failures, note 25.1), and decks that take their
operating point at full supplies (design review, rows 44 to 60).
The model's antiphase case is run and stands open, since the state is kept
with LOCK high (section 7.3). The crossings of section 4.9 leave the replica
time constant missed at slow_devices_fast_passives and the replica
amplifier's tail in triode cold at low VCC.

A supply-order protection was built and taken out again. Each pump and each
level shifter carried a VDD sense on sg13_hv devices, powered from VCC, that
clamped NREF to VSS and held the shifters in the logic's reset state while
VDD was low. Bench ``powerup`` with the real shifters met its rows at tt, ss
and ff, but no operating point was found with VDD off (bench ``vddoff``), and
in the whole CI run of 9265992 bench ``loop`` found no operating point of the
top level at tt, ss and ff, with every row of the other benches met. The
circuits were therefore taken out, and Design failures, notes 19.1 to 19.9
record the attempts.

Two more designs shared one VDD-valid detector (a ratioed sg13_hv inverter
with no feedback) among the pumps and shifters. Holding the shifters in
band 8 stopped bench ``loop`` at ss and ff, and holding them high stopped
bench ``powerup`` as five shifters flipped while VDD rose. With the detector
clamping NREF alone, bench ``vddoff`` held every sg13_lv device within 1.5 V
at tt, ss and ff and at the seven crossings (1.450 V at most), and bench
``loop`` met its rows. A replica amplifier with a PTAT and overdrive-shaped
tail met ``replica_pole`` at every crossing (1.331 ns at most). The whole CI
run of 1d1989c then found that benches ``detector`` and ``model`` lose their
operating point on that ring bias, so both changes were taken out again
(Design failures, notes 18.4 to 18.9 and 19.10 to 19.17). The designs are
kept in the history (merges ee37d3c and d4a4673, commit 6dfd8a9).

9. Planted faults
=================

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of
the project, and the row given must fail on the copy. The following table
lists them.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that catches it
   * - ``lock_bound_wide``
     - LOCKED is set on four windows summing to 4W +-2 instead of 4W +-1, the
       loss bound
     - ``logic_bench`` (6 failed checks in the whole CI run of fc32da3, in
       the two cases of a loop slipping 2.1 and 2.5 cycles in 256, which read
       as locked)
   * - ``settings_not_held`` and ten more logic faults
     - Each takes out one rule of the settings and LOST crossings or of the
       lock detector (``tb/README.md``, section 3)
     - ``logic_bench`` (2 to 69 failed checks each in the whole CI run of
       fc32da3: ``loss_sum_removed`` 2, ``settings_flag_kept`` 3,
       ``cal_again_dropped`` 5, ``ref_lost_hold_on_write`` 6,
       ``lost_as_toggle`` 7, ``settings_disable_merged`` 8,
       ``settings_word_live`` 14, ``lost_under_mask`` 15,
       ``settings_not_held`` 43, ``settings_flip_unechoed`` 44 and
       ``slip_not_cleared`` 69)
   * - ``aux_bias_double``
     - The aux pump's bias copy in vco_bias drawn as two units, so IBA is twice
       IBM and the proportional path doubles
     - ``pump_aux_ratio`` (1.94 to 2.00 at tt, ss and ff on the copy in the
       whole CI run of fc32da3, against 0.9 to 1.1). Its effect on
       ``bandwidth`` is not checked, since a rerun of bench ``model`` costs
       about 75 CPU-minutes over the corners (``model_circuit_fault`` in
       ``signoff/pending``)
   * - ``ipfd_outputs_swapped`` (in ``signoff/ipfd.toml``)
     - Ports UP and UPB of the drawn PFD labelled on each other's driver, so
       the drawn block steers the pump the wrong way round on its UP side
     - ``lvs`` (the two nets wired differently, in the whole CI run)
   * - ``counter_select_swap``
     - The AND leg of the counter's modulus decode takes NSEL0 where NSEL1
       belongs, so NSEL = 1 stops dividing by 7 and NSEL = 2 divides by 7
     - ``counter_top`` (0.3 GHz at tt, ss and ff on the copy in the whole CI
       run of fc32da3, against at least 1.58 GHz)

10. Sign-off run time
=====================

The last whole CI run, of fc32da3 (``bash .ci/run`` on a fresh clone with an
empty HOME, on eight cores, nothing else running), passed with SIGNOFF PASS
for ``signoff/surlock.toml`` (46 of 46 rows and 14 of 14 planted faults) and
for ``signoff/ipfd.toml``. It took 67 minutes and 457.0 CPU-minutes (user and
system time of .ci/run and every child it waited for, as .ci/run prints
them), over both the budget of 400 CPU-minutes and 50 minutes of wall time
and the specification's aim of 30 minutes. The spec check of
``signoff/surlock.toml`` took 59 minutes and the planted faults 7 minutes.
signoff starts the benches in the order of the configuration, so benches
``loop``, ``detector``, ``pfdnoise``, ``jitter``, ``drift`` and ``model``
start first, and bench ``chain``, which started last, set the end of the
spec check, as in the run of a37ebc9 (52 minutes and 357.7 CPU-minutes).

Against that run, benches ``detector``, ``chain``, ``loop`` and ``model``
each gained 15 to 20 CPU-minutes. Bench ``detector`` now runs on the default
solver in place of KLU, bench ``chain`` has longer windows and a ring at a
higher reach, and every transistor deck carries the stages of twice the
width. The shares of these changes and of the higher load (up to 18 runnable
processes on the eight cores, against 15) were not separated, since no bench
was timed on a quiet machine. Bench ``detector`` has since started its
band search from the new lock bands (5, 9 and 1), which saves one ring run
at tt and two at ss with the same figures (``signoff sim`` at tt and ss,
schematic with the extracted PFD); no whole CI run was made with it. The
cuts left are to start bench ``chain`` first and those of the plan
(architecture, section 5.7).

The following table gives the CPU of each part from the run's own figures
(``cpu_bench_s`` of each command bench, summed over its corners and samples)
against its line of the budget (architecture, section 5.7). The remainder is
the difference between the whole run and the parts listed, since the deck
benches print no CPU figure of their own.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU (minutes)
     - Budget (minutes)
   * - Bench ``loop``, tt, ss, ff
     - 28.7, 29.5, 32.1, 90.3 in all
     - 75
   * - Bench ``detector``, tt, ss, ff and ten mismatch samples at tt, with the
       dead-zone sweep at the corners
     - 9.4, 10.4, 8.8 and 3.5 to 5.3 a sample, 70.7 in all
     - 45
   * - Bench ``pfdnoise`` at ss
     - 26.0
     - 25
   * - Bench ``model``, tt, ss, ff
     - 24.7, 25.4, 24.6, 74.7 in all
     - 45
   * - Bench ``jitter``, tt, ss, ff
     - 6.7, 7.5, 7.5, 21.7 in all
     - 15
   * - Bench ``drift``, tt, ss, ff
     - 2.3, 2.5, 2.8, 7.6 in all
     - in the block benches
   * - Bench ``chain``, tt, ss, ff
     - 23.4, 21.4, 28.0, 72.8 in all
     - in the block benches
   * - Remainder: build, layout, tests, block benches, benches ``logic`` and
       ``flow``, ``signoff/ipfd.toml``, the 14 planted faults (429 s of wall
       time) and signoff's own work
     - 93.2
     - 5 (build), 45 (block benches), 11 (logic and flow), 10 (faults)
   * - Whole run
     - 457.0
     - 400

Benches ``loop``, ``detector``, ``model`` and ``jitter`` are over their lines,
and bench ``chain`` alone takes more than the block benches' line. The
planted fault ``aux_bias_double`` is caught by bench ``pump``, so no fault
reruns bench ``model``. The CPU figures of one bench differ by up to a
factor of 1.8 between a quiet machine and a CI run.
