<!-- ========================================================================
     README.md   surlock clock PLL IP
     ======================================================================== -->

# surlock

surlock is a 2.4 to 3.2 GHz integer-N clock PLL for the network-on-chip fabric
of a SiGe BiCMOS switch chip on IHP SG13G2. A 100 MHz reference is multiplied by
N = 24, 28 or 32. The oscillator is a ring of three differential npn13G2 CML
stages with replica-biased sg13_hv loads and a 4-bit band bank. Phase is
detected by an interleaved PFD, and a self-biased pair of charge pumps keeps
the loop gain constant over process. Every analog block is a transistor-level
circuit on the PDK.

```
REF 100 MHz --> interleaved PFD --UP/DN--> main pump -> C1 (VCTRL) ----> ring VCO --+--> CML buffer --> OUTP/OUTN
                (/2 flops, rise                aux pump -> VZ (10k || C2) -> (3 CML    |    2.4-3.2 GHz
                 and fall PFDs,                                             stages,   |
                 OR, INV-AND)                                               4-bit     |
                   ^                                                        bands)    |
                   |  FB 100 MHz                                                      |
                   +---- TSPC /6,/7,/8 <-- CML to CMOS <-- CML /2 <-- CML /2 <--------+
```

## Results

The following table gives the figures reached so far. Each names the bench
that made it and whether it comes from the model, the schematic or an
extracted layout. The interleaved PFD is drawn, and every bench that holds it
simulates its extracted netlist ("extracted PFD"); the other blocks are
schematics. The figures come from the whole CI run of fc32da3. Rows that are
not met, and parts of the specification not built yet, are listed in
`signoff/pending`.

| Figure | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lock error over the last ten of 100 cycles after a 200 ps step, 2.8 GHz (ps) | 3.42 | 3.31 | 2.47 | 60 | bench loop, settling run | schematic (ring as its fitted law), extracted PFD |
| Settling over the last 50 cycles: the larger of a fitted line's change over ten cycles and a pair's largest departure from it (ps) | 1.00 | 0.60 | 0.91 | 2 (project) | bench loop, settling run | schematic (ring as its fitted law), extracted PFD |
| Feedback count error over the last 50 cycles of the settling run | 0 | 0 | 0 | 0 (project) | bench loop, settling run | schematic (ring as its fitted law), extracted PFD |
| Feedback count error over ten cycles after the step | 0 | 0 | 0 | 0 | bench loop, transistor run | schematic, extracted PFD |
| Power from both supplies in lock at 2.8 GHz (mW) | 29.1 | 27.2 | 32.4 | 45 at tt | bench loop, transistor run | schematic, extracted PFD |
| Model against the transistor runs, largest difference (% of the step) | 9.4 | 6.3 | 6.8 | 20 | bench loop, model run | model |
| Lowest frequency, band 0 at 0.8 V (GHz) | 1.56 | 1.37 | 1.83 | at most 2.4 | bench vco | schematic |
| Highest frequency, band 15 at VCC - 0.9 V (GHz) | 4.43 | 3.77 | 5.42 | at least 3.2 | bench vco | schematic |
| Smallest overlap of adjacent bands (%) | 12.3 | 8.9 | 15.5 | at least 3 | bench vco | schematic |
| Closed-loop bandwidth, N = 24, 28, 32 (MHz) | 4.55, 4.17, 3.96 | 3.92, 3.98, 3.86 | 6.37, 5.48, 4.85 | 3 to 7 | bench model | model |
| Peaking, largest over the three ratios (dB) | 0.84 | 0.74 | 0.87 | 1.5 | bench model | model |
| Relock from 2.4 to 3.2 GHz with band search (us) | 6.50 | 6.50 | 6.50 | 10 | bench model | model |
| Drift cases calibrated at 3.2 GHz at one end of temperature and supply and held to the other, handled | 1 | 1 | 1 | 1 (project) | bench model | model |
| Random jitter, 10 kHz to 50 MHz at 2.8 GHz (ps rms, estimate from ISF and .noise) | 7.08 | 8.47 | 6.30 | 9 (stretch 6) | bench jitter | schematic, extracted PFD |
| Least headroom of a band searched at one end of temperature and supply and held at the other (%) | 5.39 | 5.62 | 5.23 | 2 (project) | bench drift | schematic |
| Ratios locked by the C bring-up code, and REF loss reported | 3, yes | 3, yes | 3, yes | 3, yes | bench model | model |
| Static phase error, untrimmed (ps) | -0.99 | -1.14 | -1.21 | magnitude 60 | bench detector | schematic, extracted PFD |
| Static phase error over ten mismatch samples (ps) | -10.6 to 4.6 | | | magnitude 60 | bench detector | schematic, extracted PFD |
| Spur at 50 MHz offset (dBc) | -75.8 | -73.0 | -74.6 | -35 | bench detector | schematic, extracted PFD |
| Spur at 100 MHz offset (dBc) | -47.6 | -47.4 | -46.3 | -35 | bench detector | schematic, extracted PFD |
| Spurs at 50 and 100 MHz, worst of ten mismatch samples (dBc) | -46.8, -46.8 | | | -35 | bench detector | schematic, extracted PFD |
| Detector jitter under 10 mV rms supply noise, interleaved and plain PFD (ps) | | 0.74, 0.83 | | 3 (interleaved) | bench pfdnoise | extracted PFD; plain PFD schematic |
| Drawn PFD: area (um2), DRC errors, LVS | 3005, 0, match | | | 0 errors, match | signoff/ipfd.toml | extracted |
| Replica time constant after a VZ step, slowest band (ns) | 0.76 | 1.44 | 0.65 | 1.6 (project) | bench replica | schematic |
| Reference current after six power-ups, least (%) | 95.9 | 97.1 | 95.0 | 90 (project) | bench powerup | schematic |
| Pump reference within 1 % after both supplies are in range, largest of six power-ups (us) | 1.50 | 1.98 | 1.09 | | bench powerup | schematic |
| Aux over main pump current | 0.999 | 0.999 | 0.999 | 0.9 to 1.1 (project) | bench pump | schematic |
| Divider chain from the ring in band 15 at its rails: ring (GHz), count error | 5.15, 0 | 4.21, 0 | 6.37, 0 | error 0 (project) | bench chain | schematic |
| Chain's highest exact frequency over the ring's (sweep top 1.4) | at least 1.4 | at least 1.4 | at least 1.4 | 1.1 (project) | bench chain | schematic |
| Flat steps of the -60 to +60 ps pump charge sweep | 0 | 0 | 0 | 0 (project) | bench detector | schematic, extracted PFD |
| Control logic: failed checks, cases, unknown outputs after reset | 0, 46, 0 | | | 0, 6, 0 | bench logic | RTL |
| Routed logic: worst setup and hold slack over the slow and fast Liberty corners with 5 % derate (ns) | 1.573 (slow), 0.107 (fast) | | | at least 0 | bench flow | routed layout |
| Routed logic: routing DRC, antenna and electrical violations | 0, 0, 0 | | | 0 | bench flow | routed layout |

Only `signoff run` of `signoff/surlock.toml` and of `signoff/ipfd.toml` signs these figures off. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Use

The project needs `signoff`, the sign-off command installed on the design
machine, besides ngspice, xschem, OpenVAF, Icarus Verilog, Verilator, Magic, a C
compiler, Python 3, OpenROAD, Yosys, the OpenROAD flow scripts in
`$FLOW_HOME` (default `/opt/orfs/flow`), a Python with the klayout module in
`$PYTHON_EXE` (for the layout plot) and the IHP SG13G2 PDK under `$PDK_ROOT`. The make targets
set up a Python environment in `build/venv` with numpy, scipy, matplotlib and
pytest. `make all` builds the netlists, the Verilog-A models, the logic's
d_cosim library and the C bring-up code, and `make test` runs the pytest suite.

| Command | What it does |
|---|---|
| `make all` | Netlists, Verilog-A models, the logic through Verilator and the C bring-up code for d_cosim |
| `make test` | Builds everything and runs the pytest suite |
| `make lock` | Closed loop at tt (bench `loop`): ring search, a 10-cycle run of the whole deck on transistors beside a 100-cycle settling run, and the fitted model on the same step; 29 CPU-minutes in CI (18 on a quiet machine with the stages of half the width) |
| `make model` | Fits the behavioural loop at tt and runs it: bandwidth and peaking for each ratio, C bring-up, relock (bench `model`, 25 CPU-minutes in CI) |
| `make logic` | Lints the control logic and runs its self-checking testbench and reset test in Icarus (bench `logic`, under a minute) |
| `make logic-rules` | Runs `make logic` on a copy with each planted logic fault applied, and prints the cases that fail (about 4 CPU-minutes) |
| `make flow` | The control logic through the OpenROAD flow on ihp-sg13g2, timed at the slow and fast corners and checked (bench `flow`, about 5 CPU-minutes on two cores) |
| `make jitter` | Random jitter estimate at tt from the ring's impulse sensitivity and .noise of every block, by source (bench `jitter`, about 7 CPU-minutes in CI) |
| `make drift` | Band searched at one end of temperature and supply and held at the other, for 2.4, 2.8 and 3.2 GHz at tt (bench `drift`, about 2 CPU-minutes) |
| `make vco`, `make replica`, `make powerup` | Ring tuning, replica settling, and bias power-up with the pump reference's settling time at tt |
| `make chain` | The divider chain from the ring at its reach, then from a CML source above it, at tt (bench `chain`, about 23 CPU-minutes in CI) |
| `make crossings` | Each block bench once at every crossing corner of `benches/crossings.toml`, outside CI, and the table `doc/crossings.rst` (about 250 CPU-minutes; `make crossings-junction` adds bench vco at the junction temperature) |
| `make layout` | Draws the interleaved PFD in Magic (`build/layout/ipfd.gds`) and its plot `doc/plots/layout_ipfd.png` |
| `make detector` | Static phase error, spurs and the -60 to +60 ps pump charge sweep at tt, with the ring and its bias as load (bench `detector`, about 9 CPU-minutes in CI) |
| `make pfdnoise` | Detector jitter of the extracted interleaved PFD and of the plain PFD under supply noise at ss (bench `pfdnoise`, about 19 minutes of wall time on two processes) |
| `make plots` | Redraws the plots in `doc/plots` from the last `make vco`, `make detector`, `make lock` and `make jitter` |
| `make signoff` | The whole sign-off run over every corner, of `signoff/surlock.toml` and then of `signoff/ipfd.toml` (the drawn PFD: DRC, LVS, extraction and bench `pfd`, the release case) |

`bash .ci/run` installs the system packages, builds everything from source,
runs the tests, prints `signoff/pending` and runs `signoff run` on every
configuration in `signoff/`, then prints its wall time and its CPU time (the last whole run: 67 minutes and 457.0 CPU-minutes, over the budget of 50 minutes and 400 CPU-minutes, datasheet section 10).

The datasheet is `doc/datasheet.rst`, the design review is
`doc/design_review.rst`, and the design failures met so far are in
`doc/failures.rst`. The control logic is described in `rtl/README.md`, its
testbenches in `tb/README.md` and its OpenROAD flow in `flow/README.md`. The
model is described in `model/README.md` and the bring-up code in
`sw/README.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells |
| spice/ | Levels above the leaves (ring, divider chain, pump core, top) |
| benches/ | ngspice decks, their post-script and plots, the bench runner and block fits, one script for each command bench and their entry `characterise.py` |
| model/ | Behavioural loop (Verilog-A, d_cosim wrapper, its runs), its parameters and the linear loop |
| rtl/, tb/ | Control logic in SystemVerilog and its testbenches |
| flow/ | OpenROAD flow settings, constraints and report of the control logic |
| sw/ | C bring-up code and its d_cosim bus master |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design failures, plots |
| tests/ | pytest for the measurement code, test cases and faults |
