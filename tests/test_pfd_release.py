# ============================================================================
# test_pfd_release.py   Precondition of the PFD release case
# ============================================================================

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
VDD = 1.2

HEADER = """* tt, 1.2 V, 27 C
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.temp 27
.param vdd={vdd}
.param vcc=3.3
.include {ipfd}
.include {stdcells}
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# FB edges before the release, times as the fixture writes them
LEAD = ("2n", "7n", "12n", "17n")


def without_lead(fixture):
    """The release fixture with FB's two edges before the release taken out, so DN never rises."""
    kept, dropped, inside = [], 0, False
    for line in fixture.splitlines(keepends=True):
        fields = line.split()
        inside = inside or line.startswith("vfbrel ")
        if inside and fields[:1] == ["+"] and fields[1] in LEAD:
            dropped += 1
        else:
            kept.append(line)
        if inside and line.rstrip().endswith(")"):
            inside = False
    assert dropped == len(LEAD), "the FB source of the release case no longer has its four leading edges"
    return "".join(kept)


def release_run(folder, fixture):
    """Figures printed by benches/ipfd_release.sp on the ipfd schematic at tt, with the given fixture."""
    (folder / "benches").mkdir(parents=True)
    (folder / "benches/pfd_release.sp").write_text(fixture)
    title, body = (ROOT / "benches/ipfd_release.sp").read_text().split("\n", 1)
    header = HEADER.format(models=KIT / "libs.tech/ngspice/models", vdd=VDD, ipfd=ROOT / "build/xschem/ipfd.spice",
                           stdcells=KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    (folder / "run.sp").write_text(title + "\n" + header + body)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT / "libs.tech/ngspice/osdi"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice failed, see {folder / 'run.log'}"
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("no ngspice")
    for needed in (ROOT / "build/xschem/ipfd.spice", KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing (make netlists, PDK_ROOT)")
    fixture = (ROOT / "benches/pfd_release.sp").read_text()
    cases = {"normal": fixture, "no_lead": without_lead(fixture)}
    with ThreadPoolExecutor(len(cases)) as pool:
        futures = {name: pool.submit(release_run, tmp_path_factory.mktemp(name), text) for name, text in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def test_release_with_dn_held_prints_the_dn_time(runs):
    figures = runs["normal"]
    assert figures["release_stale_dn_v"] > 0.9 * VDD
    assert 0 <= figures["release_dn_ps"] < 10
    assert figures["release_up_rise_ns"] == pytest.approx(15.5, abs=0.5)


def test_release_without_dn_prints_no_dn_time(runs):
    figures = runs["no_lead"]
    assert figures["release_stale_dn_v"] < 0.1 * VDD
    assert "release_dn_ps" not in figures
    assert "release_held_v" in figures


def test_without_lead_refuses_a_fixture_it_cannot_edit():
    with pytest.raises(AssertionError, match="four leading edges"):
        without_lead("vfbrel fb_mid 0 pwl(0 0\n+ 40n 0 {40n+edge} {vdd*release})\n")
