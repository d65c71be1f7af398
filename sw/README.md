<!-- ========================================================================
     README.md   Bring-up code of surlock
     ======================================================================== -->

# sw

C bring-up code of surlock and the d_cosim shim that runs it as the APB master
in the behavioural loop model.

`bringup.c` holds a small register access layer and `surlock_bringup(ratio)`.
The platform gives three functions: `surlock_bus_read` and `surlock_bus_write`
for the bus, and `surlock_time_ns`, a free-running time in ns that may wrap,
since only differences of under 4 s are taken. The code knows nothing of the
simulator, so the same files build for a target that gives these functions.

The bring-up first makes sure that REF runs. It must be called no sooner
than 2.0 us after both supplies are in range, since the ring bias's pump
reference IBM settles within 1 % only 1.98 us after that at worst (bench
`powerup` at tt, ss and ff, largest at ss, whole CI run of fc32da3), and a
search started earlier counts bands on a ring that still runs slow. When
STATUS shows REF_LOST, it writes 1 to clear it and reads again until the bit
stays clear, which the watchdog allows only once REF toggles again. It then writes DIVIDE, writes
CTRL with ENABLE and CAL, and polls STATUS. It returns success only when
LOCKED has been read on every poll for `SURLOCK_HOLD_NS` without LOST. The
hold of 10.6 us covers 16 windows of 640 ns and the delay of the status
crossing at 25 MHz PCLK.
A read without LOCKED starts the hold again. REF_LOST, CAL_FAIL and LOST end
the bring-up with an error, and so does `SURLOCK_TIMEOUT_NS` (250 us) from the
CAL write, which lies beyond the logic's own lock time-out of 256 windows
(164 us) after a search of up to 5 us and the hold. Every error return first
writes 0 to CTRL, so the loop is left disabled. After a REF_LOST error, the
next call waits, within the same time bound, for REF to return before it
writes CAL again.

A loop that slips slowly can pass the hold. The logic sets LOST within three
slips, so at one slip in 1,024 REF cycles the loss comes 32 to 48 windows after
lock, after the bring-up has returned success. The application must watch
STATUS.LOST or the LOCK pin after bring-up.

A loop whose held band drifts out of its fine range with temperature or
supply slips, and the logic sets LOST. The bring-up code never recalibrates
by itself: LOST ends the bring-up with `SURLOCK_ERR_LOST`, or shows in STATUS
after it has returned, and the loop is left disabled. The caller then calls
`surlock_bringup` again, whose CAL clears LOST and searches the band anew at
the present temperature and supply.

The results of `surlock_bringup` are given in the following table.

| Code | Name | Meaning |
|---|---|---|
| 0 | SURLOCK_OK | LOCKED held for the hold time without LOST |
| -1 | SURLOCK_ERR_RATIO | Ratio other than 24, 28 or 32, with no write but the disabling one |
| -2 | SURLOCK_ERR_BUS | Error response (PSLVERR) to an access |
| -3 | SURLOCK_ERR_CAL | CAL_FAIL read |
| -4 | SURLOCK_ERR_REF | REF_LOST read after CAL, or REF absent for the whole time bound before it |
| -5 | SURLOCK_ERR_TIMEOUT | No result within the time bound |
| -6 | SURLOCK_ERR_LOST | LOST read |

`cosim_master.c` gives the bus functions for the model. It runs the bring-up
code as a coroutine (ucontext) beside ngspice and moves the APB through its
setup and access phases on each rising PCLK edge. Each bus access suspends the
code until the access phase ends, so the code polls at the bus rate, one read
every two or three PCLK cycles. Its `surlock_time_ns` is the simulator's time.
The steps come from the d_cosim `sim_args`. A bare ratio runs one bring-up,
and `retry=N` runs the bring-up for N only when the one before it returned an
error, as a caller does after LOST (`enable` and `divide=N` write CTRL and
DIVIDE alone). The shim prints each bus write and each result with its
simulated time for `model/behaviour.py`. In the model with the typical parameters of
`tests/typical_loop.py` and its 50 MHz PCLK, a bring-up at N = 28 read LOCKED
6.7 us after reset and returned success at 17.3 us, after the hold.

The ports of the shim's d_cosim instance are listed in the following table,
each vector with its most significant bit first.

| Port vector | Signals |
|---|---|
| Input | PCLK, PRESETN, PRDATA[15:0], PREADY, PSLVERR |
| Output | PSEL, PENABLE, PWRITE, PADDR[3:0], PWDATA[15:0], DONE |

`make cosim` (part of `make all`) builds `build/cosim/bringup.so` from these
files and the control logic's library `build/cosim/surlock_ctrl_cosim.so`
through vlnggen. The pytest suite (`tests/test_bringup.py`) builds the
bring-up code once more against a register file in `tests/cases/fake_bus.c`,
whose clock advances 60 ns an access and starts just below its wrap, and
builds the shim against an APB slave in `tests/cases/apb_slave.c`.
