"""Layout plot script."""

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "layout_plot.py")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "klayout", "tech",
                      "sky130A.lyp")


def write_block(path, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")
    metal = layout.layer(68, 20)
    cell.shapes(metal).insert(db.DBox(0, 0, width, height))
    layout.write(path)


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_keeps_aspect_ratio(tmp_path):
    gds = str(tmp_path / "block.gds")
    png = str(tmp_path / "block.png")
    write_block(gds, 60, 120)
    result = run(gds, png, "--layers", LAYERS, "--width", "100")
    assert result.returncode == 0, result.stderr
    assert "100 x 200 px" in result.stdout
    assert "cell 60.0 x 120.0 um" in result.stdout
    assert os.path.getsize(png) > 0


def test_missing_layout_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"), str(tmp_path / "none.png"), "--layers", LAYERS)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_cell_fails(tmp_path):
    gds = str(tmp_path / "block.gds")
    write_block(gds, 60, 120)
    result = run(gds, str(tmp_path / "block.png"), "--layers", LAYERS, "--cell", "other")
    assert result.returncode != 0
    assert "no cell other" in result.stderr
    assert not os.path.exists(tmp_path / "block.png")
