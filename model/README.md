<!-- ========================================================================
     README.md   Behavioural loop model of surlock
     ======================================================================== -->

# model

Behavioural loop of surlock in ngspice, run by `behaviour.py` with a
`LoopParameters` set (`parameters.py`) fitted at one corner. The runs start
ngspice through the bench runner (`benches/runner.py`) and read their tables
with `benches/measure.py`; neither imports the model.

## Blocks

The following table lists the pieces of the model deck.

| Block | Source | Form |
|---|---|---|
| Ring oscillator | `vco.va` | Band tables of frequency, VCTRL gain and VZ gain; VCTRL and VZ reach the frequency through the replica pole; phase integrated as a quadrature pair at the ring frequency over 4 |
| CML /2 /2 | `vco.va` | The phase division by 4 above, in place of the two dividers |
| Counter /6 /7 /8 | deck | Three XSPICE d_fdiv, one picked by NSEL, CK to FB as fitted by the counter deck at the corner (180 ps in a parameter set without it) |
| Interleaved PFD | deck | XSPICE flops and gates: divide-by-2 halves, rising and falling PFDs, OR merge, network with t_d, equal pulse shrink |
| Pumps and filter | `pump.va` | Main pump into C1, aux pump into VZ with Rz and C2 to VMID, currents by band, preset switches, compliance window |
| Control logic | `surlock_ctrl_cosim.v` | `rtl/surlock_ctrl.sv` through d_cosim (Verilator, vlnggen), one input and one output vector |
| Bus master | `sw/` | C bring-up code through a second d_cosim instance |

The detector's pulse shrink, its charge gain and its lock offset are fitted to
the corner's net charge sweep (`charge_fit`), which the fit must meet within
10 % of the sweep's span. The sweep is taken as measured in band 8, so the
fitted gain is relative to that band's main pump current. TRIM is not modelled,
and the pump currents are those of the trim at which they were fitted.

## Time step

Three bounds keep the edges exact at a coarse step. Each REF edge has a PWL
point at its threshold crossing. The oscillator halves its step towards each
output crossing down to 0.2 ps and otherwise takes 50 steps a cycle of its
divided output. The pump model holds the step to 3 ps while the detector is
active. The trapezoidal rule lags the quadrature pair by about 0.12 % of its
frequency at 50 steps a cycle, which the loop takes up as a small VCTRL offset.

## Runs

The following table gives the runs of `behaviour.py` and their CPU time
with the typical parameters of `tests/typical_loop.py`, one thread each, taken
with a load of about seven on the machine's eight cores.

| Function | Run | Length | CPU (s) |
|---|---|---|---|
| `model_charge` | Detector and pumps with FB from a source, -60 to +60 ps | 1.16 us | 0.7 |
| `step_response` | Fixed band at a ratio's frequency (2.8 GHz unless given), 200 ps REF step after 3 us | 4 us | 19 |
| `bringup` | C bring-up from reset at N = 24, 28 and 32, and with REF stopped at 3 us | until each returns | 55, 56, 71, 28 (10 us runs) |
| `out_of_reach` | Bring-up at N = 32 with the band tables scaled so that the top band reaches 0.9 of 3.2 GHz, CAL_FAIL expected | until it returns | 53 (6 us run) |
| `relock_us` | Bring-up at N = 24, then N = 32 from the DIVIDE write | until both return | 149 (20 us run) |
| `early_cal` | DIVIDE written for another ratio, ENABLE, then the bring-up, whose CAL lands in the first settling step | until it returns | |
| `antiphase_start` | Bring-up at N = 28 with the reset setting FB's divide-by-2 flop, watched for leaving antiphase and for LOCK | 10 us | |

A run with the bus master ends once the master's program has returned (a
`stop when` on its done output), since a bring-up holds LOCKED for 16 windows
before it returns; `RUN_US` gives each run's longest length.

`python3 model/behaviour.py PARAMETERS.json FOLDER [charge step bringup reach relock]`
runs them by hand (`reach` runs `out_of_reach`) and prints each figure as
`name = number`.
