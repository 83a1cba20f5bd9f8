"""Layout post-step and plot tests."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


extblock = load("extblock")
plot = load("plot")


def resistor_gds(path, with_body=True):
    """A top cell with one poly strip, heads and body apart, and a body marker."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    poly = layout.layer(5, 0)
    top.shapes(poly).insert(db.Box(-250, -2180, 250, -1750))
    top.shapes(poly).insert(db.Box(-250, 1750, 250, 2180))
    if with_body:
        top.shapes(layout.layer(128, 0)).insert(db.Box(-250, -1750, 250, 1750))
    top.shapes(poly).insert(db.Box(3000, 0, 3130, 1000))
    layout.write(str(path))


def test_extblock_covers_the_resistor_only(tmp_path):
    resistor_gds(tmp_path / "in.gds")
    count = extblock.add_extblock(str(tmp_path / "in.gds"), str(tmp_path / "out.gds"))
    assert count == 1
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    shapes = list(layout.top_cell().shapes(layout.layer(111, 0)).each())
    assert len(shapes) == 1
    assert shapes[0].bbox() == db.Box(-430, -2360, 430, 2360)


def test_extblock_fails_without_a_resistor(tmp_path):
    resistor_gds(tmp_path / "in.gds", with_body=False)
    with pytest.raises(ValueError, match="no rppd body"):
        extblock.add_extblock(str(tmp_path / "in.gds"), str(tmp_path / "out.gds"))
    assert not (tmp_path / "out.gds").exists()


def test_extblock_fails_on_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError):
        extblock.add_extblock(str(tmp_path / "none.gds"), str(tmp_path / "out.gds"))


def test_plot_writes_a_png(tmp_path):
    resistor_gds(tmp_path / "in.gds")
    path = plot.plot(tmp_path / "in.gds", tmp_path / "out.png", 200, 100)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(data[16:20], "big") == 200
    assert int.from_bytes(data[20:24], "big") == 100


def test_plot_fails_on_a_missing_layout(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot.plot(tmp_path / "none.gds", tmp_path / "out.png")
    assert not (tmp_path / "out.png").exists()
