<!-- ========================================================================
     README.md   Testbenches of the control logic
     ======================================================================== -->

# Testbenches of the control logic

`make logic` lints the logic with `verilator --lint-only -Wall`, compiles the
logic and both benches with `iverilog -g2012 -Wall`, and runs them in Icarus.
A warning from either tool stops the target with an error. The bench prints
`failures = N` and `cases = N`, and the reset test prints
`unknown_outputs = N`. Bench `logic` in `signoff/surlock.toml` runs the same
target. The whole target takes about 13 s of CPU.

Both benches include `surlock_ctrl_ports.svh`, which declares the bus and
output nets and places `surlock_ctrl`. Each bench declares REF, FB and PRESETN
itself, because it drives them in its own way. Register addresses and field
positions come from the package `surlock_pkg` of the logic.

## 1. Loop model

`loop_model.sv` closes the logic's loops. It generates REF and turns BAND,
NSEL, ENABLE and PRESET into FB. The ring frequency of each band comes from a
table of 16 bands from 1.82 to 4.03 GHz, whose steps fall from 7.4 % at band 0
to 3.5 % at band 15 (parameters BAND_0_GHZ, STEP_BOTTOM, STEP_TOP). While
PRESET is high the ring runs at its band frequency. While ENABLE is high and
the target N x REF lies within ±14 % of the band frequency, the integral path
settles on the target with a time constant of 300 ns and a proportional path
pulls each FB edge onto REF. Outside that range the ring sits at the edge of
the range and slips. FB carries 0.1 % of random jitter on each half period, so
in lock its edges fall up to about 50 ps either side of REF and the window
boundaries are met from both sides. The seed is fixed.

The bench controls the model through these variables.

| Variable | Default | Use |
|---|---|---|
| scale | 1.0 | Multiplies the band table, to place the target against the bands |
| ref_ppm | 0 | Reference offset |
| ref_running | 1 | REF stops low when cleared |
| fb_running | 1 | FB stops when cleared |
| slipping | 0 | The loop sits just short of the target and slips slip_per_256 cycles in 256 REF cycles; when cleared, the loop acquires again from there |
| slip_per_256 | 2.1 | Slip rate of a slipping loop |

## 2. Cases

Each case starts from a reset, and every failed check counts as one failure.
The following table lists the cases.

| Case | What is checked |
|---|---|
| registers | Reset values of pins and registers, bit masks, DIVIDE = 3 refused, every unmapped address refused, NSEL and TRIM applied while disabled, CAL without ENABLE starts nothing |
| lock_n24, lock_n28, lock_n32 | Search and lock at each ratio: CAL_DONE, no CAL_FAIL, nearest band, COUNT within the bound, LOCK, ENABLE, PRESET, NSEL |
| relock_2g4_3g2 | From lock at 2.4 GHz, DIVIDE and CAL to 3.2 GHz, lock within 10 us of the CAL write |
| outside_every_band | Band table at 0.6: CAL_FAIL from the count, band 15, never locked |
| feedback_stopped | FB dead from reset: the search ends, band 15, count 0, CAL_FAIL |
| just_below_band | Target 0.5 % below band 7: band 7 chosen, not band 6 |
| between_bands | Target midway between bands 0 and 1, the widest step: either is chosen, no CAL_FAIL, lock |
| top_band | Target 2 % above band 15: band 15 chosen, lock |
| manual_band | MANUAL with BAND = 6: lock with no search, TRIM held while ENABLE is high and applied after |
| slipping_loop_2_1, _2_5 | Loop slipping 2.1 and 2.5 cycles in 256, whose four-window sums fall 2 or 3 counts short: LOCK never rises, LOST never set, CAL_FAIL after 256 windows |
| loss_of_lock | Loop slipping 6 cycles in 256 after lock: LOST set, LOCKED and LOCK cleared, LOST cleared by writing 1 |
| reference_loss | REF stopped between the setup and access phases of a STATUS read: the read completes, LOCK falls within 68 PCLK cycles, REF_LOST set, the bus answers, CAL clears REF_LOST and it sets again, lock after REF returns |
| watchdog_pclk25, _pclk50, _pclk100 | PCLK at 25, 50 and 100 MHz, REF +200, -200 and +200 ppm, 100,000 REF cycles in lock: no REF_LOST, no LOST, LOCK never falls |
| poll_after_cal_pclk25, _pclk100 | CAL written while locked and STATUS read back to back: LOCKED, LOST and CAL_FAIL never seen, CAL_DONE not seen in the first 3 us, PRESET high and ENABLE low 1 us after the write |
| divide_while_locked | DIVIDE written while locked at 25 MHz PCLK: LOCK low 1 ps after the write's edge and at the next REF edge, NSEL held while ENABLE is high, lock at the new ratio after CAL |
| slip_per_256_after_lock, slip_per_1024_after_lock | Loop slipping once in 256 and once in 1,024 REF cycles from lock on: LOST between two and three slip periods after the slipping starts (within a window and 0.5 us of the third slip), the bring-up code's rule applied to STATUS returns its LOST error, and at one slip in 256 the loss comes inside its 16-window hold; after the loop recovers, LOCKED and LOCK stay low for 48 windows, also once LOST is cleared, and the next enable (256) or CAL (1,024) locks again |
| trim_while_locked | TRIM written while locked: LOCK stays high, PENDING set, TRIM pin unchanged; the next CAL applies it and clears PENDING |
| divide_cal_divide_cal | At 100 MHz PCLK, from lock at 2.4 GHz, DIVIDE 28, CAL, DIVIDE 32, CAL within 200 ns, the second CAL written before the first was echoed: lock at 3.2 GHz in the nearest band, no CAL_FAIL |
| divide_in_acquisition | DIVIDE written after CAL_DONE and before LOCKED, no CAL: PENDING set, LOCKED never read and LOCK never high for 30 us, NSEL held; the next CAL locks at the new ratio |
| divide_in_search | DIVIDE written 1 us into a search: NSEL unchanged to the end, the search chooses the band for the old ratio without CAL_FAIL, no lock at the old ratio; the next CAL locks at the new ratio |
| divide_rewritten_locked | The same DIVIDE written again while locked: LOCK stays high, PENDING clear |
| cal_in_settle_n24, _n28, _n32 | ENABLE written at a ratio that takes the other decision on bit 3, then DIVIDE and CAL: the CAL reaches the sequencer inside the settling step, and the search ends in lock at the new ratio, in the nearest band, without CAL_FAIL |
| manual_while_locked | BAND written while locked in search mode leaves LOCK high; MANUAL then set with that band: LOCK low 1 ps after the write's edge, the band in use held under the running loop, PENDING set; CAL in manual mode locks in the written band |

Throughout every case the bench also checks on each REF edge that PRESET is
the complement of ENABLE, that NSEL is never 3, that NSEL and TRIM change only
while ENABLE is low on both sides of the edge, and that BAND never changes
while ENABLE was high before the edge.

The rule of the bring-up code is modelled by the task `bringup_poll`, with its
result codes and hold time copied from `sw/bringup.h`. Two cases read internal
signals of the logic: cal_in_settle checks the sequencer's state when the CAL
arrives (`dut.u_search`), and divide_cal_divide_cal checks that the second CAL
was written before the first was echoed (`dut.u_regs`).

## 3. Reset test

`reset_test.sv` holds every input at a known level, asserts PRESETN with no
clock running, and samples every output in reset, with PCLK alone running, after
the release with REF and FB still stopped, during reads of all 16 addresses,
and again with all clocks running. It prints how many output ports were
unknown or floating at any of these points.
