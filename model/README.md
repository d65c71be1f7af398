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
| Ring oscillator | `vco.va` | Band tables of frequency, VCTRL gain and VZ gain; VCTRL and VZ reach the frequency through the replica pole; phase integrated as a quadrature pair at the ring frequency over 4; a drift input that moves every band by its own shift |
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

## Drift input

The oscillator's `drift` pin is a voltage share from 0 to 1 V. At a share s,
band b runs at `f<b> + s * df<b>` at VMID, so a PWL source on the pin moves
the band table continuously from one table to another. Every deck but the
drift cases ties the pin to ground and leaves each `df<b>` at 0.

| Pin or parameter | Meaning |
|---|---|
| `drift` | Share of the band shifts, 0 to 1 V |
| `df0` to `df15` | Frequency change of each band at a share of 1 (Hz) |

The drift cases start from the band table at one end of the temperature and
supply range and shift each band to the other end's table. Bench `model` fits
both tables in one ngspice session of the ring deck (`fit_extreme_tables` in
`benches/fits.py`). The ends are listed in the following table.

| End | Temperature | VDD | VCC |
|---|---|---|---|
| cold | -40 C | 1.26 V | 3.465 V |
| hot | 125 C | 1.14 V | 3.135 V |

The session moves to an end by `alterparam vdd` and `alterparam vcc`, then
`reset`, then `option temp`, because reset reloads the header's own `.temp`.
Every analysis there must report the end's temperature. At tt, band 10 at the
hot end gave 3.25477 GHz and VMID 1.51339 V both ways, in this session and in
a deck whose header held `.temp 125` and the hot supplies, so the kit's
devices follow the temperature set this way. At ss, whose corner is the hot
end, the corner's table and the hot end's both gave 3.184 GHz in band 14 and a
VMID of 1.5059 V. KLU is off in this session, since it lost band 10's
operating point at the hot end at tt.

At each end the band search is walked for 2.8 and 3.2 GHz on the corner's band
table scaled by the nearest band run at that end. Band 8 and every band
estimated within 6 % of a target are run, as are the bands that the search may
pick at the other end. Each run is a band table run cut to nine periods of the
band's estimate. Bands not run take the scaled estimate. The VCTRL and VZ
gains, the pump currents and VMID stay those of the corner, so the pumps'
compliance window is held at the narrower end's margins about VMID.

A drift case (`drift_case`) runs the bring-up at 3.2 GHz from reset on one
end's table. LOCK rises 6.7 to 7.6 us after reset, the share ramps from 0 at
8.5 us to 1 at 11.5 us, and from 13.5 us the run ends as soon as LOCK is high
with VCTRL at least 50 mV inside the window, or when the bus master's program
has returned. The bus master's steps are the ratio and `retry=32`, so a
bring-up that returns LOST is followed by a new bring-up, which recalibrates
at the drifted table. The case has held lock when LOCK stays high from before
the ramp to the end without LOST. It has been lost and relocked when LOCK fell
within three slipped cycles of its rise, the bring-up returned its LOST error,
and LOCK rose again after the new CAL. The slips are counted as FB edges less
REF edges, read in the middle of each reference period. A case whose VCTRL
ends within 50 mV of a window edge is printed as railed, because the loop can
still hold lock on VZ there.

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
| `drift_case` | Bring-up at N = 32 on the band table of one end of the range, drifted to the other's, and a second bring-up after LOST | 13.5 us, or until LOCK is back | |

A run with the bus master ends once the master's program has returned (a
`stop when` on its done output), since a bring-up holds LOCKED for 16 windows
before it returns; `RUN_US` gives each run's longest length.

`python3 model/behaviour.py PARAMETERS.json FOLDER [charge step bringup reach relock drift]`
runs them by hand (`reach` runs `out_of_reach`, and `drift` both drift cases
at 3.2 GHz on a parameter set that holds the two ends' tables) and prints each
figure as `name = number`.
