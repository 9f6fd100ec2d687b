"""A stale or missing layout picture or well cell fails tools/layout_check.py."""

import shutil
import sys
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import layout_check  # noqa: E402

BLOCK = "sbi_ring"
PICTURE = Path("doc") / f"{BLOCK}.png"
WELLS = Path("circuits") / f"{BLOCK}_wells.spice"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("drawn")
    layout_check.draw(BLOCK, True, out, out)
    return out


def committed_copy(drawn, root):
    for path in (PICTURE, WELLS):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(drawn / path.name, root / path)


def run_check(root, wells=BLOCK):
    arguments = [BLOCK, "--wells", wells, "--gds", str(root / "gds"), "--out", str(root / "out"), "--root", str(root)]
    return layout_check.main(arguments)


def change_one_pixel(path):
    pixels = matplotlib.image.imread(path)
    pixels[10, 10, :3] = 1 - pixels[10, 10, :3]
    matplotlib.image.imsave(path, pixels)


def test_drawing_is_reproducible(drawn, tmp_path):
    layout_check.draw(BLOCK, True, tmp_path, tmp_path)
    for path in (PICTURE, WELLS):
        assert (tmp_path / path.name).read_bytes() == (drawn / path.name).read_bytes()


def test_same_files_pass(drawn, tmp_path):
    shutil.copy(drawn / PICTURE.name, tmp_path / "copy.png")
    assert layout_check.difference(tmp_path / "copy.png", drawn / PICTURE.name) is None


def test_one_pixel_fails(drawn, tmp_path):
    stale = tmp_path / "stale.png"
    shutil.copy(drawn / PICTURE.name, stale)
    change_one_pixel(stale)
    assert layout_check.difference(stale, drawn / PICTURE.name) == "differs in 1 pixel"


def test_changed_well_number_fails(drawn, tmp_path):
    stale = tmp_path / "stale.spice"
    text = (drawn / WELLS.name).read_text()
    stale.write_text(text.replace("area=", "area=1", 1))
    found = layout_check.difference(stale, drawn / WELLS.name)
    assert found.startswith("differs") and "-xpw1 fb1" in found


def test_missing_file_fails(drawn, tmp_path):
    assert layout_check.difference(tmp_path / "none.png", drawn / PICTURE.name) == "is missing"


def test_check_passes_on_current_files(drawn, tmp_path):
    committed_copy(drawn, tmp_path)
    assert run_check(tmp_path) == 0


def test_check_fails_on_a_stale_picture(drawn, tmp_path, capsys):
    committed_copy(drawn, tmp_path)
    change_one_pixel(tmp_path / PICTURE)
    assert run_check(tmp_path) == 1
    assert "doc/sbi_ring.png differs in 1 pixel" in capsys.readouterr().err


def test_check_fails_on_a_missing_well_cell(drawn, tmp_path, capsys):
    committed_copy(drawn, tmp_path)
    (tmp_path / WELLS).unlink()
    assert run_check(tmp_path) == 1
    assert "circuits/sbi_ring_wells.spice is missing" in capsys.readouterr().err


def test_wells_of_an_undrawn_block_fail(tmp_path):
    assert run_check(tmp_path, wells="detector") == 1
