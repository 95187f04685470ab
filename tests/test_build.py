"""Layout and merge targets of the Makefile"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DRAWN = ("ota1", "caps1", "mirror1")
STALE = b"stale GDS from an earlier run\n"


def kit():
    """The kit's path from PDK_ROOT, failing when the kit or Magic is missing."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    rcfile = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert rcfile.is_file(), f"no Magic start-up file of ihp-sg13g2 at {rcfile}"
    assert shutil.which("magic"), "magic is not on PATH"
    return root


def copy_tree(folder):
    """The Makefile and layout/ in a scratch folder, with stale GDS in build/layout."""
    for name in ("Makefile", "layout"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name)
        else:
            shutil.copy2(source, folder / name)
    (folder / "build" / "layout").mkdir(parents=True)
    for cell in DRAWN:
        (folder / "build" / "layout" / f"{cell}.gds").write_bytes(STALE)
    (folder / "home").mkdir()
    return folder


def make(folder, *targets):
    environment = dict(os.environ, PDK_ROOT=kit(), HOME=str(folder / "home"))
    print(f"make {' '.join(targets)} in {folder}", flush=True)
    done = subprocess.run(["make", "--no-print-directory", *targets], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    print(f"exit code {done.returncode}", flush=True)
    return done


def test_a_tcl_error_fails_make_layout_and_leaves_no_gds(tmp_path):
    folder = copy_tree(tmp_path)
    patch = ROOT / "tests" / "faults" / "tcl_error.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)

    done = make(folder, "layout")

    assert done.returncode != 0
    assert 'layout: invalid command name "finsih"' in done.stderr
    left = [cell for cell in DRAWN if (folder / "build" / "layout" / f"{cell}.gds").exists()]
    assert left == []


def test_the_clean_tree_draws_all_three_cells(tmp_path):
    folder = copy_tree(tmp_path)

    done = make(folder, "layout")

    assert done.returncode == 0, done.stdout + done.stderr
    for cell in DRAWN:
        gds = (folder / "build" / "layout" / f"{cell}.gds").read_bytes()
        assert gds != STALE and gds[:4] == b"\x00\x06\x00\x02", f"{cell}.gds is no fresh GDS"


# -o extract takes the extraction as done, so that only the merge rule runs. The stale merged
# netlist is dated before the netlist, as after a new extraction.
@pytest.mark.parametrize("garbled", [False, True])
def test_a_failed_merge_fails_make_and_leaves_no_output(tmp_path, garbled):
    folder = copy_tree(tmp_path)
    extracted = folder / "build" / "extracted"
    extracted.mkdir()
    netlist = (CASES / "extracted_switch_pair.spice").read_text()
    if garbled:
        netlist = netlist.replace("ad=0.2p", "ad=0.2x", 1)
    (extracted / "mirror1.spice").write_text(netlist)
    merged = extracted / "mirror1.merged.spice"
    merged.write_text("stale merged netlist\n")
    os.utime(merged, (0, 0))

    done = make(folder, "-o", "extract", "build/extracted/mirror1.merged.spice")

    if garbled:
        assert done.returncode != 0
        assert "cannot read the number '0.2x'" in done.stderr
        assert not merged.exists()
    else:
        assert done.returncode == 0, done.stdout + done.stderr
        assert "switch_pair: 2 devices merged into 1" in done.stdout
        devices = [line for line in merged.read_text().splitlines() if line.startswith("X")]
        assert devices == ["XM0 CAB RST CAT VSS sg13_lv_nmos ad=2.5e-13 pd=2e-06 as=2.5e-13 "
                           "ps=2e-06 w=2u l=0.13u m=2 pre_layout=0"]
