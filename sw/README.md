<!-- ========================================================================
     README.md   Bring-up code of surlock
     ======================================================================== -->

# sw

C bring-up code of surlock and the d_cosim shim that runs it as the APB master
in the behavioural loop model.

`bringup.c` holds a small register access layer over two platform functions,
`surlock_bus_read` and `surlock_bus_write`, and `surlock_bringup(ratio)`. The
bring-up writes DIVIDE, writes CTRL with ENABLE and CAL, and then reads STATUS
at most `SURLOCK_POLL_LIMIT` times. The code knows nothing of the simulator, so
the same files build for a target that gives the two bus functions.

The results of `surlock_bringup` are given in the following table.

| Code | Name | Meaning |
|---|---|---|
| 0 | SURLOCK_OK | LOCKED read |
| -1 | SURLOCK_ERR_RATIO | Ratio other than 24, 28 or 32, nothing written |
| -2 | SURLOCK_ERR_BUS | Error response (PSLVERR) to an access |
| -3 | SURLOCK_ERR_CAL | CAL_FAIL read |
| -4 | SURLOCK_ERR_REF | REF_LOST read |
| -5 | SURLOCK_ERR_TIMEOUT | No result within the poll limit |

`cosim_master.c` gives the bus functions for the model. It runs the bring-up
code as a coroutine (ucontext) beside ngspice and moves the APB through its
setup and access phases on each rising PCLK edge. Each bus access suspends the
code until the access phase ends, so the code polls at the bus rate, one read
every two or three PCLK cycles. The ratios to bring up come from the d_cosim
`sim_args`, one bring-up each, and the shim prints each DIVIDE and CTRL write
and each result with its simulated time for `model/behaviour.py`.

The ports of the shim's d_cosim instance are listed in the following table,
each vector with its most significant bit first.

| Port vector | Signals |
|---|---|
| Input | PCLK, PRESETN, PRDATA[15:0], PREADY, PSLVERR |
| Output | PSEL, PENABLE, PWRITE, PADDR[3:0], PWDATA[15:0], DONE |

`make cosim` (part of `make all`) builds `build/cosim/bringup.so` from these
files and the control logic's library `build/cosim/surlock_ctrl_cosim.so`
through vlnggen. The pytest suite builds the bring-up code once more against
a register file in `tests/cases/fake_bus.c`.
