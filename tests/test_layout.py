import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from moorc import implants

ROOT = Path(__file__).resolve().parents[1]


def drawn_cells():
    names = set()
    for config in (ROOT / "signoff").glob("*.toml"):
        for cell in tomllib.loads(config.read_text()).get("cell", []):
            if "layout" in cell:
                names.add(Path(cell["layout"]).stem)
    return sorted(names)


def test_every_drawn_cell_is_found():
    assert drawn_cells() == ["bias", "clockgen", "comparator", "integ1", "integ2", "ota_ab", "testcaps"]


@pytest.mark.parametrize("name", drawn_cells())
def test_implant_encloses_diffusion_and_tap(name, tmp_path):
    target = tmp_path / f"{name}.gds"
    subprocess.run([sys.executable, f"layout/{name}.py", str(target)], cwd=ROOT, check=True)
    assert implants.bare(str(target)) == []


def sample(path, enclosure, kind="tap"):
    # a tap or diffusion in p implant, and an n diffusion butting its right edge
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sample")
    for name, box in ((kind, (0, 0, 1, 0.5)), ("psdm", (-enclosure, -enclosure, 1, 0.5 + enclosure)),
                      ("diff", (1, 0, 2, 0.5)), ("nsdm", (1, -0.125, 2.125, 0.625))):
        cell.shapes(layout.layer(*implants.LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def test_full_enclosure_and_butting_edge_pass(tmp_path):
    assert implants.bare(sample(tmp_path / "full.gds", 0.125)) == []


@pytest.mark.parametrize("enclosure", [0, 0.1])
@pytest.mark.parametrize("kind", ["tap", "diff"])
def test_short_enclosure_is_found(tmp_path, enclosure, kind):
    path = sample(tmp_path / "short.gds", enclosure, kind)
    assert kind in {name for name, _ in implants.bare(path)}
    assert implants.main([path]) == 1


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(Exception):
        implants.bare(str(path))
