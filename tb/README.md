<!-- ========================================================================
     README.md   Testbenches of the control logic
     ======================================================================== -->

# Testbenches of the control logic

`make logic` lints the logic with `verilator --lint-only -Wall`, compiles the
logic and both benches with `iverilog -g2012 -Wall`, and runs them in Icarus.
A warning from either tool stops the target with an error. The bench prints
`failures = N` and `cases = N`, and the reset test prints
`unknown_outputs = N`. Bench `logic` in `signoff/surlock.toml` runs the same
target. The whole target took 18 s of CPU at d959956.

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
| swing_cycles | 0 | When not 0, the loop's pull is off and FB runs above and below the target in turn, so its phase ramps up and down by swing_cycles, starting half way up a ramp |
| swing_ns | 2560 | Time of each ramp of the swing |

The bench also moves PCLK against REF by setting `pclk_delay`, which stretches
the next high phase of PCLK once.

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
| slip_per_256_after_lock, slip_per_1024_after_lock | Loop slipping once in 256 and once in 1,024 REF cycles from lock on: LOST between two and three slip periods after the slipping starts (within a window and 0.5 us of the third slip), the bring-up code's rule applied to STATUS returns its LOST error, and at one slip in 256 the loss comes inside its 16-window hold; after the loop recovers, LOCKED and LOCK stay low for 48 windows, also once LOST is cleared; after the next enable (256) or CAL (1,024) the bring-up rule returns success, so LOCKED holds for 16 windows without LOST |
| trim_while_locked | TRIM written while locked: LOCK stays high, PENDING set, TRIM pin unchanged; the next CAL applies it and clears PENDING |
| divide_cal_divide_cal | At 100 MHz PCLK, from lock at 2.4 GHz, DIVIDE 28 and CAL, then DIVIDE 32 and CAL, each pair back to back and all four within 200 ns; the second DIVIDE lands after the first CAL has reached the sequencer and before its echo, and so does the second CAL: two CAL arrivals, the first carrying and loading 28 and the second 32, then lock at 3.2 GHz in the nearest band, no CAL_FAIL |
| divide_in_acquisition | DIVIDE written after CAL_DONE and before LOCKED, no CAL: PENDING set, LOCKED never read and LOCK never high for 30 us, NSEL held; the next CAL locks at the new ratio |
| divide_in_search | DIVIDE written 1 us into a search: NSEL unchanged to the end, the search chooses the band for the old ratio without CAL_FAIL, no lock at the old ratio; the next CAL locks at the new ratio |
| divide_rewritten_locked | The same DIVIDE written again while locked: LOCK stays high, PENDING clear |
| cal_in_settle_n24, _n28, _n32 | ENABLE written at a ratio that takes the other decision on bit 3, then DIVIDE and CAL: the CAL reaches the sequencer inside the settling step, and the search ends in lock at the new ratio, in the nearest band, without CAL_FAIL |
| manual_while_locked | BAND written while locked in search mode leaves LOCK high; MANUAL then set with that band: LOCK low 1 ps after the write's edge, the band in use held under the running loop, PENDING set; CAL in manual mode locks in the written band |
| enable_toggle_pclk25, _pclk50, _pclk100 | From lock at 2.8 GHz, TRIM written, then CTRL 0 and CTRL 1 back to back and with 1, 2, 3, 4, 6 and 8 idle cycles between: each pair drops LOCK, restarts the loop once (one PRESET rise), applies the TRIM and locks again within 10 us; then MANUAL set with the band in use, CTRL 0 and CTRL 1, three writes back to back, the last two while the first is crossing: the same restart in manual mode |
| reference_stop_pclk25, _pclk50, _pclk100 | REF stopped for 3 us just after a window closes, then REF_LOST cleared once REF runs: LOCKED never read and LOCK never high for 8 windows, LOST set by the window that spans the stop, lock after the next CAL |
| enable_without_reference_pclk25, _pclk50, _pclk100 | REF stopped while locked, CTRL 0 and CTRL 1 written back to back once REF_LOST is set, REF back 3 us after the stop (0.5 us after the writes at 25 MHz) and REF_LOST cleared: the loop restarts once and locks |
| manual_without_reference_pclk25, _pclk50, _pclk100 | REF stopped while locked in search mode, BAND written with the band in use and MANUAL set once REF_LOST is set, so the sequencer keeps running as it was; REF back and REF_LOST cleared: lock in that band without a restart, and LOCK not high before four windows after REF returned |
| cal_against_lost | At 50 MHz PCLK, from lock, the loop slips 32 cycles in 256 from a window boundary, so LOST comes with the count of that window, and CAL is written from about four PCLK cycles before the window end to five after it, in steps of one cycle, eight times over with PCLK moved 7 ns against REF each time: the bring-up rule returns success after each of the 72 CALs, never the LOST error of the old lock. In 39 of them the sequencer flags the loss before it takes the CAL, with the CAL written from 110 ns before the loss to 26 ns after it |
| phase_swing | From lock, the phase of FB ramps up and down by 3.6 cycles, one ramp every four windows, starting at a window boundary: LOST set and LOCK low, while the slip count stays within ±2, so the four-window sums alone flag it |

Throughout every case the bench also checks on each REF edge that PRESET is
the complement of ENABLE, that NSEL is never 3, that NSEL and TRIM change only
while ENABLE is low on both sides of the edge, and that BAND never changes
while ENABLE was high before the edge. LOCK is checked on each of its edges and
on each PCLK edge: never high while PRESET is high, never rising while REF is
stopped, never high once REF has been stopped for 68 PCLK cycles, and never
rising within four windows (2.56 us) of ENABLE rising, of REF returning, or of
the writes with which a case restarts the loop.

The rule of the bring-up code is modelled by the task `bringup_poll`, with its
result codes and hold time copied from `sw/bringup.h`. Some cases read
internal signals of the logic. cal_in_settle checks the sequencer's state when
the CAL arrives (`dut.u_search`). divide_cal_divide_cal starts its second pair
of writes when the word with the first CAL leaves the REF side's synchroniser
(`dut.u_settings`), checks the settings that each CAL carries to the sequencer,
and checks against `dut.u_regs` when each write came. The REF stop cases, the
CAL sweep and the phase swing start at the sequencer's window boundary, and
the phase swing reads its slip count.

## 3. Planted faults

Each rule of the settings and LOST crossings and of the lock detector is
taken out by a patch in `tests/faults/`, and bench `logic` must fail on a copy
with it applied. `make logic-rules` applies each patch to a copy of `rtl/` and
`tb/` under `build/logic/rules/`, runs `make logic` there, and prints the
failed checks and the cases that fail. The target fails when a copy does not
run or passes. The following table gives the result of `make logic-rules` at
d959956, which took 3.8 minutes of CPU. Each patch is also a fault of
`signoff/surlock.toml` on row `logic_bench`.

| Patch | Rule taken out | Failed checks | Cases that fail |
|---|---|---|---|
| `lock_bound_wide` | LOCKED set on four windows within 4W ± 1, not ± 2 | 6 | slipping_loop_2_1, _2_5 |
| `settings_not_held` | LOCK held low while a settings change waits or crosses | 43 | enable_toggle_pclk25, _pclk50, _pclk100 |
| `settings_flip_unechoed` | Settings identifier flips only after the echo of the last flip | 44 | enable_toggle_pclk25, _pclk50, _pclk100, enable_without_reference_pclk25, _pclk50, _pclk100 |
| `settings_word_live` | Settings word keeps the values of the last flip, and a clear of ENABLE waits for a flip that carries it | 14 | enable_toggle_pclk25, _pclk50, _pclk100, enable_without_reference_pclk25, _pclk50, _pclk100 |
| `settings_disable_merged` | A clear of ENABLE waits for a flip that carries it | 8 | enable_toggle_pclk25, _pclk50, _pclk100 |
| `settings_flag_kept` | REF domain clears its lock flag and window history on a settings change | 3 | manual_without_reference_pclk25, _pclk50, _pclk100 |
| `ref_lost_hold_on_write` | REF_LOST's hold on LOCK ends only on an echo, never on a write | 6 | reference_stop_pclk25, _pclk50, _pclk100 |
| `lost_as_toggle` | LOST crosses as a level that the new search clears | 7 | cal_against_lost |
| `lost_under_mask` | STATUS.LOST set only while the status is not masked by a CAL | 15 | cal_against_lost |
| `cal_again_dropped` | A CAL written before the last CAL's echo is held and sent after it | 5 | divide_cal_divide_cal |
| `slip_not_cleared` | Slip count cleared when LOCKED is set | 69 | slip_per_256_after_lock, slip_per_1024_after_lock, cal_against_lost |
| `loss_sum_removed` | LOST set when a sum of four windows leaves 4W ± 2 | 2 | phase_swing |

## 4. Reset test

`reset_test.sv` holds every input at a known level, asserts PRESETN with no
clock running, and samples every output in reset, with PCLK alone running, after
the release with REF and FB still stopped, during reads of all 16 addresses,
and again with all clocks running. It prints how many output ports were
unknown or floating at any of these points.
