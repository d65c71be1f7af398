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
     - Divide-by-2 flops, two PFDs, OR merge, inverter-AND network with t_d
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

The ring is loaded by the first divider, which drives the second, and by the
output buffer into 150 fF per side. The following table gives bench ``vco``
(schematic). The tuning range and overlap come from the whole CI run of this
revision and the power from ``signoff sim`` runs of the same circuit. The
other rows were read before the ring bias took its band cascodes and VZ
feed-forward (section 4.6), which moved the gains at 2.8 GHz by 0.3 % at most.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lowest frequency, band 0 at 0.8 V (GHz)
     - 1.474
     - 1.268
     - 1.754
   * - Highest frequency, band 15 at VCC - 0.9 V (GHz)
     - 4.125
     - 3.447
     - 5.114
   * - Smallest overlap of adjacent bands (%)
     - 12.6
     - 9.7
     - 15.1
   * - Band and VCTRL for 2.8 GHz
     - 7, 1.506 V
     - 11, 1.53 V
     - 3, 1.55 V
   * - Kvco at 2.8 GHz (MHz/V)
     - 402
     - 299
     - 614
   * - Ring and bias power, band 7 at 1.6 V (mW)
     - 10.5
     - 9.2
     - 12.4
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
   * - Replica loop time constant after a VZ step (ns)
     - 0.31 to 0.52
     - 0.68 to 1.29
     - 0.24 to 0.45

Kvco is above the plan's 300 MHz/V at tt, and Icp Kvco moves from -14 % (ss) to
+35 % (ff) of its typical value, outside the +-25 % budget at ff. The fine range near
3.2 GHz at ss is 13.3 to 13.8 %, just under the 14 % goal. With the band held
at 2.8 GHz (tt), VCTRL moves 0.25 V from -40 to 125 C and 2 mV over VCC
+-5 %. These are open items of the ring.

4.2 Feedback dividers
---------------------

The following table gives benches ``cml_div2``, ``cml2cmos`` and ``tspc``
(schematic). The divider chain bench drives the first divider through 400 Ohm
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
   * - Converter duty cycle, 300 MHz to 1.2 GHz (%)
     - 49.3 to 49.9
     - 49.0 to 49.8
     - 49.9 to 50.1
   * - Converter power at 800 MHz (mW)
     - 0.22
     - 0.19
     - 0.29
   * - Counter ratios at 300 MHz, 700 MHz and 1.2 GHz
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
     - 0.07 to 0.08

At the slow-cold crossing (ss at -40 C, 1.14 V) the converter gives runt pulses
for about 15 ns at 1.2 GHz before it settles at 32 % duty, and the counter
miscounts during the runts. This case is open.

4.3 Interleaved PFD
-------------------

The following table gives bench ``pfd`` (schematic), with each output loaded by
20 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - t_d (ps)
     - 96.9
     - 134.5
     - 67.6
   * - Reset pulse at lock (ps)
     - 485
     - 683
     - 347
   * - UP - DN slope near lock (ideal 2)
     - 2.35
     - 2.33
     - 2.55
   * - Lock offset between the rising and falling halves (ps)
     - 0.015
     - 0.018
     - 0.003
   * - REF to UP delay (ps)
     - 641
     - 895
     - 460
   * - Power at 100 MHz (mW)
     - 0.10
     - 0.09
     - 0.12

The narrower of UP and DN loses width in each gate, so the gain near lock is
17 to 28 % above the plan's 2, and it falls to 1 (the error plus t_d) once the
narrower pulse vanishes at 35 ps (tt), 55 ps (ss) or 25 ps (ff). The transfer
stays monotonic with no flat region. All six flops are held in reset while
ENABLE is low, and with FB 15 ns late at the release both halves start cleared.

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
specification's static phase error rows are judged with the detector bench,
which is not built yet.

Bench ``deadzone`` drives both pumps from the interleaved PFD, loads them with
the ring bias and sweeps the phase error from -60 to +60 ps in 5 ps steps. The
net charge rises at every step at tt, ss and ff, with no flat step. Near lock
it rises by about 0.13 fC/ps at tt, 2.4 times the main pump current, as the
detector's gain of 2.35 gives.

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
current at the end of each ramp. Bench ``replica`` steps VZ by 0.2 V through
100 Ohm in bands 0, 7 and 15 of the loaded ring and fits the time constant of
the ring frequency. The following table gives both benches (schematic).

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
   * - Replica time constant, bands 0, 7 and 15 (ns)
     - 0.52, 0.31, 0.44
     - 0.82, 0.68, 1.29
     - 0.45, 0.24, 0.36
     - at most 1.6
   * - Largest overshoot of the ring frequency after the step (% of the step)
     - 7.3
     - 2.4
     - 17.1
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
loads at once and the replica loop only trims the rest. At ff the coupling is
larger than the loads need and the frequency overshoots by 17 % of the step;
at ss in band 15 a slow tail remains from the part of the step left to the
loop (notes 12.6 to 12.8). The VCTRL and VZ gains in the band of 2.8 GHz moved
by 0.3 % at most, and the ring draws 0.5 to 0.8 mW more. The power-up bench
drives the band, trim and preset controls at their reset levels through
1 kOhm, because with the level shifters powering up as well three of the twelve
runs at ss and ff stopped with a time step too small (Design failures, note
12.3), so the level shifters' own power-up is not covered.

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
       with ENABLE low until 128 ns, while the ring and its bias come to rest;
       REF then runs at the ring's rest frequency over 28 and is placed 200 ps
       ahead of the compared FB edge, timed from the counter clock, and ENABLE
       is released
     - 10 cycles
     - count error, correction sign, power
   * - Settling run
     - ipfd, pump_core and vco_bias with three vco_stage loads on transistors;
       FB from the Verilog-A phase integrator with the ring law, turning at
       FB's rate, through 200 Ohm and a kit buffer; started at its own locked
       point
     - 150 cycles
     - lock error, settling
   * - Model run
     - The behavioural loop fitted at the corner (pumps, filter and a six-phase
       detector sweep from the same script), same band and step
     - 150 cycles
     - agreement with both runs

REF comes from a pulse source through 200 Ohm and a kit buffer with 80 ps
edges, OUTP and OUTN each drive 150 fF, and no bias node is hinted. The
transistor run and the settling run go on side by side in two ngspice
processes of one thread each. The lock error is the largest FB - REF offset
over the last ten cycles of the settling run, and the settling figure is the
change of that error from the ten cycles before. The agreement is the larger
of the model's largest difference from the settling run over 150 cycles and
from the transistor run over its ten cycles, as a share of the step. The
settling run's length was cut from 200 to 150 cycles: in the whole CI run of
the previous revision the settling figure at 150 cycles was 0.34, 0.74 and
0.06 ps at tt, ss and ff, against 1.41, 0.13 and 0.59 ps at 100. The
transistor run also prints REF's frequency and the ring's drift before the
release: FB's phase gain a cycle against that REF over 100 to 114 ns, which is
zero for a ring at rest. The following table gives the whole CI run of this
revision (schematic and model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Band
     - 6
     - 11
     - 2
     -
   * - Kvco and VZ gain of that band (MHz/V)
     - 425
     - 307
     - 659
     -
   * - Replica pole of that band (ns)
     - 0.37
     - 0.79
     - 0.38
     -
   * - Lock error, settling run (ps)
     - 1.80
     - 1.20
     - 1.67
     - 60
   * - Change of the lock error from the ten cycles before (ps)
     - 0.34
     - 0.77
     - 0.10
     - 2 (project)
   * - REF after the release, at the rested ring's frequency over 28 (MHz)
     - 99.945
     - 100.030
     - 99.934
     -
   * - Ring's drift before the release (ps a cycle)
     - -0.65
     - -0.71
     - -0.40
     -
   * - Feedback count error, transistor run
     - 0
     - 0
     - 0
     - 0
   * - Correction sign, transistor run (1 when VCTRL moves to reduce the step)
     - 1
     - 1
     - 1
     - 1
   * - Power from VCC and VDD, transistor run (mW)
     - 25.48
     - 23.05
     - 28.96
     - 45 at tt
   * - Model against the settling run (%)
     - 9.10
     - 4.97
     - 8.70
     -
   * - Model against the transistor run (%)
     - 8.97
     - 6.51
     - 9.31
     -
   * - Agreement, the larger of the two (%)
     - 9.10
     - 6.51
     - 9.31
     - 20
   * - CPU of the transistor run per reference cycle (s)
     - 51.7
     - 44.6
     - 66.8
     -
   * - CPU of the settling run per reference cycle (s)
     - 6.28
     - 6.10
     - 6.33
     -
   * - CPU of the whole bench (minutes)
     - 48.0
     - 45.7
     - 55.2
     -

The model follows both runs within 10 % of the step at every corner. The
ten-cycle transistor run departed from it by up to 23 % while the ring still
crept after the power-up: the operating point starts the ring still, and the
ring and its bias come to rest with a time constant of 15 to 25 ns, 2 to
3 MHz away from the ring search's point. The run now holds ENABLE low until
128 ns and runs REF at the rested ring's frequency over 28, within 0.07 % of
100 MHz, so the step starts from the run's own locked point (Design failures,
notes 13.7 to 13.9).

.. figure:: plots/lock_tt.png

   FB - REF after the 200 ps step in the three runs of bench ``loop`` at tt:
   the settling run and the transistor run (schematic) and the model fitted at
   tt, from the whole CI run of this revision.

.. figure:: plots/deadzone_tt.png

   Net pump charge per comparison against phase error, bench ``deadzone`` at
   tt (schematic). The interleaved PFD drives both pumps, which are loaded by
   the ring bias, and the charge is read on C1 over two comparisons.

.. figure:: plots/tuning_tt.png

   Ring tuning over the 16 bands and the control window, bench ``vco`` at tt
   (schematic).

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
     - High while LOCKED, low at once on a DIVIDE or CAL write and on REF_LOST
   * - ENABLE, PRESET
     - output
     - Loop running, preset switches closed (complements, from one edge)
   * - BAND[3:0], NSEL[1:0], TRIM[2:0]
     - output
     - Band (8 after reset), ratio and pump trim to the analog top level;
       NSEL and TRIM change only while ENABLE is low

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
     - 1:0 NSEL, 0 for 24, 1 for 28, 2 for 32; 3 is refused with PSLVERR
   * - 2
     - BAND
     - 3:0 written band in manual mode, band in use on read
   * - 3
     - TRIM
     - 2:0 PUMP_TRIM, 4 after reset
   * - 4
     - STATUS
     - 0 LOCKED, 1 CAL_DONE, 2 CAL_FAIL, 3 LOST (sticky, write 1 to clear),
       4 REF_LOST (sticky, write 1 to clear)
   * - 5
     - COUNT
     - 7:0 feedback count of the band chosen by the last search

6.3 Verification
----------------

Bench ``logic`` lints the logic with Verilator and Icarus, where any warning
is a failure, and runs the self-checking testbench and the reset test in
Icarus. The testbench closes the logic's loops around a behavioural loop in
SystemVerilog with a table of 16 bands, and its 20 cases cover lock at each
ratio, relock from 2.4 to 3.2 GHz, targets outside every band, just below a
band edge and between bands, a slipping loop, loss of lock, the reference
removed during a bus access, PCLK at 25, 50 and 100 MHz with REF 200 ppm off
for 100,000 cycles, a poll right after CAL and DIVIDE written while locked. The
results are given in the following table (RTL simulation, no process corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Failed checks (``logic.failures``)
     - 0
     - 0
   * - Cases run (``logic.cases``)
     - 20
     - at least 6
   * - Outputs unknown after reset (``logic.unknown_outputs``)
     - 0
     - 0

A plain Yosys synthesis on the kit's typical 1.2 V standard-cell library gives
1025 cells, 243 of them flip-flops, and 20,250 um2 of cell area. The stock
OpenROAD flow has not been run on the logic yet.

7. Behavioural model
====================

The behavioural loop (``model/``, run by ``benches/behaviour.py``) is an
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
delay, and C1, C2 and Rz from the cells. Bandwidth and peaking come from the
loop's linear transfer (``model/loop.py``) with these parameters, each ratio in
the band where it locks at that corner.

7.1 Fitted parameters
---------------------

The following table gives the fitted parameters at 2.8 GHz (N = 28), from
bench ``model`` in the whole CI run of this revision (model fitted to the
schematic).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - Band, VCTRL for 2.8 GHz (V)
     - 6, 1.675
     - 11, 1.359
     - 2, 1.728
   * - VCTRL and VZ gain (MHz/V)
     - 425
     - 307
     - 659
   * - Main and aux pump current (uA)
     - 49.8
     - 60.2
     - 44.5
   * - Detector gain near lock, t_d (ps)
     - 2.31, 101
     - 2.45, 140
     - 2.33, 72
   * - REF to UP delay (ns)
     - 0.64
     - 0.89
     - 0.46
   * - Replica time constant, slowest band fitted (ns)
     - 0.39
     - 0.89
     - 0.50
   * - C1 (pF), C2 (pF), Rz (kOhm)
     - 40.0, 0.756, 10.0
     - 44.0, 0.832, 11.2
     - 36.0, 0.681, 8.93

7.2 Loop dynamics
-----------------

The following table gives the closed-loop bandwidth and peaking for each ratio
(model). The specification allows 3 to 7 MHz and at most 1.5 dB.

.. list-table::
   :header-rows: 1

   * - Ratio (band at tt, ss, ff)
     - tt
     - ss
     - ff
   * - N = 24 (3, 7, 0): bandwidth (MHz), peaking (dB)
     - 4.05, 0.82
     - 3.97, 0.72
     - 5.38, 0.80
   * - N = 28 (6, 11, 2)
     - 3.84, 0.86
     - 4.06, 0.71
     - 4.86, 0.86
   * - N = 32 (9, 14, 4)
     - 3.72, 0.88
     - 3.96, 0.73
     - 4.41, 0.92

The phase margin is 72 to 73 degrees, and the VZ pole sits 5.8 to 8.0 times
above the crossover. Icp Kvco at N = 28 is 21.2 uA GHz/V at tt, 18.5 at ss and
29.3 at ff, -13 % to +38 % of typical, and Kvco/N follows f/N, so the spread of
the bandwidth over ratios is small.

7.3 Model runs
--------------

The following table gives the runs of the behavioural loop with the fitted
parameters of each corner (model), from bench ``model`` in the whole CI run of
this revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Net charge against phase error, largest miss of the transistor sweep (%)
     - 5.99
     - 5.87
     - 5.48
     - 10
   * - Response to a 20 ps step against the linear transfer, largest miss (%)
     - 1.74
     - 6.62
     - 6.62
     - 10
   * - Ratios at which the C bring-up code reached lock
     - 3
     - 3
     - 3
     - 3
   * - Time from CAL to LOCKED at N = 24, 28, 32 (us)
     - 6.71 each
     - 6.71 each
     - 7.59, 6.71, 6.71
     -
   * - REF removed: REF_LOST returned by the bring-up code, after (us)
     - yes, 1.31
     - yes, 1.31
     - yes, 1.31
     - reported
   * - Ratio beyond every band: CAL_FAIL returned
     - yes
     - yes
     - yes
     - reported
   * - Relock from 2.4 to 3.2 GHz, band search included (us)
     - 6.48
     - 6.48
     - 6.48
     - 10

The relock time is set by the logic rather than by the loop. The band search
takes four steps of about 91 reference cycles (3.6 us), and LOCKED follows
once four consecutive windows of 64 cycles sum to 4W +-1. The relock figure is
the later of LOCKED and the time from which the phase error stays within
30 ps. The bench's fits cost 21.5 to 22.8 CPU-minutes a corner and the model
runs about 5 more, 26.8 to 27.9 CPU-minutes in all in the CI run. The ring fits
go on beside the pump and detector fits; the gain runs of the ratios' bands go
side by side, as do three parts of the detector sweep, and so do the five
model runs.

7.4 Model against transistors
-----------------------------

Bench ``loop`` fits the model at its own corner and runs it on the 200 ps
step of the transistor runs, in the band where they lock (section 5). The
model follows the settling run within 4.97 to 9.10 % of the step over 150
cycles and the ten-cycle transistor run within 6.51 to 9.31 %, against the
specification's 20 %.

8. Open items
=============

Every row of the specification that is not met yet, and every part not built
yet, is listed with its reason in ``signoff/pending``. The rows of the closed
loop, the model and the logic that have their benches are met. Not built: the
detector bench with its spurs and static phase error, the drawn PFD and its
supply-noise bench, the jitter estimate, the logic's OpenROAD flow, the drift
bench, the runs at the crossings of the specification's ranges, the second
circuit fault and the layout fault.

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
     - ``logic_bench`` (a slipping loop reads as locked)
   * - ``aux_bias_double``
     - The aux pump's bias copy in vco_bias drawn as two units, so IBA is twice
       IBM and the proportional path doubles
     - ``bandwidth`` (8.0 to 8.8 MHz at tt, 7.9 to 8.6 at ss and 9.5 to 12.1
       at ff over N = 24, 28 and 32 on the copy in the whole CI run, against
       7 MHz)
   * - ``counter_select_swap``
     - The AND leg of the counter's modulus decode takes NSEL0 where NSEL1
       belongs, so NSEL = 1 stops dividing by 7 and NSEL = 2 divides by 7
     - ``counter_top`` (0.3 GHz at tt and ff in ``signoff sim`` on a patched
       copy, against 1.2 GHz)

10. Sign-off run time
=====================

The whole CI run of this revision (``bash .ci/run`` on a fresh clone with an
empty HOME, nothing else running on the machine's eight cores) took 64
minutes, against the 30 minutes that the specification aims at: about 1.5
minutes to build and test, 49.6 minutes on the benches, whose spec check
ended OPEN, and 13.1 minutes on the planted faults, both caught. It ended
SIGNOFF OPEN. The following table gives the longest parts, read from the
run's own figures and file times; the benches run eight at a time, and bench
``loop`` and bench ``model`` each run several ngspice processes of their own.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time (minutes)
     - CPU (minutes, tt, ss, ff)
   * - Bench ``loop``, three corners at once
     - 37 to 47
     - 48.0, 45.7, 55.2
   * - Bench ``model``, tt and ss at once, ff after a slot came free
     - 16 to 19
     - 26.8, 27.9, 27.1
   * - Planted faults, after every bench (bench ``model`` again on the copy
       with ``aux_bias_double``, and bench ``logic``)
     - 13.1
     -

Bench ``loop`` at ff was the slowest bench. Against the previous whole run
(71 minutes) the settling run went from 200 to 150 cycles, which saved about
8 CPU-minutes a corner, and the fits of bench ``model`` now run the gain
bands and three parts of the detector sweep side by side, which cut the
planted faults from 15.7 to 13.1 minutes. The transistor run's longer hold
before the release (section 5) added about 5 CPU-minutes a corner. The
planted fault on the model still reruns bench ``model`` at every corner after
the benches, so it adds its whole length to the run.
