.. ============================================================================
.. design_review.rst   Findings against the plan and their tests
.. ============================================================================

=============
Design review
=============

1. Findings
===========

The plan was reviewed before any circuit existed, with only the specification
and the plan to hand. Every finding below was worked through as a concrete case
and checked by hand calculation before the plan was fixed. No requirement was
eased. The last column names the test or run that covers each finding, and says
so plainly where that test comes with a later part.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Dead zone at the lock point. A 20 ps pulse set by a bleed must pass an
       and2 gate (103 ps at the slow corner) and a level shifter, so the pump
       moves no charge and the lock point walks past 60 ps.
     - serious
     - The inverter leg of the detector's output network carries a delay
       t_d of about 120 ps at the slow corner, so UP and DN always carry a full
       pulse. No bleed. The pumps' sg13_lv steering pairs are driven at 1.2 V
       with no level shifter in the path.
     - Bench ``detector``: its -60 to +60 ps sweep of the net pump charge
       (row ``deadzone_flat_steps``) and rows ``static_phase_error`` at every
       corner and ``static_phase_error_mismatch`` over ten mismatch samples,
       on the extracted PFD.
   * - 2
     - The band search ends below the target. Keeping a bit while the count is
       below W leaves the target up to one step and one count above the band,
       more than the fine range reaches.
     - serious
     - After the binary search, band b + 1 is counted too and the nearer count
       is kept. Fine range of at least 14 % at every corner, centred on VPRESET.
       CAL_FAIL past half the largest step plus two counts.
     - Bench ``logic`` cases just_below_band, between_bands, outside_every_band
       and top_band, and the model's out-of-reach case (row
       ``model_out_of_reach``). The model's relock from 2.4 to 3.2 GHz runs at
       every corner (row ``relock``), at the fast corner too.
   * - 3
     - The lock detector accepts a slipping loop. With VCTRL railed the loop
       slips a cycle every 0.76 us, yet a 64-cycle window counts 63 or 64.
     - serious
     - LOCKED needs four consecutive windows summing to 4W +-1. LOST is set when
       one sum leaves 4W +-2.
     - Bench ``logic`` cases slipping_loop and loss_of_lock, and the model's
       out-of-reach case (row ``model_out_of_reach``).
   * - 4
     - The bus hangs when REF stops, since PREADY was stretched across the
       crossing into the REF domain.
     - serious
     - Bus, registers and STATUS in the PCLK domain, fields cross by
       synchronisers and a toggle handshake, PREADY always high.
     - Bench ``logic`` case reference_loss, which stops REF between the setup
       and access phases of a STATUS read, and the model's run with REF
       removed under the C bring-up code (row ``bringup_no_reference``).
   * - 5
     - Reference watchdog false alarm. REF sampled by PCLK can look constant for
       about 600 cycles with 200 ppm between crystals.
     - serious
     - REF toggles a flop on every eighth edge, two PCLK flops synchronise it,
       and REF_LOST needs 64 PCLK cycles without a change.
     - Bench ``logic`` cases watchdog_pclk25, watchdog_pclk50 and
       watchdog_pclk100, 100,000 REF cycles each with REF 200 ppm off.
   * - 6
     - The transistor lock run cannot show lock. A pole at 0.20 MHz left up to
       800 ps of error after 60 cycles.
     - serious
     - C1 20 pF, 20 kOhm on VZ, C2 1 pF. The run starts from the corner's locked
       point with a 200 ps step and runs 50 cycles. Its cost per cycle is
       recorded.
     - Bench ``loop``, rows lock_tt, lock_corners, lock_count and
       lock_correction. The CPU time per reference cycle is in the datasheet.
   * - 7
     - The divide-by-2 flops start apart, so half the starts begin with a 10 ns
       error.
     - serious
     - Both flops are held in reset while the loop is disabled and released
       together.
     - Bench ``pfd`` and the loop run, which releases both flops together.
   * - 8
     - Shared tail-bias noise was missing from the jitter budget. A 50 uA
       undegenerated reference alone gives 8.8 ps.
     - moderate
     - Budget line of 1.5 ps. The tail reference runs at 0.2 mA or more with
       0.5 V or more of degeneration.
     - Bench ``jitter`` (.noise of vco_bias through VBT and VPL, sources
       tail_reference, bias_core, replica, band_bank and vtoi_inputs, row
       ``jitter``). The tail reference gives 0.61 to 0.69 ps; the rest of the
       bias was filtered off the ring (Design failures, note 20.5).
   * - 9
     - C2 on the current summing node forms no pole, so the aux pump's charge
       reaches the tails unfiltered (about -38 dBc at 100 MHz).
     - moderate
     - The proportional path has its own node VZ (20 kOhm with C2 across it),
       converted by a second V-to-I input of vco_bias. The detector bench loads
       the pumps with the ring bias.
     - Bench ``detector``, which loads the pumps with vco_bias and its three
       stages in the band where 2.8 GHz locks: rows ``spur_half`` and
       ``spur_ref`` at every corner, and ``spur_half_mismatch`` and
       ``spur_ref_mismatch`` over ten mismatch samples, on the extracted PFD.
   * - 10
     - CI time. The benches add up to about 190 CPU-minutes, and the loop bench
       is a chain of at least 35 minutes.
     - moderate
     - The loop bench fits only what the comparison needs, and the transistor
       run is sized by its measured cost a cycle.
     - The slowest bench and the loop run's CPU time per reference cycle are
       recorded in the datasheet, and .ci/run prints its wall time.

2. Second review
================

A second reading of the plan and the specification raised five more cases. No
simulation was made for that reading. The table below gives each case that
held, with the state of its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The fine range leaves no room for drift after the band search. A band
       chosen 5.3 % from the target at -40 C leaves 1.7 % of the fine range, so
       drift of 0.01 %/C or a supply step of 5 % takes VCTRL out of its window.
     - serious
     - The fine range must cover the search error plus the drift of a fixed band
       over the full temperature and supply ranges. Kvco and Icp are to be
       rebalanced once the drift is measured.
     - A bench that keeps the band found at one extreme and reads VCTRL at the
       other (bench ``drift``, row ``drift_hold``).
   * - 12
     - The PFD latches were not reset with the divide-by-2 flops, so after a
       relock the loop can settle with its halves in antiphase, every count
       right and the pumps corrected only every 20 ns.
     - serious
     - All four PFD flip-flops are held in reset with the divide-by-2 flops and
       released with them.
     - Bench ``pfd``, a case that resets a PFD while it holds DN and brings FB
       back 15 ns behind REF at the release, row ``pfd_release_dn``. A lock
       detector check for antiphase halves comes with the logic.
   * - 13
     - The band search drives the feedback divider above its 800 MHz, and a
       divider that drops pulses makes the search keep too high a band.
     - serious
     - Both CML dividers divide above the ring's highest frequency, and the
       converter and counter run to that frequency over four at every corner.
       The logic's FB-domain constraints follow.
     - Benches ``cml_div2``, ``cml2cmos`` and ``tspc`` at every corner, rows
       ``divider_top`` (6.3 GHz), ``converter_duty_low``,
       ``converter_duty_high`` (300 MHz to 1.58 GHz) and ``counter_top``
       (1.58 GHz), all met at tt, ss and ff at 0defae4 and at the seven
       crossings of ``make crossings`` (datasheet, sections 4.2 and 4.9).
   * - 14
     - Old STATUS bits answer the bring-up code before a new search has started,
       so it can report lock at the old ratio.
     - serious
     - A CAL write clears LOCKED, CAL_DONE, CAL_FAIL, LOST and REF_LOST in the
       PCLK domain, restarts the watchdog, and masks REF-domain status until
       the search is acknowledged. This also clears a REF_LOST set while PCLK
       ran before REF at power-up.
     - Bench ``logic`` cases poll_after_cal_pclk25 and poll_after_cal_pclk100.
   * - 15
     - The replica loop's pole is missing from the model that judges bandwidth
       and peaking. A 20 MHz pole at +25 % gain raises peaking to 2.0 dB.
     - moderate
     - The replica loop needs at least 100 MHz of bandwidth in every band and
       corner, measured as the response to a VZ step on transistors, and its
       fitted pole goes into the model.
     - Bench ``replica`` (row ``replica_pole``), and the VZ-step fit of bench
       ``model``, which carries the pole into the model. With the band bank
       cascoded and VZ fed forward to the loads the row is met, 0.45 to
       1.29 ns over the corners.

3. Review of the first loop
===========================

The plan was read again with the first closed loop's measured figures, and the
linear loop was recomputed from the block benches. The table below gives the
cases that held and their state.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The loop gain is about twice the plan's, so bandwidth and peaking fail
       at every corner (8 to 13.6 MHz, 2.1 to 3.4 dB), and the VZ pole at
       8 MHz sits at the crossover.
     - serious
     - The zero resistor was halved to 10 kOhm, C1 doubled to 40 pF and C2 cut
       to 0.75 pF, which puts the VZ pole at 21 MHz. Kvco was kept.
     - Bench ``model``, rows ``bandwidth`` and ``peaking`` at N = 24, 28 and
       32 at every corner, and the transistor loop's rows.
   * - 17
     - The model's pump current would be that of band 8, while 2.8 GHz locks
       in other bands, which misjudges the gain by -14 to +34 %.
     - serious
     - The fits carry Kvco, the VZ gain and both pump currents by band, and
       each ratio is judged in the band where it locks.
     - Bench ``model``, figures band_N24, band_N28 and band_N32 with their
       gains. Bench ``loop`` fits the model in the band where the transistors
       lock and prints row ``agreement``.
   * - 18
     - The fine range has no room for drift of a held band over temperature.
     - serious
     - The fine range on each side of VPRESET must cover the search residue,
       the drift and 2 % of margin.
     - Bench ``drift`` searches the band at each end of the temperature and
       supply range and holds it at the other (row ``drift_hold``). Bench
       ``model`` calibrates at 3.2 GHz at each end and ramps the ring's band
       tables to the other end. The loop must hold lock, or lose it within
       three slips and lock again after a second bring-up (row
       ``model_drift``).
   * - 19
     - A DIVIDE write while locked reached the counter at once and left LOCK
       high during the relock.
     - moderate
     - NSEL reaches the counter only while the loop is disabled, and a DIVIDE
       write clears LOCKED and the LOCK pin at once.
     - Bench ``logic`` case divide_while_locked.
   * - 20
     - CI time, and the ss loop run had not settled after 50 cycles.
     - moderate
     - The whole transistor deck costs 40 CPU-seconds a reference cycle at tt
       on a quiet machine, so a settled run exceeds 30 minutes at every corner
       and the two-run form serves: a 150-cycle settling run with the ring as
       its fitted law beside a 10-cycle run of the whole deck, and the model
       on the same step.
     - Bench ``loop``, rows ``lock_corners``, ``lock_count``,
       ``lock_correction``, ``agreement`` and the project's ``lock_settled``.
       .ci/run prints its wall time, which the datasheet records.
   * - 21
     - The ring bias may not start: its reference found no operating point at
       ff unless its nodes were hinted.
     - serious
     - The start-up is a current comparison that leaves the reference no
       zero-current solution, and no deck hints a bias node.
     - Bench ``powerup`` (VCC and VDD ramped together and apart, 1 us and
       100 us) at every corner, row ``powerup_reference``, and the loop deck
       with no hint.

4. Review of the model, the logic and the drawn PFD
===================================================

The landed design was read again side by side with its datasheet and a
fresh-clone CI run: netlists, benches, logic, model and documents. The
table below gives the cases that held and their state. Rows whose test comes
with later work say so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - The divider chain is proven only below the ring's reach. Band 15
       reaches 5.11 GHz at ff inside the control window, the converter is
       benched to 1.2 GHz, and at ss, -40 C and 1.14 V it gives runt pulses on
       which the counter miscounts. Dropped edges would park the loop at the
       rail in a false lock.
     - serious
     - The whole chain must divide at the ring's highest reachable frequency
       with 10 % of margin at every corner and crossing, and the ring's top is
       bounded.
     - Bench ``chain`` (rows ``chain_count`` and ``chain_reach``) at tt, ss
       and ff, and its runs at the seven crossings of ``make crossings`` at
       0defae4, slow_bipolar_fast_mos and fast_bipolar_slow_mos among them
       (datasheet, section 4.9). Every run counts exactly. The reach at
       fast_bipolar_slow_mos is 1.1, exactly the required margin.
   * - 23
     - With VCC up and VDD low the pumps' NREF rises to about 2.5 V on the
       gates of 1.2 V devices, and the level shifters' outputs are undefined.
     - serious
     - Every node that reaches an sg13_lv device is held within its rating
       with VDD at 0 V, and each shifter powers up with the loop disabled and
       PRESET active.
     - Open, listed as ``supply_order`` in signoff/pending. A VDD sense with
       an NREF clamp and power-on shifters met a power-up bench with the real
       shifters at tt, ss and ff, but was taken out because bench ``loop``
       then found no operating point (datasheet, section 8; Design failures,
       notes 19.1 to 19.9). Two later designs with one shared VDD-valid
       detector are recorded in notes 19.10 to 19.17.
   * - 24
     - The replica amplifier's tail may run out of headroom cold at low VCC
       (0.26 V across its tail device at -40 C and 3.135 V).
     - moderate, to be confirmed
     - Confirm at the crossing, then fold the amplifier or replace a diode
       shift if it fails.
     - Runs ``slow_cold-replica`` and ``cold_low_vcc_ff-replica`` of
       ``make crossings`` at 0defae4 (datasheet, section 4.9). The tail device
       is in triode there (0.18 V across it against 0.30 and 0.32 V of
       saturation voltage), while the replica time constant stays within its
       row. The fix is not made yet.
   * - 25
     - The lock detector passed a loop that slips once or twice in 256
       reference cycles, because only a four-window sum bounded it.
     - serious
     - A signed slip count from the first locked window. LOST is set when it
       leaves +-2 or a four-window sum leaves 4W +-2.
     - Bench ``logic`` cases slipping once per 256 and once per 1,024 cycles
       after lock (row ``logic_bench``).
   * - 26
     - A DIVIDE write during acquisition gave LOCK at the old ratio, and one
       during a search changed the ratio between bits.
     - serious
     - NSEL, TRIM and manual BAND are applied only while disabled or on a
       search's first settling cycle. LOCKED is allowed only while the
       applied values equal the registers.
     - Bench ``logic`` cases for DIVIDE during acquisition, during a search,
       and the same DIVIDE rewritten while locked.
   * - 27
     - A CAL inside a settling step skipped the settle and counted at the old
       ratio, so bring-up right after ENABLE could report CAL_FAIL.
     - serious
     - A CAL restarts the settling step with the newest settings.
     - Bench ``logic`` cases with CAL inside a settling step at each ratio,
       and the model's case of bring-up right after ENABLE at each ratio
       (bench ``model``, figure early_cal_ratios).
   * - 28
     - A MANUAL or BAND write moved the band under a running loop while LOCK
       stayed high for about a microsecond.
     - moderate
     - As row 26.
     - Bench ``logic`` case MANUAL written while locked.
   * - 29
     - The transistor run's rows could pass with the pumps dead, since REF
       runs at the ring's rest and any VCTRL change of the right sign counted.
     - moderate
     - The correction row needs a VCTRL change of at least half what the
       fitted pump currents move, and FB's offset after ten cycles below the
       step.
     - Bench ``loop`` (row ``lock_correction``) and the tests of its
       measurement with a tiny change and with a growing offset.
   * - 30
     - Row ``pfd_release_dn`` could pass without its case, since a DN that
       never rose read 0 ps.
     - moderate
     - Bench ``pfd`` prints the figure only when the stale DN level before
       the release is above VDD/2.
     - Bench ``pfd`` in both configurations, and a test of a run where DN
       never rises.
   * - 31
     - The interleaving benefit is not shown. The detector-jitter figure is
       the fixed UP minus DN offset, and the two PFDs were compared on unlike
       views.
     - moderate
     - Report mean and spread apart on like views, and sweep the supply
       noise outside CI.
     - Bench ``pfdnoise`` figures and a noise sweep. Not built yet, listed as
       ``pfd_like_for_like`` in signoff/pending.
   * - 32
     - CI took 86 to 95 minutes and 667 CPU-minutes before the jitter bench
       and the flow, much of it work done twice.
     - serious
     - A CPU budget for the whole CI, line by line. Each sweep runs once in
       a configuration, the drawn PFD's configuration keeps its drawing checks
       and one row, and faults aim at short benches.
     - .ci/run prints its wall and CPU time, and the datasheet's run-time
       section records both with each bench's CPU.
   * - 33
     - Self-heating is off in the npn13G2 devices, so the ring's speed loss
       at 125 C is hidden where range_high has 8 % of margin at ss.
     - moderate
     - Run the top band once at the junction temperature that the stages'
       dissipation gives.
     - Runs ``ss-selfheat`` and ``ss_junction-vco`` of ``make
       crossings-junction`` at 0defae4: a rise of 2.45 K, and 3.447 GHz at the
       top of the range at ss and 127.5 C (datasheet, section 4.9).
   * - 34
     - A stable antiphase state of the two PFD halves exists in a
       phase-domain model, with every count right and LOCK high.
     - moderate
     - The PFD's flops are reset together, and recovery is shown.
     - The model's antiphase case in bench ``model`` (figures
       antiphase_left and antiphase_lock_high). Released in antiphase, the
       model stays there with LOCK high at every corner, so the case is
       listed as ``model_antiphase`` in signoff/pending.
   * - 35
     - The extracted t_d is 1.3 times the narrowest full-charge pulse at ff,
       against the plan's 1.5.
     - moderate
     - t_d tracks the pump's narrowest pulse, or is widened at ff.
     - A row on the ratio from the pump and PFD benches. Not built yet,
       listed as ``td_margin`` in signoff/pending.
   * - 36
     - After LOST the detector set LOCKED again at the next good sum, so a
       loop slipping once per 1,000 cycles showed LOCK most of the time.
     - serious
     - LOST latches LOCKED and LOCK low until the next CAL or enable. The C
       code returns success only after LOCKED has held for 16 windows and
       treats LOST as an error.
     - The slip cases of row 25, which check LOCK after LOST and the status
       that the C code reads.
   * - 37
     - The first CPU budget was below what the plan's own rules allow.
     - serious
     - The budget was restated on measured costs: 400 CPU-minutes and 50
       minutes, with 30 minutes kept as the aim.
     - As row 32.
   * - 38
     - The planted circuit fault on the model reruns all of bench ``model``
       at three corners after every bench.
     - moderate
     - Bench ``model`` fits only what its rows use, and the rerun has its
       own line in the budget.
     - The fault's cost in the datasheet's run-time section.
   * - 39
     - VDD can stay off for seconds, where leakage sets the floating nodes,
       and no corner combined VCC at 3.465 V with 125 C.
     - serious
     - An operating point with VDD at 0 V and VCC at 3.465 V, at 125 C and
       -40 C with ss and ff devices, bounds every lv device's voltage.
     - Open, listed as ``supply_order`` in signoff/pending. A bench of that
       operating point was built for the VDD-sense circuits and found no
       operating point in the shifters' reset state (Design failures, notes
       19.3 and 19.8); it was taken out with them. With the later NREF clamp
       alone it met 1.5 V at tt, ss, ff and the crossings, and was taken out
       with that clamp (notes 19.16 and 19.17).
   * - 40
     - A TRIM write while locked held LOCK low for good, and a second CAL
       written while the first was unacknowledged was folded into it.
     - moderate
     - TRIM waits for the next CAL without touching LOCK and STATUS shows
       PENDING. A CAL while one is pending restarts the search.
     - Bench ``logic`` cases TRIM written while locked, and DIVIDE, CAL,
       DIVIDE, CAL within 200 ns.
   * - 41
     - The fine-range rule was stated twice, and a finer band step alone
       cannot meet the per-side rule of 10.9 %.
     - moderate
     - The per-side rule is stated once, with the combined remedies.
     - Bench drift, row ``drift_hold``.
   * - 42
     - Identical runs disagreed. lock_settled at ss read 0.03 ps on one
       machine and 1.08 ps on another, because OpenVAF compiled for the host
       CPU and the settle figure followed sub-picosecond wander.
     - moderate
     - Every Verilog-A model is compiled with ``--target_cpu generic``, and
       the settle figure is the trend of the lock error over the last cycles.
     - Bench ``loop`` (row ``lock_settled``), with its definition in the
       datasheet.
   * - 43
     - Row ``lock_settled`` passes a loop that keeps ringing. The settle
       figure keeps only the slope of a line fitted to the last 50 FB offsets,
       and a sustained 40 ps oscillation with a period of 8 to 25 cycles reads
       0.77 to 1.56 ps against the 2 ps limit.
     - serious
     - The settle figure judges the larger of the fitted line's change over
       ten cycles and the largest residual of the pair-averaged offsets from
       that line, over the last 50 cycles, and the settling run counts FB
       against REF edges.
     - Tests of the settle measurement and of the settling figures: the four
       ringing cases read 37.5 to 40.9 ps where the line alone reads 0.77 to
       1.56 ps, a +-1 ps alternation 0.06 ps, a static offset zero, pairs
       counted from the release, and a one-cycle slip fails
       ``lock_settled_count`` even where the offsets hide it. Bench ``loop`` at
       a1b0748 at tt, ss and ff (schematic): ``settle_ps`` 1.08, 0.62 and
       1.04 ps, count error 0.
   * - 44
     - The model runs a detector 35 % steeper near lock than the transistors
       (3.41 against 2.5 times Icp within +-15 ps at tt), so the bandwidth it
       reports is not its own, and the transistor curve's gain step between
       15 and 30 ps is not explained.
     - serious
     - The model carries the measured charge curve, bandwidth and peaking are
       read from the model's own small-signal response, and the gain step is
       found from the transistor waveforms and mended or stated.
     - Row ``model_charge_fit`` judging the near-lock slope and
       ``model_linear`` built on the measured slope. Not built yet, listed as
       ``model_detector_curve`` in signoff/pending. The gain step's cause was
       found on the waveforms of bench ``detector``'s circuit at tt
       (extracted PFD, e015d44): ipfd's NOR-formed UPB and DNB shrink twice
       as fast as UP and DN and are lost at 22 to 25 ps. It is not mended
       (Design failures, section 23; datasheet, section 4.8).
   * - 45
     - No planted circuit fault moves a row of the model. Fault
       aux_bias_double fails ``pump_aux_ratio`` of bench ``pump`` and
       counter_select_swap fails ``counter_top`` of bench ``tspc``.
     - serious
     - The fault on the proportional path's bias copy is caught by the
       model's bandwidth row, on a lean bench with its own budget line.
     - signoff's fault entry on a bandwidth row, caught at every corner. Not
       built on the main line; the lean bench built on a branch caught it at
       tt and ss but was not merged (Design failures, note 25.1), listed as
       ``model_circuit_fault`` in signoff/pending.
   * - 46
     - Solver stops that took out three supply-order designs were read at the
       device the message names, which is only the first device of the
       subcircuit.
     - serious (process)
     - A stop is read by its time and the nodes moving fastest there, from a
       run saved up to that time.
     - Each supply-order and bias change names the nodes at its stop in its
       failure note, and a bias bench sweeps VCC up and down in bands 0, 8 and
       15 (one DC solution). Not built yet, part of ``supply_order`` in
       signoff/pending.
   * - 47
     - The level shifters have no power-on state and resolve only at 0.69 to
       0.73 V of VDD, so band, trim and PRESET are random until then, while
       bench ``powerup`` drives the controls through 1 kOhm ties.
     - serious
     - A VDD-valid detector on hv devices forces each shifter's output to the
       logic's reset state after the latch.
     - Bench ``powerup`` with the real shifters in both orders and both ramps
       at every corner and the -40 C crossings. Not built yet, part of
       ``supply_order`` in signoff/pending.
   * - 48
     - The loop deck takes its operating point with VDD at 0 V and live
       inputs into the shifters, so it starts in band 15 while the run is in
       another band, and acts as a hidden power-up test.
     - serious
     - The loop, detector, model and chain decks take their operating point
       with both supplies at their values from t = 0 and every control at its
       run value, and no deck hints a bias node.
     - Benches ``loop``, ``detector`` and ``model`` at tt, ss and ff on each
       supply-order change. Not built yet, listed as ``deck_operating_point``
       in signoff/pending.
   * - 49
     - The mended replica amplifier's overdrive branch set its own tail
       through a threshold (27 nA to 386 uA over corners and bands), which
       made benches ``detector`` and ``model`` lose their operating point.
     - moderate
     - Keep the level shifts, wider mirrors and PTAT tail, and replace the
       overdrive branch by a static tail increment switched by the band bits.
     - Bench ``replica`` at every crossing with the tail headroom, and
       benches ``loop``, ``detector`` and ``model`` at tt, ss and ff. Not
       built yet, listed as ``replica_crossing`` and ``replica_tail_headroom``
       in signoff/pending.
   * - 50
     - LOCK rose from a stale lock flag after ENABLE was written 0 then 1
       (LOCK high while PRESET was high) and after REF_LOST was cleared
       (LOCK high for 320 ns with no reference), because the REF domain's
       lock flag was trusted as soon as ENABLE was high.
     - serious
     - A settings toggle crosses with every write that changes ENABLE, NSEL
       or BAND and is echoed by the REF domain. LOCK stays low until the
       echo, and REF_LOST holds it low until an echo or a CAL acknowledge.
     - Bench ``logic`` cases enable_toggle, reference_stop and
       enable_without_reference, each at PCLK 25, 50 and 100 MHz, with LOCK
       checked on every edge against PRESET and a running REF, and planted
       faults settings_not_held, settings_flip_unechoed and
       ref_lost_hold_on_write (tb/README.md, section 3).
   * - 51
     - A LOST of the old lock was reported after a new CAL, when the REF
       domain's loss toggle and the CAL's echo came in one status word, and
       the bring-up code returned its LOST error.
     - moderate
     - LOST crosses as a level that the new search clears, and STATUS.LOST
       is set on its rising edge only while the status is not masked.
     - Bench ``logic`` case cal_against_lost: 72 CALs swept across the
       loss, the bring-up rule never returning the old LOST. Planted faults
       lost_as_toggle and lost_under_mask fail it.
   * - 52
     - The two halves of the interleaved PFD can settle in antiphase after a
       phase excursion just past a half's 20 ns range, with every count right
       and LOCK high, so the detector gain halves and pump mismatch becomes a
       50 MHz spur.
     - serious
     - Kit flops in the PFD sample each half's UP with the other half's DN
       on REF's falling edge. The logic holds LOCKED low while the flag is
       set and after four cycles pulses the six-flop reset for one reference
       cycle.
     - The model's kicked case and release-phase sweep, the extracted PFD
       started in antiphase, and a logic case of the reset pulse. Not built
       yet, listed as ``pfd_antiphase_flag`` and ``model_antiphase`` in
       signoff/pending.
   * - 53
     - Four logic bench cases could not fail: DIVIDE-CAL-DIVIDE-CAL, the
       relock after LOST, LOST against a CAL, and the 4W +-2 check each
       passed with their rule removed.
     - moderate
     - The cases are rebuilt so that each fails without its rule.
     - Bench ``logic`` cases divide_cal_divide_cal (two arrivals, the first
       at 28), slip_per_256_after_lock and slip_per_1024_after_lock (relock
       judged by the bring-up rule over 16 windows), cal_against_lost and
       phase_swing (3.6 cycles, slip count within +-2). Planted faults
       cal_again_dropped, slip_not_cleared, lost_under_mask and
       loss_sum_removed fail them (tb/README.md, section 3).
   * - 54
     - The chain bench set the ring's reach by constants (VZ at VMID +
       0.6 V, the sweep source's swing and impedance typed in), counted only
       N = 24 and simulated the idle ring in every sweep point.
     - moderate
     - The reach is measured with VCTRL and VZ driven by the IP's pumps into
       the real filter, the sweep source follows the ring run, and the sweep
       is a circuit of its own.
     - Bench ``chain`` at d3656f5 (schematic) at tt: VCTRL 3.295 V and VZ
       1.168 V above VMID with the pumps held UP, 4.797 GHz, no count error
       at N = 24 and 32, and the same at ss with 3.952 GHz (datasheet,
       section 4.2). The runs at ff and at the crossings are not made yet, listed as ``chain_reach_measured``
       in signoff/pending.
   * - 55
     - Benches used constants where they could measure: the detector's
       starting band taken within 1.75 % of 2.8 GHz, a fixed 180 ps counter
       delay in bench loop's model, a typed junction temperature, and 40 pF
       of filter capacitance at every corner.
     - moderate
     - Every model parameter is fitted at its corner and benches search from
       measured values.
     - The detector asks the neighbour band towards the target and reads C1
       at the corner from a spare filter in its own deck (``signoff sim``
       runs of e015d44 at tt, ss and ff: bands 6, 10 and 3, C1 39.99, 43.99
       and 36.00 pF, with tests of the band choice). Bench loop's model takes
       the counter delay measured in its own transistor run (a1b0748: 172.8,
       242.3 and 126.9 ps at tt, ss and ff). ``make crossings-junction``
       reads the junction temperature from bench selfheat's printed rise and
       stops when it is missing (tested, not run at this revision).
       Behaviour's counter delay refusing a missing value is not built yet,
       listed as ``bench_constants`` in signoff/pending.
   * - 56
     - A parity flag (REF/2 XOR FB/2) is also set by a correctly paired FB 5
       to 15 ns from REF, which ordinary acquisition reaches, so its reset
       would force slips.
     - serious
     - Antiphase is recognised by its signs, sampled before the OR merge on
       REF's falling edge, and the reset is released on REF's falling edge.
     - As row 52.
   * - 57
     - A second settings write cancelled the toggle: two CTRL writes 20 ns
       apart left the toggle equal to its echo, and with REF stopped an
       enable ended REF_LOST's hold on a frozen flag.
     - serious
     - A change is marked pending and flips the toggle only after the
       previous flip's echo. LOCK is low while pending or in flight.
     - Bench ``logic`` cases enable_toggle (CTRL 0 and 1 back to back and
       with 1 to 8 idle cycles) and enable_without_reference, at PCLK 25, 50
       and 100 MHz. Planted faults settings_word_live and
       settings_disable_merged fail them.
   * - 58
     - The CPU budget could not hold the bandwidth fault's rerun as written
       (bench model 62.5 and its rerun 54.3 CPU-minutes against 45).
     - moderate
     - The budget is rebuilt from the last measured CI, with lines of their
       own for the bench that prints the bandwidth rows and its rerun.
     - The datasheet's run-time table against the new lines. The bandwidth
       bench is not built yet (``model_circuit_fault`` in signoff/pending).
   * - 59
     - The antiphase tests first adopted could not fail, since LOCKED needs
       four windows, the kick checked no LOCK, and entries were counted by
       FB/2's offset.
     - moderate
     - As row 56.
     - As row 52, each case run once with its rule removed.
   * - 60
     - The plan gave about 20 kOhm on VZ in one place and 10 kOhm in another.
     - minor (text)
     - 10 kOhm, as the loop dynamics need.
     - None needed. The filter has 10 kOhm on VZ (datasheet, section 2);
       rows 6 and 9 record the plan's first value.
   * - 61
     - Bench jitter dropped the npn13G2 transistors' own noise, hiding
       10.38 ps at ss.
     - serious
     - Every noise vector summed and checked against the total; stages twice
       as wide, replica half a stage.
     - ``tests/test_ring_noise.py``; row ``jitter`` at every corner.
