# ============================================================================
# model_bench.py   Fitted loop model's bandwidth and peaking
# ============================================================================

import io
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, wait

import behaviour
import fits
import loop
from parameters import EXTREMES, RATIOS, REFERENCE_HZ
from runner import BenchError, limit_processes

# Inside the detector's doubled-gain region at every corner, so the model's
# step can be held to its own small-signal transfer.
SMALL_STEP = 20e-12

# ngspice processes of one corner at once; the block fits and the model runs
# queue for them.
PROCESSES = 3

# Ratio written to DIVIDE before ENABLE in the early CAL case, each unlike the
# ratio that the bring-up code then asks for.
EARLY_BEFORE = {24: 32, 28: 24, 32: 24}

# Drift cases: ratio, the end of the range where the loop calibrates, the end
# it drifts to. 3.2 GHz has the least fine range.
DRIFT_CASES = ((32, "cold", "hot"), (32, "hot", "cold"))


def ratio_figures(parameters, details, ratio):
    """Figures of one ratio, judged in the band where it locks."""
    band, vctrl = fits.lock_band(parameters, details["kvco"], ratio)
    try:
        figures = {
            "bw_mhz": loop.bandwidth_hz(parameters, ratio, band) / 1e6,
            "peaking_db": loop.peaking_db(parameters, ratio, band),
            "crossover_mhz": loop.crossover_hz(parameters, ratio, band) / 1e6,
            "phase_margin_deg": loop.phase_margin_deg(parameters, ratio, band),
        }
    except loop.LoopError as error:
        raise BenchError(f"N = {ratio}: {error}") from None
    gain = loop.detector_gain(parameters)
    # Unity-gain frequency of the proportional path alone
    proportional = gain * parameters.icp_aux_a[band] * parameters.rz_ohm * parameters.kz_hz_per_v[band] / ratio / (2 * math.pi)
    figures |= {
        "band": band,
        "vctrl_v": vctrl,
        "ring_ghz": parameters.band_hz[band] / 1e9,
        "kvco_mhz_per_v": parameters.kvco_hz_per_v[band] / 1e6,
        "kz_mhz_per_v": parameters.kz_hz_per_v[band] / 1e6,
        "kvco_pct_per_v": 100 * parameters.kvco_hz_per_v[band] / (ratio * REFERENCE_HZ),
        "icp_ua": parameters.icp_main_a[band] * 1e6,
        "icp_aux_ua": parameters.icp_aux_a[band] * 1e6,
        "proportional_mhz": proportional / 1e6,
        "vz_pole_over_crossover": 1 / (2 * math.pi * parameters.rz_ohm * parameters.c2_f) / (figures["crossover_mhz"] * 1e6),
        "replica_tau_ns": details["tau"][band] * 1e9,
    }
    return figures


def run(corner):
    limit_processes(PROCESSES)
    try:
        parameters, details, cpu = fits.fit_lean(corner)
        gain = loop.detector_gain(parameters)
    except loop.LoopError as error:
        raise BenchError(str(error)) from None
    parameters.save(corner.folder / "loop_parameters.json")

    by_ratio = {ratio: ratio_figures(parameters, details, ratio) for ratio in RATIOS}
    for ratio, figures in by_ratio.items():
        print(f"bw_mhz = {figures['bw_mhz']:.3f}")
        print(f"peaking_db = {figures['peaking_db']:.3f}")
    for ratio, figures in by_ratio.items():
        for name, value in figures.items():
            print(f"{name}_N{ratio} = {value}" if name == "band" else f"{name}_N{ratio} = {value:.4g}")

    print(f"vmid_v = {parameters.vmid:.4f}")
    print(f"detector_gain = {gain:.3f}")
    print(f"detector_delay_ns = {parameters.detector_delay_s * 1e9:.3f}")
    print(f"counter_delay_ns = {parameters.counter_delay_s * 1e9:.4f}")
    print(f"table_bands = {len(details['table'])}")
    print(f"detector_td_ps = {parameters.detector_td_s * 1e12:.1f}")
    print(f"replica_tau_ns = {parameters.replica_tau_s * 1e9:.3f}")
    print(f"c1_pf = {parameters.c1_f * 1e12:.3f}")
    print(f"c2_pf = {parameters.c2_f * 1e12:.4f}")
    print(f"rz_kohm = {parameters.rz_ohm / 1e3:.3f}")
    for name in EXTREMES:
        print(f"{name}_vmid_v = {getattr(parameters, f'{name}_vmid'):.4f}")
        for band, hz in sorted(details["extremes"][name].items()):
            print(f"{name}_band{band}_ghz = {hz / 1e9:.4f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_fit_s = {sum(cpu.values()):.1f}")

    behavioural_runs(parameters, {ratio: figures["band"] for ratio, figures in by_ratio.items()}, corner.folder / "behaviour")


class ThreadOutput:
    """Standard output that a thread can divert into a buffer of its own."""

    def __init__(self, stream):
        self.stream = stream
        self.local = threading.local()

    def write(self, text):
        return getattr(self.local, "buffer", self.stream).write(text)

    def flush(self):
        self.stream.flush()


def in_parallel(tasks):
    """Run named tasks in threads and print what each printed, in the order given.

    Returns {name: result}; the first task that raised, in that order, raises again.
    """
    output = ThreadOutput(sys.stdout)

    def run(task):
        output.local.buffer = io.StringIO()
        try:
            return task(), output.local.buffer.getvalue()
        except Exception as error:
            error.printed = output.local.buffer.getvalue()
            raise

    sys.stdout = output
    try:
        with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
            futures = {name: pool.submit(run, task) for name, task in tasks.items()}
            wait(futures.values())
    finally:
        sys.stdout = output.stream
    results = {}
    for name, future in futures.items():
        if future.exception() is not None:
            print(getattr(future.exception(), "printed", ""), end="")
            raise future.exception()
        results[name], printed = future.result()
        print(printed, end="")
    return results


def worst_miss(misses):
    """The ratio whose small-step miss is largest, and that miss; misses is {ratio: miss}."""
    if not misses:
        raise BenchError("no small-step miss to judge")
    for ratio, miss in misses.items():
        if not (math.isfinite(miss) and miss >= 0):
            raise BenchError(f"N = {ratio}: the small-step miss {miss} is not a finite magnitude")
    ratio = max(misses, key=lambda one: (misses[one], one))
    return ratio, misses[ratio]


def behavioural_runs(parameters, bands, folder):
    """Figures of the behavioural loop with the corner's fitted parameters; bands is {ratio: band where it locks}.

    The runs are independent and go on side by side, one ngspice process each.
    """
    def charge():
        _, charge = behaviour.model_charge(parameters, folder)
        print(f"charge_miss_pct = {100 * behaviour.charge_miss(parameters.charge_c, charge):.2f}")

    def small_step(ratio):
        _, offsets = behaviour.step_response(parameters, folder, step=SMALL_STEP, band=bands[ratio],
                                             name=f"small_step{ratio}", ratio=ratio)
        sampled, linear = behaviour.step_check(parameters, offsets, band=bands[ratio], ratio=ratio)
        print(f"small_step_linear_miss_pct_N{ratio} = {100 * linear / SMALL_STEP:.2f}")
        print(f"small_step_equations_miss_pct_N{ratio} = {100 * sampled / SMALL_STEP:.2f}")
        return linear / SMALL_STEP

    def bringup():
        reached, reported = behaviour.bringup(parameters, folder)
        print(f"bringup_ratios = {reached}")
        print(f"noref_reported = {reported}")

    def reach():
        print(f"reach_reported = {behaviour.out_of_reach(parameters, folder)}")

    def relock():
        print(f"relock_us = {behaviour.relock_us(parameters, folder):.3f}")

    # CAL inside the first settling step, which runs at the ratio written before
    def early(ratio):
        result = behaviour.early_cal(parameters, folder, ratio, EARLY_BEFORE[ratio])
        if result is None:
            print(f"early{ratio}_returned = 0")
            return 0
        print(f"early{ratio}_code = {result[0]}")
        print(f"early{ratio}_us = {result[1] * 1e6:.3f}")
        return int(result[0] == behaviour.error_codes()["OK"])

    def drift(ratio, start, end):
        figures = behaviour.drift_case(parameters, folder, ratio, start, end)
        for name, value in figures.items():
            print(f"drift{ratio}_{start}_{name} = {value:.4g}" if isinstance(value, float)
                  else f"drift{ratio}_{start}_{name} = {value}")
        return figures["handled"]

    def antiphase():
        (seconds, left, lock_high), code = behaviour.antiphase_start(parameters, folder)
        print(f"antiphase_us = {seconds * 1e6:.3f}")
        print(f"antiphase_left = {left}")
        print(f"antiphase_lock_high = {lock_high}")
        print(f"antiphase_code = {'none' if code is None else code}")

    tasks = {"relock": relock, "bringup": bringup}
    tasks |= {f"drift{ratio}_{start}": (lambda case=(ratio, start, end): drift(*case)) for ratio, start, end in DRIFT_CASES}
    tasks |= {"reach": reach, "antiphase": antiphase}
    tasks |= {f"early{ratio}": (lambda ratio=ratio: early(ratio)) for ratio in sorted(EARLY_BEFORE)}
    tasks |= {"charge": charge}
    tasks |= {f"small_step{ratio}": (lambda ratio=ratio: small_step(ratio)) for ratio in sorted(bands)}
    try:
        results = in_parallel(tasks)
    except (behaviour.ModelError, behaviour.MeasureError) as error:
        raise BenchError(f"behavioural loop: {error}") from None
    ratio, miss = worst_miss({ratio: results[f"small_step{ratio}"] for ratio in bands})
    print(f"small_step_linear_miss_pct = {100 * miss:.2f}")
    print(f"small_step_worst_ratio = {ratio}")
    print(f"early_cal_ratios = {sum(results[f'early{ratio}'] for ratio in EARLY_BEFORE)}")
    print(f"drift_handled = {int(all(results[f'drift{ratio}_{start}'] for ratio, start, _ in DRIFT_CASES))}")
