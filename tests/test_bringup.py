# ============================================================================
# test_bringup.py   Bring-up code against a register file and an APB slave
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import behaviour

ROOT = Path(__file__).resolve().parents[1]
HEADER = ROOT / "sw/bringup.h"
CFLAGS = ["-std=c11", "-O2", "-Wall", "-Wextra", "-Werror"]

ACCESS_NS = 60         # one access of fake_bus.c
SLAVE_CYCLE_NS = 20    # one PCLK cycle of apb_slave.c
WINDOW_NS = 640        # 64 REF cycles at 100 MHz
NO_ADDRESS = 99

CTRL, DIVIDE, STATUS = 0, 1, 4
LOCKED, CAL_DONE, CAL_FAIL, LOST, REF_LOST = 0x1, 0x2, 0x4, 0x8, 0x10


def header_value(name):
    match = re.search(rf"(?m)^#define\s+SURLOCK_{name}\s+(\d+)u\s*$", HEADER.read_text())
    if match is None:
        pytest.fail(f"no SURLOCK_{name} in {HEADER}")
    return int(match.group(1))


HOLD_NS = header_value("HOLD_NS")
TIMEOUT_NS = header_value("TIMEOUT_NS")
HOLD_READS = math.ceil(HOLD_NS / ACCESS_NS)
CODES = behaviour.error_codes()


def compiler():
    found = shutil.which("cc") or shutil.which("gcc")
    if found is None:
        pytest.fail("no C compiler")
    return found


def test_times_against_the_logic():
    assert 16 * WINDOW_NS <= HOLD_NS < 17 * WINDOW_NS
    assert TIMEOUT_NS > 256 * WINDOW_NS + 5000 + HOLD_NS


# ----------------------------------------------------------------------------
# Bring-up code against a register file
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fake_bus(tmp_path_factory):
    program = tmp_path_factory.mktemp("sw") / "fake_bus"
    subprocess.run([compiler(), *CFLAGS, f"-I{ROOT / 'sw'}", str(ROOT / "sw/bringup.c"),
                    str(ROOT / "tests/cases/fake_bus.c"), "-o", str(program)], check=True)
    return program


def bringup_run(program, ratio, steps, refused=NO_ADDRESS):
    """Result, STATUS reads, writes and elapsed ns of one bring-up, with STATUS
    stepping to each value at its read."""
    arguments = [str(ratio), str(refused), *(f"{value:#x}@{read}" for value, read in steps)]
    done = subprocess.run([str(program), *arguments], capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    writes = [tuple(map(int, line.split()[1:])) for line in lines if line.startswith("write")]
    words = lines[-1].split()
    assert words[0::2] == ["result", "reads", "ns"], lines[-1]
    return int(words[1]), int(words[3]), writes, int(words[5])


def test_bringup_locks_after_hold(fake_bus):
    result, reads, writes, _ = bringup_run(fake_bus, 32, [(LOCKED | CAL_DONE, 5)])
    assert result == CODES["OK"]
    assert reads == 5 + HOLD_READS
    assert writes == [(DIVIDE, 2), (CTRL, 3)]


def test_bringup_hold_restarts(fake_bus):
    steps = [(LOCKED | CAL_DONE, 5), (CAL_DONE, 50), (LOCKED | CAL_DONE, 60)]
    result, reads, _, _ = bringup_run(fake_bus, 28, steps)
    assert (result, reads) == (CODES["OK"], 60 + HOLD_READS)


@pytest.mark.parametrize("ratio, code", [(24, 0), (28, 1)])
def test_bringup_ratio_codes(fake_bus, ratio, code):
    assert bringup_run(fake_bus, ratio, [(LOCKED, 1)])[2][0] == (DIVIDE, code)


@pytest.mark.parametrize("steps, name, reads", [
    ([(REF_LOST, 5)], "ERR_REF", 5),
    ([(REF_LOST | LOCKED, 5)], "ERR_REF", 5),
    ([(CAL_DONE | CAL_FAIL, 3)], "ERR_CAL", 3),
    ([(LOCKED | LOST, 5)], "ERR_LOST", 5),
    ([(LOCKED | CAL_DONE, 5), (LOST | CAL_DONE, 40)], "ERR_LOST", 40),
])
def test_bringup_errors_disable(fake_bus, steps, name, reads):
    result, read_count, writes, _ = bringup_run(fake_bus, 28, steps)
    assert (result, read_count) == (CODES[name], reads)
    assert writes[-1] == (CTRL, 0)


def test_bringup_time_bound(fake_bus):
    result, reads, writes, elapsed = bringup_run(fake_bus, 28, [(CAL_DONE, 1)])
    assert result == CODES["ERR_TIMEOUT"]
    assert reads == 1 + math.ceil(TIMEOUT_NS / ACCESS_NS)
    assert TIMEOUT_NS <= elapsed <= TIMEOUT_NS + 5 * ACCESS_NS
    assert writes[-1] == (CTRL, 0)


def test_bringup_waits_for_reference(fake_bus):
    steps = [(REF_LOST, 1), (0, 10), (LOCKED | CAL_DONE, 20)]
    result, reads, writes, _ = bringup_run(fake_bus, 24, steps)
    assert (result, reads) == (CODES["OK"], 20 + HOLD_READS)
    assert writes == [(STATUS, REF_LOST)] * 9 + [(DIVIDE, 0), (CTRL, 3)]


def test_bringup_reference_absent(fake_bus):
    result, _, writes, elapsed = bringup_run(fake_bus, 24, [(REF_LOST, 1)])
    assert result == CODES["ERR_REF"]
    assert TIMEOUT_NS <= elapsed <= TIMEOUT_NS + 3 * ACCESS_NS
    assert (CTRL, 3) not in writes and writes[-1] == (CTRL, 0)


def test_bringup_refused_ratio(fake_bus):
    result, _, writes, _ = bringup_run(fake_bus, 30, [(LOCKED, 1)])
    assert result == CODES["ERR_RATIO"] and writes == [(CTRL, 0)]
    result, _, writes, _ = bringup_run(fake_bus, 28, [(LOCKED, 1)], refused=DIVIDE)
    assert result == CODES["ERR_BUS"] and writes == [(DIVIDE, 1), (CTRL, 0)]


# ----------------------------------------------------------------------------
# Bus master shim against an APB slave
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def apb_slave(tmp_path_factory):
    simulator = shutil.which("ngspice")
    if simulator is None:
        pytest.fail("no ngspice")
    include = Path(simulator).resolve().parents[1] / "share/ngspice/scripts/src"
    if not (include / "ngspice/cosim.h").is_file():
        pytest.fail(f"no cosim.h under {include}")
    program = tmp_path_factory.mktemp("apb") / "apb_slave"
    subprocess.run([compiler(), *CFLAGS, f"-I{include}", f"-I{ROOT / 'sw'}", str(ROOT / "sw/bringup.c"),
                    str(ROOT / "sw/cosim_master.c"), str(ROOT / "tests/cases/apb_slave.c"), "-o", str(program)],
                   check=True)
    return program


def slave_run(program, ratio, lock_after, waits, refused=NO_ADDRESS, cycles=1200):
    done = subprocess.run([str(program), str(ratio), str(lock_after), str(waits), str(refused), str(cycles)],
                          capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    accesses = [tuple(map(int, line.split()[1:])) for line in lines if line.startswith("access")]
    setups = [tuple(map(int, line.split()[1:])) for line in lines if line.startswith("setup")]
    _, results = behaviour.master_reports(done.stdout)
    cycles_run = int(next(line for line in lines if line.startswith("cycles")).split()[1])
    return accesses, setups, results, cycles_run


def test_master_brings_up(apb_slave):
    accesses, setups, results, _ = slave_run(apb_slave, 32, 3, 0)
    assert [access[:4] for access in accesses[:3]] == [(0, STATUS, 0, 0), (1, DIVIDE, 2, 0), (1, CTRL, 3, 0)]
    assert all(access[:2] == (0, STATUS) for access in accesses[3:])
    assert len(setups) == len(accesses)
    first_locked = next(access for access in accesses if access[:2] == (0, STATUS) and access[2] & LOCKED)
    assert results[0][:2] == (32, CODES["OK"])
    held_ns = results[0][2] * 1e9 - first_locked[4] * SLAVE_CYCLE_NS
    assert HOLD_NS <= held_ns <= HOLD_NS + 3 * SLAVE_CYCLE_NS


def test_master_wait_states(apb_slave):
    fast, _, fast_results, _ = slave_run(apb_slave, 28, 3, 0)
    slow, _, slow_results, _ = slave_run(apb_slave, 28, 3, 2)
    assert fast_results[0][1] == slow_results[0][1] == CODES["OK"]
    assert [access[4] - fast[0][4] for access in fast[:6]] == [2 * index for index in range(6)]
    assert [access[4] - slow[0][4] for access in slow[:6]] == [4 * index for index in range(6)]


def test_master_error_response(apb_slave):
    accesses, _, results, _ = slave_run(apb_slave, 24, 3, 0, refused=DIVIDE)
    assert [access[:4] for access in accesses] == [(0, STATUS, 0, 0), (1, DIVIDE, 0, 1), (1, CTRL, 0, 0)]
    assert results[0][1] == CODES["ERR_BUS"]


def test_master_keeps_polling(apb_slave):
    accesses, _, results, cycles = slave_run(apb_slave, 28, 10**6, 0, cycles=300)
    assert results == [] and cycles == 300
    assert len(accesses) > 90
    assert "bringup unfinished" in subprocess.run([str(apb_slave), "28", str(10**6), "0", str(NO_ADDRESS), "50"],
                                                  capture_output=True, text=True, check=True).stdout


def test_master_retries_only_after_an_error(apb_slave):
    _, _, results, _ = slave_run(apb_slave, "28,retry=28", 3, 0)
    assert [result[:2] for result in results] == [(28, CODES["OK"])]
    accesses, _, results, _ = slave_run(apb_slave, "24,retry=24", 3, 0, refused=DIVIDE)
    assert [result[:2] for result in results] == [(24, CODES["ERR_BUS"])] * 2
    assert [access[:2] for access in accesses].count((1, DIVIDE)) == 2
