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
reduce = load("reduce")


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


HEADER = ["* cell, extracted by Magic", ".subckt cell a b g vdd vss"]
FOOTER = [".ends cell"]
NMOS = "sg13_lv_nmos"


def reduced(*body):
    lines, *counts = reduce.reduce_netlist([*HEADER, *body, *FOOTER])
    assert lines[:2] == HEADER and lines[-1:] == FOOTER
    return [reduce.Device(line) for line in lines[2:-1]], counts


def figures(device):
    return {key: device.value(key) for key in ("ad", "pd", "as", "ps", "m")}


def test_reduce_merges_two_parallel_devices():
    devices, counts = reduced(f"X1 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.13u",
                              f"X2 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.13u")
    print("merged:", devices[0].line)
    assert counts == [2, 1, 0]
    assert len(devices) == 1
    assert devices[0].name == "X1" and devices[0].nodes == ["a", "g", "b", "vss"]
    assert figures(devices[0]) == {"ad": 1e-12, "pd": 4e-6, "as": 1e-12, "ps": 4e-6, "m": 2}


def test_reduce_sums_junctions_of_swapped_devices_on_their_nets():
    first = f"X1 a g b vss {NMOS} ad=1p pd=4u as=2p ps=6u w=2u l=0.13u"
    second = f"X2 b g a vss {NMOS} ad=3p pd=8u as=5p ps=12u w=2u l=0.13u"

    # either order gives net a 6p and 16u, net b 5p and 14u over m=2
    for order, drain in (((first, second), "a"), ((second, first), "b")):
        devices, _ = reduced(*order)
        assert len(devices) == 1
        device = devices[0]
        print("merged:", device.line)
        assert device.nodes[0] == drain
        total = {device.nodes[0]: (2 * device.value("ad"), 2 * device.value("pd")),
                 device.nodes[2]: (2 * device.value("as"), 2 * device.value("ps"))}
        assert total["a"] == pytest.approx((6e-12, 16e-6))
        assert total["b"] == pytest.approx((5e-12, 14e-6))
        assert device.value("m") == 2


def test_reduce_counts_an_existing_m():
    devices, _ = reduced(f"X1 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.13u m=3",
                         f"X2 a g b vss {NMOS} ad=2p pd=4u as=1p ps=4u w=2u l=0.13u")
    assert len(devices) == 1
    assert devices[0].value("m") == 4
    assert 4 * devices[0].value("ad") == pytest.approx(5e-12)


def test_reduce_keeps_other_sizes_gates_and_models_apart():
    devices, counts = reduced(f"X1 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.13u",
                              f"X2 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=1u l=0.13u",
                              f"X3 a vdd b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.13u",
                              f"X4 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.5u",
                              "X5 a g b vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u")
    assert counts == [5, 5, 0]
    assert [device.name for device in devices] == ["X1", "X2", "X3", "X4", "X5"]
    assert all("m=" not in device.line for device in devices)


def test_reduce_keeps_kit_junctions_in_their_orientation():
    devices, _ = reduced(f"X1 a g b vss {NMOS} w=2u l=0.13u ng=2",
                         f"X2 b g a vss {NMOS} w=2u l=0.13u ng=2",
                         f"X3 a g b vss {NMOS} w=2u l=0.13u ng=2")
    assert [(device.name, device.value("m", 1.0)) for device in devices] == [("X1", 2), ("X2", 1)]


def test_reduce_drops_shorted_dummies_only():
    devices, counts = reduced(f"X1 vss vss vss vss {NMOS} ad=1p pd=4u as=150p ps=1m w=3u l=6u",
                              f"X2 vss vss a vss {NMOS} ad=1p pd=4u as=1p ps=4u w=3u l=6u")
    assert counts == [2, 1, 1]
    assert [device.name for device in devices] == ["X2"]


def test_reduce_passes_resistors_and_capacitors():
    body = ["X7 ccz rep vss rppd l=5u w=0.5u b=0", "X8 vn ccz cap_cmim l=40u w=40u",
            "Cw1 a b 9.01e-18", "Cw2 a a 1e-15", "Rfloat0 net_1 0 1e15"]
    lines, *counts = reduce.reduce_netlist([*HEADER, *body, *FOOTER])
    assert lines == [*HEADER, *body, *FOOTER]
    assert counts == [0, 0, 0]


def test_reduce_reads_continuation_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([*HEADER, f"X1 a g b vss {NMOS}", "+ ad=1p pd=4u as=1p ps=4u w=2u l=0.13u",
                                f"X2 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.13u", *FOOTER]))
    lines, *counts = reduce.reduce_netlist(reduce.read_lines(path))
    assert counts == [2, 1, 0]
    assert lines[2].endswith("m=2")


@pytest.mark.parametrize("body", [
    [f"X1 a g b {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.13u"],
    [f"X1 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=two l=0.13u"],
    [f"X1 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u l=0.13u"],
    [f"X1 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.13u m=0.5"],
    ["%% garbled"],
    ["X1 a"],
])
def test_reduce_refuses_a_garbled_line(body):
    with pytest.raises(ValueError):
        reduce.reduce_netlist([*HEADER, *body, *FOOTER])


def test_reduce_refuses_a_netlist_without_its_subckt():
    with pytest.raises(ValueError, match="exactly one"):
        reduce.reduce_netlist(HEADER)
    with pytest.raises(ValueError, match="exactly one"):
        reduce.reduce_netlist([*HEADER, *FOOTER, *HEADER[1:], *FOOTER])


def test_reduce_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit) as failure:
        reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert failure.value.code != 0
    assert not (tmp_path / "out.spice").exists()


def test_reduce_writes_its_target(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text("\n".join([*HEADER, f"X1 a g b vss {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.13u",
                                  f"X2 b g a vss {NMOS} ad=1p pd=4u as=1p ps=4u w=2u l=0.13u", *FOOTER]) + "\n")
    reduce.main([str(source), str(tmp_path / "out.spice")])
    assert "2 transistors" in capsys.readouterr().out
    assert (tmp_path / "out.spice").read_text().splitlines()[2].endswith("w=2u l=0.13u m=2")
