# Latch-up rule LU.b on every drawn block, with small layouts of known answer and a planted fault

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout.latchup import LatchupError, far_n_activ

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["npath_core", "lo_gen", "gm_out", "bias_rail"]


def write_layout(path, shapes):
    """A one-cell GDS of boxes given in um as (layer, datatype, x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def n_activ(x1, y1, x2, y2):
    return (1, 0, x1, y1, x2, y2)


def tie(x1, y1, x2, y2):
    return [(1, 0, x1, y1, x2, y2), (14, 0, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def test_near_tie_passes(tmp_path):
    print("an nmos diffusion 10 um from a tie has no far part")
    gds = write_layout(tmp_path / "near.gds", [n_activ(0, 0, 1, 5), *tie(11, 0, 12, 5)])
    far, n_count, tie_count = far_n_activ(gds)
    assert (far, n_count, tie_count) == ([], 1, 1)


def test_far_diffusion_is_caught(tmp_path):
    print("an nmos diffusion 25 um from the only tie is caught whole")
    gds = write_layout(tmp_path / "far.gds", [n_activ(0, 0, 1, 5), *tie(26, 0, 27, 5)])
    far, _, _ = far_n_activ(gds)
    assert far == [(0.0, 0.0, 1.0, 5.0)]


def test_long_strip_touching_a_tie_is_caught(tmp_path):
    print("a 50 um strip with one end beside a tie: the part beyond 20 um is caught")
    gds = write_layout(tmp_path / "strip.gds", [n_activ(0, 0, 1, 50), *tie(1.5, -1, 2.5, 0)])
    far, _, _ = far_n_activ(gds)
    assert len(far) == 1
    x1, y1, x2, y2 = far[0]
    assert (x1, x2, y2) == (0.0, 1.0, 50.0)
    assert 19.9 < y1 < 20.1


@pytest.mark.parametrize("gap, caught", [(19.5, False), (20.5, True)])
def test_distance_is_euclidean(tmp_path, gap, caught):
    print(f"a far corner {gap} um from a tie along the diagonal is {'caught' if caught else 'near'}")
    d = gap / 2 ** 0.5 - 1
    gds = write_layout(tmp_path / "diagonal.gds", [n_activ(-1, -1, 0, 0), *tie(d, d, d + 1, d + 1)])
    far, _, _ = far_n_activ(gds)
    assert bool(far) == caught


def test_diffusion_in_nwell_and_pmos_tie_in_nwell(tmp_path):
    print("N+ in an nwell is no nmos diffusion, and P+ in an nwell is no substrate tie")
    shapes = [(31, 0, -1, -1, 6, 6), n_activ(0, 0, 1, 5), n_activ(40, 0, 41, 5), *tie(0, 60, 1, 61),
              (31, 0, 41.5, -1, 50, 6), *tie(42, 0, 43, 5)]
    far, n_count, tie_count = far_n_activ(write_layout(tmp_path / "wells.gds", shapes))
    assert far == [(40.0, 0.0, 41.0, 5.0)]
    assert tie_count == 1


def test_no_tie_at_all_is_caught(tmp_path):
    print("an nmos diffusion with no tie anywhere is caught")
    far, _, tie_count = far_n_activ(write_layout(tmp_path / "none.gds", [n_activ(0, 0, 1, 5)]))
    assert far == [(0.0, 0.0, 1.0, 5.0)] and tie_count == 0


def test_unreadable_inputs_fail(tmp_path):
    print("a missing file, a missing cell and a cell with no Activ are errors, never a pass")
    with pytest.raises(LatchupError):
        far_n_activ(tmp_path / "missing.gds")
    gds = write_layout(tmp_path / "one.gds", [n_activ(0, 0, 1, 5)])
    with pytest.raises(LatchupError):
        far_n_activ(gds, "nocell")
    with pytest.raises(LatchupError):
        far_n_activ(write_layout(tmp_path / "bare.gds", [(8, 0, 0, 0, 1, 1)]))


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_block_meets_lu_b(block):
    print(f"drawing {block}")
    subprocess.run(["make", "-s", f"build/layout/{block}.gds"], cwd=ROOT, check=True)
    far, n_count, tie_count = far_n_activ(ROOT / "build" / "layout" / f"{block}.gds", block)
    print(f"{block}: {n_count} N+Activ shapes, {tie_count} substrate ties, far parts {far}")
    assert n_count > 0 and tie_count > 0
    assert far == []


def test_planted_missing_side_ties_are_caught(tmp_path):
    print("bias_rail drawn from a copy without the side tie strips must show far parts")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "bias_rail_side_ties.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    out = tmp_path / "build" / "layout"
    out.mkdir(parents=True)
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    with open(out / "bias_rail.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tmp_path / "layout" / "bias_rail.tcl")],
                       cwd=out, stdout=log, stderr=subprocess.STDOUT, check=True)
    far, _, _ = far_n_activ(out / "bias_rail.gds", "bias_rail")
    print(f"far parts of the planted copy: {far}")
    # the lower edge of Mcvcm, whose diffusion spans x 2.0 to 22.68 um, is one of them
    assert (2.0, 74.65, 22.68, 75.62) in far
    assert len(far) >= 4
