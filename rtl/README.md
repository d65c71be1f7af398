<!-- ========================================================================
     README.md   Control logic of surlock
     ======================================================================== -->

# Control logic

The control logic runs the band search, releases the loop, detects lock and
its loss, watches the reference, and holds the register block. It has three
clock domains. The sequencer runs on REF, the feedback counter on FB, and
the APB register block with the reference watchdog on PCLK, so the bus keeps
answering when REF stops. The top module is `surlock_ctrl` in
`surlock_ctrl.sv`, and every file here is synthesisable SystemVerilog with a
`timescale` of 1 ns / 1 ps. The package `surlock_pkg` must be read ahead of
the modules, which import it.

| File | Contents |
|---|---|
| `surlock_ctrl.sv` | Top level, reset synchronisers and crossings |
| `surlock_regs.sv` | APB registers, status masking, reference watchdog (PCLK) |
| `surlock_search.sv` | Sequencer, band search, lock detection (REF) |
| `surlock_fbcount.sv` | Feedback edge counter (FB) |
| `surlock_handshake.sv` | Toggle handshake for a word between two clocks |
| `surlock_sync.sv` | Two-flop synchroniser, also used as reset synchroniser |
| `surlock_pkg.sv` | Register addresses, field positions, reset values and the layouts of the crossing words |

## 1. Ports

The ports of `surlock_ctrl` are listed in the following table.

| Port | Direction | Width | Description |
|---|---|---|---|
| REF | input | 1 | 100 MHz reference, clock of the sequencer |
| FB | input | 1 | Feedback from the counter, 100 MHz in lock and up to 214 MHz during the search |
| PCLK | input | 1 | Bus clock, 25 to 100 MHz, independent of REF |
| PRESETN | input | 1 | Bus reset, active low, asserted asynchronously and released to the PCLK, REF and FB domains through reset synchronisers |
| PSEL, PENABLE, PWRITE | input | 1 | APB control |
| PADDR | input | 4 | Word address |
| PWDATA | input | 16 | Write data |
| PRDATA | output | 16 | Read data, 0 outside a read |
| PREADY | output | 1 | Always 1 |
| PSLVERR | output | 1 | Error response for a write of NSEL = 3 to DIVIDE and for any access to addresses 6 to 15 |
| LOCK | output | 1 | Equal to STATUS.LOCKED |
| ENABLE | output | 1 | Loop running: PFD flops out of reset, preset switches open |
| PRESET | output | 1 | Complement of ENABLE, from its own flop on the same edge |
| BAND | output | 4 | Band code to the ring, 8 after reset; never changes while ENABLE is high |
| NSEL | output | 2 | 0 for /24, 1 for /28, 2 for /32; loaded only while the loop is disabled or on the first settling cycle of a search |
| TRIM | output | 3 | Pump trim, 3'b100 after reset; loaded like NSEL |

## 2. Registers

The registers are described in the following table. Addresses are word
addresses, and bits not listed read 0.

| Address | Register | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | CTRL | 0 ENABLE | R/W | 0 | Loop enable |
| | | 1 CAL | W1, R | 0 | A write of 1 starts the band search; reads 1 until the search has released the loop |
| | | 2 MANUAL | R/W | 0 | Use the written BAND, no search |
| 1 | DIVIDE | 1:0 NSEL | R/W | 0 | 3 is refused with PSLVERR and leaves the register unchanged; applied by the next CAL or enable |
| 2 | BAND | 3:0 | R/W | 8 | Written band for manual mode, applied by the next CAL or enable; reads the band in use |
| 3 | TRIM | 2:0 PUMP_TRIM | R/W | 4 | Pump trim, applied by the next CAL or enable |
| 4 | STATUS | 0 LOCKED | R | 0 | Locked at the written ratio and, in manual mode, the written band, with no settings change waiting or crossing |
| | | 1 CAL_DONE | R | 0 | The last CAL has released the loop |
| | | 2 CAL_FAIL | R | 0 | The last CAL failed |
| | | 3 LOST | R/W1C | 0 | Lock was lost since the last clear or CAL; LOCKED stays low until the next CAL or enable |
| | | 4 REF_LOST | R/W1C | 0 | The reference stopped; set again while it stays stopped. LOCKED stays low until the REF domain has echoed a CAL or a settings change made after the stop |
| | | 5 PENDING | R | 0 | A written DIVIDE, TRIM or, in manual mode, BAND is not yet applied |
| 5 | COUNT | 7:0 | R | 0 | Feedback count of the band chosen by the last search |

## 3. Sequence

After reset the loop is disabled. PRESET is high, ENABLE low and BAND is 8.
A write of CAL with ENABLE set starts the band search. Its first REF cycle
(state LOAD) loads the written NSEL and TRIM, and sets BAND to 8. The ring
then settles for 20 REF cycles, FB edges are counted over W = 64 REF cycles,
and bit 3 is kept when the count is below W. Bits 2, 1 and 0 follow in the same
way. Band b + 1 has then been counted as the lowest code refused, unless b is
15, and the band whose count lies nearer W is chosen. Only when every code was
refused is band 0 counted in a fifth step. The search takes four steps of
about 91 REF cycles (3.6 us). PRESET falls, ENABLE rises and the chosen band is
applied on the same REF edge when the search ends. ENABLE set without CAL, and
CAL in manual mode, load the settings in the same way and release the loop
after 20 REF cycles of preset, with the band in use or the written band.

A CAL restarts the search from LOAD in whatever state it arrives, a settling
step included, so every search loads the written ratio and settles whole before
its first count. A CAL written before the REF domain has echoed the previous
one is held in the PCLK domain and sent as a new request as soon as the echo
arrives, so the search restarts with the settings of the newest write.

While the loop runs, FB is counted over consecutive windows of W REF cycles.
LOCKED is set when four consecutive windows sum to 4W ± 1. From the next
window on, a signed slip count accumulates each window's count minus W. The
windows follow each other with no gap, so in phase lock this count stays within
±1, and every slipped cycle moves it by one. LOCKED is cleared and LOST set
when the slip count leaves ±2 or a sum of four leaves 4W ± 2, so a loop that
slips is flagged within three slips however slowly it slips, and a loop that
slips twice or more in 256 REF cycles never reads as locked. LOST holds LOCKED
and the LOCK pin low until the next CAL or the next time the loop is enabled,
even when LOST is cleared by writing 1. CAL_FAIL is set when the chosen band's
count differs from W by more than half the largest band step plus two counts,
or when a search is not followed by lock within 256 windows. A count that does
not arrive within 32 REF cycles of its window (FB stopped) reads as 0.

NSEL, TRIM and, in manual mode, BAND reach the pins only while the loop is
disabled or on the LOAD cycle of a search, which is one REF cycle after ENABLE
has fallen. A write while the loop runs therefore waits for the next CAL or
enable, and STATUS.PENDING stays set until it is applied. LOCKED and the LOCK
pin are allowed only while the applied NSEL equals DIVIDE and, in manual mode,
the applied band equals BAND. The comparison uses the register values that the
current write will leave, so a write of DIVIDE, BAND or CTRL that makes them
differ, or clears ENABLE, drops LOCK on the PCLK edge that takes it, whether
the loop is searching, acquiring or locked. The REF domain makes the same
comparison, so it never reports lock at a ratio other than the written one. A
rewrite of the same value and a TRIM write leave LOCK alone.

A write that changes ENABLE, MANUAL, NSEL or, in manual mode, BAND marks the
settings pending. A pending change flips the settings identifier of the
settings word, and the word takes the register values at that flip. The flip
waits until the REF domain has echoed the previous one, and the changes
written meanwhile go with the next flip, so two writes in a row never cancel.
A write that clears ENABLE is kept until a flip carries ENABLE low, even when
ENABLE has been written 1 again by then. ENABLE written 0 then 1 therefore
reaches the sequencer as two words, which disable the loop and enable it
again, however close the writes are. The REF domain
registers the echo on the edge at which it acts on the word, and on that edge
it clears its lock flag and its window history. LOCKED and the LOCK pin stay
low from the write until the echo arrives, so the lock flag that comes back
with the echo is judged afresh on the new settings. A CAL has an identifier of
its own, and a CAL written while a settings flip is crossing is sent at once
with the newest values, since it restarts the search anyway.

The watchdog in the PCLK domain synchronises a flop that REF toggles on every
eighth edge, and sets REF_LOST when that level has not changed for 64 PCLK
cycles. REF_LOST clears LOCKED and the LOCK pin, and it also sets a hold,
because the REF domain keeps its lock flag through the stop. The hold keeps
LOCK low until the next echo of a CAL or of a settings change, which only a
running REF domain can send, and a write alone never ends it. A write of 1 to
REF_LOST clears the bit only once REF toggles again. A window that spans the
stop counts the loop as lost, so STATUS.LOST is normally set too. A CAL or
ENABLE written 0 then 1 restarts the loop once REF returns.

LOST crosses to the PCLK domain as a level. The REF domain sets it with the
loss and clears it on the edge that takes a CAL or sees ENABLE low, which is
also the edge that echoes the CAL. STATUS.LOST is set on the rising edge of
that level, and only while the status is not masked, so a loss of the old lock
is never reported after a new CAL. A write of CAL clears LOCKED, CAL_DONE,
CAL_FAIL, LOST and REF_LOST at once, restarts the watchdog, and masks the
REF-domain status until the REF domain echoes that request.

## 4. Clock-domain crossings

Every crossing uses one of the two modules `surlock_sync` and
`surlock_handshake`, as listed in the following table.

| Signal | From | To | Scheme |
|---|---|---|---|
| PRESETN release | PRESETN | PCLK, REF, FB | Reset synchroniser (`surlock_sync`, d tied high) |
| Settings word (CAL and settings identifiers, ENABLE, MANUAL, BAND, NSEL, TRIM) | PCLK | REF | Toggle handshake, resent whenever idle; the values other than TRIM are those of the last identifier flip |
| Status word (echoed CAL and settings identifiers, search running, CAL_DONE, CAL_FAIL, locked, LOST level, applied band, NSEL and TRIM, count) | REF | PCLK | Toggle handshake, resent whenever idle |
| Window mark | REF | FB | Two-flop synchroniser of a toggle |
| Window count | FB | REF | Toggle handshake started by each mark |
| Watchdog toggle | REF | PCLK | Two-flop synchroniser |

The words cross whole, so the PCLK domain never sees a status made of two
moments. Their layouts are the packed structures `settings_t` and `status_t`
of the package. The echoed identifiers travel inside the status word, which is
what lets a poll right after CAL see only the new search, and LOCK see only a
lock flag judged on the settings written. The applied settings travel with the
REF domain's lock flag, so PENDING and the comparison that allows LOCK see the
settings of the same moment as the lock.

## 5. Parameters

The parameters of `surlock_search` and `surlock_regs` are given in the
following table. COUNT_BITS is a constant of the package, because it also
sets the width of the status word.

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW | 64 | W, REF cycles of one count |
| SETTLE | 20 | REF cycles of settling before each count (0.2 us) |
| BAND_STEP | 5 | Largest band step in counts, 7.4 % of W rounded up |
| LOCK_WINDOWS | 256 | Windows after a search within which lock must come |
| WAIT_LIMIT | 32 | REF cycles to wait for a window count |
| COUNT_BITS | 8 | Counter width, saturating at 255 |
| WATCHDOG_LIMIT | 64 | PCLK cycles without a reference toggle before REF_LOST |

## 6. Size

A plain Yosys synthesis (read_slang, synth, dfflegalize to flops with an
asynchronous reset, dfflibmap, abc) on the typical 1.2 V standard-cell Liberty
of the PDK gives 1291 cells, 285 of them flip-flops, and 24,655 um² of cell
area, with no latch. This is not the result of the OpenROAD flow.
