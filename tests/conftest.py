import importlib.util
import os
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bout import draw, kit, pcells  # noqa: E402
from bout.checks import read_layout, read_record  # noqa: E402
from bout.primitives import DEVICE_PROPERTY  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load_cases(folder):
    """The drawing script tests/cases/FOLDER/make_cases.py as a module."""
    path = CASES / folder / "make_cases.py"
    spec = importlib.util.spec_from_file_location(f"make_{folder}_cases", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw_structure(script, out_dir):
    """Run a layout script in klayout -zz, writing into out_dir."""
    os.environ["BOUT_GDS"] = str(out_dir)
    try:
        pcells.run_klayout(ROOT / "layout" / script, cwd=ROOT)
    finally:
        del os.environ["BOUT_GDS"]


def _drawn(tmp_path_factory, name, scripts):
    out = tmp_path_factory.mktemp(name)
    for script in scripts:
        draw_structure(script, out)
    return out


@pytest.fixture(scope="session")
def quad_layouts(tmp_path_factory):
    return _drawn(tmp_path_factory, "quad", [f"ts_hbt_quad_nx{nx}.py" for nx in (1, 4)])


@pytest.fixture(scope="session")
def array_layouts(tmp_path_factory):
    return _drawn(tmp_path_factory, "array", [f"ts_resistor_array_{size}.py" for size in (4, 8)])


@pytest.fixture(scope="session")
def pair_layouts(tmp_path_factory):
    return _drawn(tmp_path_factory, "pair", [f"ts_degenerated_pair_re{value}.py" for value in (100, 200)])


@pytest.fixture(scope="session")
def mirror_layouts(tmp_path_factory):
    return _drawn(tmp_path_factory, "mirror", [f"ts_current_mirror_1to{ratio}.py" for ratio in (1, 4)])


@pytest.fixture(scope="session")
def ring_layouts(tmp_path_factory):
    return _drawn(tmp_path_factory, "ring", [f"ts_guard_ring_w{width}.py" for width in ("0p6", "1p2")])


@pytest.fixture(scope="session")
def route_layouts(tmp_path_factory):
    return _drawn(tmp_path_factory, "route", ["ts_shielded_route_m3_l50.py", "ts_shielded_route_m3_l200_bend.py",
                                              "ts_bare_route_m3_l50.py"])


def moved_copy(source, target, device, dx_um, dy_um):
    """The same structure with one device shifted, for the matching check to judge."""
    layout, _ = read_layout(source)
    for cell in layout.each_cell():
        for instance in cell.each_inst():
            if instance.prop_id and layout.properties_hash(instance.prop_id).get(DEVICE_PROPERTY) == device:
                instance.transform(db.Trans(draw.dbu(dx_um), draw.dbu(dy_um)))
                layout.write(str(target))
                shutil.copy(Path(source).with_suffix(".json"), Path(target).with_suffix(".json"))
                return target
    raise AssertionError(f"no instance named {device}")


def flat(gds, name):
    """Merged drawing shapes of one layer over the whole hierarchy; empty where the layer is absent."""
    layout, top = read_layout(gds)
    index = layout.find_layer(*kit.layer(f"{name}.drawing"))
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def schematic_ports(cell):
    text = (ROOT / "netlists" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    assert match, f"no .subckt {cell}"
    return match.group(1).split()


def assert_ports_labelled(gds):
    """Every schematic port has one label, on the pin purpose of metal that covers its pin."""
    layout, top = read_layout(gds)
    record = read_record(gds)
    assert sorted(port["net"] for port in record["ports"]) == sorted(schematic_ports(top.name))
    for port in record["ports"]:
        metal = port["layer"]
        pin_layer = layout.find_layer(*kit.layer(f"{metal}.pin"))
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(f"{metal}.drawing"))))
        port_box = draw.box(*port["box"])
        assert (db.Region(port_box) - drawn).is_empty(), f"{port['net']} pin is not all on {metal}"
        assert not (db.Region(top.shapes(pin_layer)) & db.Region(port_box)).is_empty(), \
            f"{port['net']} has no pin shape"
        here = [shape.text for shape in top.shapes(pin_layer).each() if shape.is_text()
                and shape.text.string == port["net"] and port_box.contains(shape.text.trans.disp.to_p())]
        assert len(here) == 1, f"{port['net']} needs one label on {metal}.pin inside its pin"
    every_label = [shape.text_string for index in layout.layer_indexes()
                   for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(every_label) == sorted(schematic_ports(top.name)), "one label per net"


