"""The klayout.db export puts every shape where laygo2 says it is, in every orientation."""
import klayout.db as kdb
import laygo2.object as lo
import numpy as np
import pytest

from overtake_tdc.layout import edit, export, layers, technology
from overtake_tdc.layout.grids import COL, ROW

# test workers (make test): the layout flow: one worker writes build/layout/ (cells and TDCs)
pytestmark = pytest.mark.xdist_group("layout")

TRANSFORMS = ["R0", "R90", "R180", "R270", "MX", "MY", "MXY"]


def _flat_region(dsn, layer, purpose="drawing"):
    ly, top = export.to_layout(dsn)
    ln, dt = layers.gds([layer, purpose])
    return kdb.Region(top.begin_shapes_rec(ly.layer(ln, dt))).merged(), ly, top


def _covers(region: kdb.Region, xy) -> bool:
    (x0, y0), (x1, y1) = np.sort(np.asarray(xy), axis=0)
    box = kdb.Region(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
    return (box - region).is_empty()


@pytest.mark.parametrize("transform", TRANSFORMS)
def test_pins_land_on_metal_in_every_orientation(transform):
    tech = technology.load()
    dsn = lo.Design(name="t", libname="t")
    inst = tech.templates["nmos"].generate(name="M", params=dict(w=1200, l=130, nf=2), transform=transform)
    dsn.place(inst, tech.grids["placement"], [7, 5])
    m1, *_ = _flat_region(dsn, "Metal1")
    assert set(inst.pins) == {"S0", "D0", "S1", "G"}
    for name, pin in inst.pins.items():
        assert _covers(m1, pin.xy), f"{transform}: pin {name} at {pin.bbox.tolist()} has no Metal1 under it"
    # and the channel is inside laygo2's bounding box of the instance
    act, *_ = _flat_region(dsn, "Activ")
    (x0, y0), (x1, y1) = inst.bbox
    assert act.bbox().left >= x0 and act.bbox().right <= x1 and act.bbox().bottom >= y0 and act.bbox().top <= y1


def test_array_instance_with_mirror():
    tech = technology.load()
    dsn = lo.Design(name="t", libname="t")
    tap = tech.templates["ntap"].generate(name="T", shape=[3, 1], transform="MX")
    dsn.place(tap, tech.grids["placement"], [0, 4])
    act, ly, top = _flat_region(dsn, "Activ")
    assert act.count() == 1  # three columns merge into one strip
    assert (act.bbox().left, act.bbox().right) == (0, 3 * COL)
    rail = tap.pins["RAIL"]
    assert _covers(act, [[0, rail.bbox[0][1]], [3 * COL, rail.bbox[1][1]]])
    assert act.bbox().top <= 4 * ROW and act.bbox().bottom >= 2 * ROW
    # the array is one instance array in the GDS, not three copies
    arrays = [i for i in top.each_inst() if i.cell.name == "ntap"]
    assert len(arrays) == 1 and arrays[0].na * arrays[0].nb == 3


def test_pins_become_labels_and_paths_texts_survive():
    tech = technology.load()
    r12 = tech.grids["r12"]
    dsn = lo.Design(name="t", libname="t")
    dsn.route(grid=r12, mn=[[0, 0], [0, 3]])
    dsn.pin(name="net1", grid=r12, mn=[[0, 0], [0, 3]], netname="net1")
    dsn.append(lo.Path(xy=np.array([[0, 0], [1000, 0], [1000, 800]]), layer=["Metal2", "drawing"], width=200))
    dsn.append(lo.Text(xy=np.array([10, 20]), layer=["TEXT", "drawing"], text="hello"))
    ly, top = export.to_layout(dsn)
    labels = [(s.text.string, ly.get_info(s.layer).layer, ly.get_info(s.layer).datatype)
              for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text()]
    assert ("net1", 8, layers.TEXT) in labels and ("hello", 63, 0) in labels
    pins = list(top.shapes(ly.layer(8, layers.PIN)).each())
    assert len(pins) == 1
    paths = [s for s in top.shapes(ly.layer(10, 0)).each() if s.is_path()]
    assert len(paths) == 1 and paths[0].path.num_points() == 3 and paths[0].path.width == 200


def test_unknown_library_and_zero_area_are_errors():
    dsn = lo.Design(name="t", libname="t")
    dsn.append(lo.Instance(xy=[0, 0], libname="nowhere", cellname="x", name="I0"))
    with pytest.raises(export.ExportError, match="library 'nowhere'"):
        export.to_layout(dsn)
    dsn = lo.Design(name="t", libname="t")
    dsn.append(lo.Rect(xy=[[0, 0], [0, 100]], layer=["Metal1", "drawing"]))
    with pytest.raises(export.ExportError, match="zero width"):
        export.to_layout(dsn)


def test_stdcell_by_reference():
    dsn = lo.Design(name="t", libname="t")
    dsn.append(lo.Instance(xy=[0, 0], libname=export.STDCELL_LIB, cellname="sg13g2_inv_1", name="I0",
                           transform="MY"))
    ly, top = export.to_layout(dsn)
    (inst,) = list(top.each_inst())
    assert inst.cell.name == "sg13g2_inv_1" and inst.trans.is_mirror()
    assert not inst.cell.bbox().empty()


def test_drop_removes_a_route_with_its_vias():
    tech = technology.load()
    r12 = tech.grids["r12"]
    dsn = lo.Design(name="t", libname="t")
    keep = dsn.route(grid=r12, mn=[[1, 0], [1, 2]])
    gone = dsn.route(grid=r12, mn=[[0, 1], [2, 1]], via_tag=[True, True])
    assert len(dsn.elements) == 4
    edit.drop(dsn, gone)
    assert list(dsn.elements.values()) == [keep] and list(dsn.rects.values()) == [keep]
    with pytest.raises(KeyError):
        edit.drop(dsn, gone)
