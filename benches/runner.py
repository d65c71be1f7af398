# ============================================================================
# runner.py   Corner, ngspice runs and the shared ring runs
# ============================================================================

import os
import re
import subprocess
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
TARGET_HZ = 2.8e9
REFERENCE_HZ = 100e6
REFERENCE_EDGE = 80e-12
RATIO = 28
SLOPE_STEP = 0.25
WINDOW_LOW = 0.8
WINDOW_TOP = 0.9
NSEL_OF_RATIO = {24: (0, 0), 28: (1, 0), 32: (0, 1)}
BIAS_NODES = ("pa", "ptg", "nref", "npt")   # the ring bias reference, a hint for the loop's operating point
ENABLE_EDGE = 100e-12

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|could not find|is not a valid|is not available", re.I | re.M)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner and simulation
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    vcc: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} unset: run this script through signoff (for example make lock)")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def kit_cells(corner, text, name="kit_cells"):
    """The kit's standard cells that a bench uses and the cells' netlist lacks, as one file of the given name."""
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", corner.netlist.read_text())}
    wanted = {name.lower() for name in re.findall(r"(?im)^x\S*\s.*\s(sg13g2_\w+)\s*$", text)} - have
    library = KIT_CELLS.read_text()
    found = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", library)}
    if missing := sorted(wanted - set(found)):
        raise BenchError(f"the kit has no cell {', '.join(missing)}")
    path = corner.folder / f"{name}.spice"
    path.write_text("\n".join(found[name] for name in sorted(wanted)) + "\n")
    return path


def write_deck(corner, name, body, parameters, includes=("spice/surlock.sp",), control=""):
    """Write one deck into the corner's folder and return its path."""
    text = (ROOT / body).read_text()
    lines = [f"* {name} at corner {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f'.include "{kit_cells(corner, text, f"kit_cells_{name}")}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    lines += [f".param {key}={value!r}" if isinstance(value, float) else f".param {key}={value}" for key, value in parameters.items()]
    lines += [text, control, ".end", ""]
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


SPENT = threading.local()
PROCESS_SLOTS = None


def limit_processes(count):
    """Hold this script to at most count ngspice processes at once, from here on."""
    global PROCESS_SLOTS
    if count < 1:
        raise BenchError(f"a limit of {count} ngspice processes runs nothing")
    PROCESS_SLOTS = threading.BoundedSemaphore(count)


def take_slot():
    slots = PROCESS_SLOTS
    if slots is not None:
        slots.acquire()
    return slots


def give_slot(slots):
    if slots is not None:
        slots.release()


def run_counted(command, folder):
    """Run one process to its end; returns (exit code, output then error output, its CPU seconds).

    ngspice writes its notes to the error stream in the middle of lines of the
    output, so the two streams go to files of their own and are joined after.
    """
    slots = take_slot()
    try:
        with tempfile.TemporaryFile("w+") as output, tempfile.TemporaryFile("w+") as errors:
            process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=errors, text=True)
            code, cpu = reap(process)
            output.seek(0)
            errors.seek(0)
            text = output.read() + errors.read()
    finally:
        give_slot(slots)
    return code, text, cpu


def thread_cpu():
    """CPU seconds of the processes that this thread has run."""
    return getattr(SPENT, "seconds", 0.0)


def simulate(corner, name, body, parameters, includes=("spice/surlock.sp",), control=""):
    """Run one deck in batch mode in the corner's folder; returns (log text, CPU seconds)."""
    deck = write_deck(corner, name, body, parameters, includes, control)
    code, log, cpu = run_counted(["ngspice", "-b", deck.name], corner.folder)
    (corner.folder / f"{name}.log").write_text(log)
    if code != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {code})")
    check_log(log, deck.name)
    return log, cpu


def reap(process):
    """Wait for one child and return its exit code and its own CPU seconds.

    Runs go on in several threads at once, so the CPU of one child is read
    from its own exit status, and summed for the thread that started it.
    """
    if process.stdout is not None:
        process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    SPENT.seconds = thread_cpu() + cpu
    return process.returncode, cpu


def check_log(log, what):
    if found := ERRORS.search(log):
        raise BenchError(f"ngspice failed on {what}: {found.group(0).strip()}")


class Session:
    """One ngspice process in pipe mode, driven a few commands at a time.

    Each exchange ends with an echoed marker, so a reply is complete when the
    marker comes back, whatever failed before it. The error stream goes to a
    file of its own, as in run_counted, opened for appending so that reading
    it does not move where ngspice writes; what it gained in each exchange is
    checked with the reply and logged after it.
    """

    MARKER = "END_OF_EXCHANGE"

    def __init__(self, corner, name, body, parameters, includes=("spice/surlock.sp",)):
        self.name = name
        self.log_path = corner.folder / f"{name}.log"
        deck = write_deck(corner, name, body, parameters, includes)
        self.errors = tempfile.TemporaryFile("a+")
        self.errors_read = 0
        self.slots = take_slot()
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=corner.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=self.errors, text=True, bufsize=1)
        except OSError:
            give_slot(self.slots)
            raise
        self.log = []
        self.cpu = None

    def send(self, commands):
        """Run commands and return their output; an ngspice error raises BenchError."""
        self.process.stdin.write("\n".join([*commands, f"echo {self.MARKER}", ""]))
        self.process.stdin.flush()
        reply = []
        for line in self.process.stdout:
            if line.strip() == self.MARKER:
                break
            reply.append(line)
        else:
            self.close()
            raise BenchError(f"ngspice ended during {self.name}: see {self.log_path.name}")
        text = "".join(reply)
        notes = self.new_errors()
        self.log.append(text + notes)
        self.log_path.write_text("".join(self.log))
        check_log(text + notes, self.name)
        return text

    def new_errors(self):
        self.errors.seek(self.errors_read)
        notes = self.errors.read()
        self.errors_read = self.errors.tell()
        return notes

    def close(self):
        """End ngspice and return its CPU seconds."""
        if self.cpu is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.append(self.process.stdout.read())
            _, self.cpu = reap(self.process)
            give_slot(self.slots)
            self.log.append(self.new_errors())
            self.errors.close()
            self.log_path.write_text("".join(self.log))
        return self.cpu

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def measured(log, name):
    """The value of a .meas result in an ngspice log."""
    if re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{name}\b.*failed", log) or re.search(rf"(?im)^\s*error:? measure\s+{name}\b", log):
        raise MeasureError(f"the measure {name} failed")
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", log)
    if not found:
        raise MeasureError(f"no value of {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# ----------------------------------------------------------------------------
# Ring at the corner
# ----------------------------------------------------------------------------

def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


RING_LINE = re.compile(r"(?m)^RING band=(\d+) f_ghz=(\S*)\s*$")


def ring_run(session, corner, band, vctrl, echo, measures=()):
    """Reply of a short ring run in one band at one VCTRL that starts at its own operating point.

    The run measures ten periods from first to last, then the given measures,
    then f_ghz, and ends with the echo line.
    """
    commands = [f"alter vband{bit} dc = {corner.vcc * ((band >> bit) & 1)!r}" for bit in range(4)]
    commands += [f"alter vctrl dc = {float(vctrl)!r}",
                 "destroy all",
                 "tran 1p 12n 0 6p",
                 "let vd = v(ringp) - v(ringn)",
                 "meas tran first when vd=0 rise=2 from=1.5n",
                 "meas tran last when vd=0 rise=12 from=1.5n",
                 *measures,
                 "let f_ghz = 10 / (last - first) / 1e9",
                 echo]
    reply = session.send(commands)
    if re.search(r"(?im)^\s*meas\w*\s.*failed|^\s*error:? measure", reply):
        raise MeasureError(f"band {band} at {vctrl:.3f} V: a ring measure failed")
    return reply


def ring_frequency(session, corner, band, vctrl):
    """Ring frequency in one band at one VCTRL."""
    reply = ring_run(session, corner, band, vctrl, f"echo RING band={band} f_ghz=$&f_ghz")
    found = RING_LINE.findall(reply)
    try:
        (number, value), = found
        ghz = float(value)
    except ValueError:
        raise MeasureError(f"band {band} at {vctrl:.3f} V: no readable frequency") from None
    if int(number) != band or not (np.isfinite(ghz) and ghz > 0):
        raise MeasureError(f"band {band} at {vctrl:.3f} V: no readable frequency")
    return ghz * 1e9


def find_operating_point(corner, target=TARGET_HZ):
    """Band nearest the target at VMID, the VCTRL that gives the target in it, and the bias reference's nodes.

    The search asks for five or six bands, and one more point in the chosen band
    gives the slope. Every point starts from the last one, as the band search does.
    """
    nsel0, nsel1 = NSEL_OF_RATIO[RATIO]
    with Session(corner, "ring_search", "benches/ring_search.sp", {"nsel0": nsel0, "nsel1": nsel1},
                 includes=("spice/vco_ring.sp", "spice/fbdiv.sp")) as session:
        reply = session.send(["op"] + [f"print v({node})" for node in ("vmid",) + tuple(f"xring.xbias.{name}" for name in BIAS_NODES)])
        vmid = measured(reply, r"v\(vmid\)")
        bias = {name: measured(reply, rf"v\(xring\.xbias\.{name}\)") for name in BIAS_NODES}

        band, asked = measure.nearest_band(lambda one: ring_frequency(session, corner, one, vmid), target)
        for one, value in sorted(asked.items()):
            print(f"RING band={one} f_ghz={value / 1e9:.4f}")

        middle = asked[band]
        side = SLOPE_STEP if middle < target else -SLOPE_STEP
        kvco = (ring_frequency(session, corner, band, vmid + side) - middle) / side
        session.close()
        print(f"cpu_ring_search_s = {session.cpu:.1f}")

    if kvco == 0:
        raise BenchError(f"band {band} does not tune")
    vctrl = vmid + (target - middle) / kvco
    if not WINDOW_LOW <= vctrl <= corner.vcc - WINDOW_TOP:
        raise BenchError(f"band {band} reaches {target / 1e9:g} GHz at VCTRL = {vctrl:.3f} V, outside the control window")
    return band, vctrl, vmid, kvco, bias


# ----------------------------------------------------------------------------
# Reference and enable sources
# ----------------------------------------------------------------------------

def reference_pulse(corner, delay, period=1 / REFERENCE_HZ):
    return [0.0, corner.vdd, delay, REFERENCE_EDGE, REFERENCE_EDGE, period / 2 - REFERENCE_EDGE, period]


def vector(values):
    return "[ " + " ".join(repr(float(value)) for value in values) + " ]"

