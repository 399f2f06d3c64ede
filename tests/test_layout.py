from dataclasses import replace

import klayout.db as db
import pytest

from skysizer import rules
from skysizer.cells import layout
from skysizer.cells.bitcell import bitcell
from skysizer.sizing import cell_sizes
from skysizer.views import lef

SIZED = cell_sizes.read_sizes()
FIRST = cell_sizes.first_sizes()
VARIANTS = [SIZED, FIRST, replace(FIRST, pg_w=0.60), replace(FIRST, pd_w=0.45), replace(FIRST, pu_w=0.30)]
# every inner gate at the short contact space: the narrowest cell of the plan
NARROW = replace(FIRST, pg_w=0.30, pu_w=0.30)


def drawn(sizes):
    geometry = layout.bitcell_geometry(sizes)
    target = db.Layout()
    target.dbu = 0.001
    return geometry, layout.to_cell(target, geometry), target


@pytest.mark.parametrize("sizes", VARIANTS, ids=["sized", "first", "pg060", "pd045", "pu030"])
def test_area_model_holds_the_drawn_bounding_box(sizes):
    _, cell, _ = drawn(sizes)
    box = cell.bbox()
    grid_step = 0.005
    width, height = box.width() / 1000, box.height() / 1000
    model = layout.area_um2(sizes)
    assert abs(model - width * height) <= grid_step * max(width, height)


def test_sized_cell_area_is_within_the_specification():
    assert layout.area_um2(SIZED) <= 10


def test_every_cell_carries_both_ties():
    geometry, cell, target = drawn(SIZED)
    region = lambda name: db.Region(cell.begin_shapes_rec(target.layer(*layout.LAYERS[name])))
    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    substrate_ties = (activ & psd) - nwell
    well_ties = (activ & nwell) - psd
    assert not substrate_ties.is_empty()
    assert not well_ties.is_empty()
    contacts = region("Cont")
    assert not contacts.interacting(substrate_ties).is_empty()
    assert not contacts.interacting(well_ties).is_empty()


def test_ties_are_symmetric_about_their_edges():
    geometry, _, _ = drawn(SIZED)
    top = geometry.boundary[3]
    for shape in geometry.shapes:
        if shape.layer in ("Activ", "Cont", "pSD") and shape.net in ("VSS", "VDD_CELL") and shape.box[1] < 0:
            assert shape.box[1] == -shape.box[3]
        if shape.layer in ("Activ", "Cont") and shape.net == "VDD_CELL" and shape.box[3] > top:
            assert shape.box[3] - top == top - shape.box[1]


def test_every_port_is_labelled_on_metal():
    geometry, _, _ = drawn(SIZED)
    labelled = {text for layer, text, _, _ in geometry.labels if layer.startswith("Metal")}
    assert labelled == set(bitcell().port_names())


def test_shapes_are_on_the_grid():
    for sizes in VARIANTS:
        geometry, _, _ = drawn(sizes)
        assert all(value % 5 == 0 for shape in geometry.shapes for value in shape.box)


def test_access_gate_wider_than_the_cell_strip_still_plans():
    plan = layout.plan(replace(SIZED, pg_w=0.60))
    assert plan.pd_gate - plan.pg_poly_contact - rules.CONT - rules.CONT_POLY_ENCLOSURE >= rules.POLY_SPACE


def test_mixed_gate_lengths_are_refused():
    with pytest.raises(ValueError):
        layout.plan(replace(SIZED, pu_l=0.20))


def test_array_mirrors_share_edges():
    geometry, cell, target = drawn(SIZED)
    top = layout.mirrored_array(target, cell, geometry, 2, 2, "array")
    box = top.bbox()
    x0, y0, x1, y1 = geometry.boundary
    assert box.width() == 2 * (x1 - x0)
    assert box.bottom == cell.bbox().bottom and box.top == 2 * (y1 - y0) - cell.bbox().bottom


def test_lef_pins_follow_the_layout():
    geometry, _, _ = drawn(FIRST)
    text = lef.lef_text(bitcell(FIRST), geometry)
    assert "SIZE 2.730 BY 2.945 ;" in text
    assert "PIN WL" in text and "LAYER Metal2 ;" in text
    assert "RECT 0.000 0.000 0.160 2.375 ;" in text


def test_lef_refuses_a_port_without_metal():
    geometry, _, _ = drawn(SIZED)
    geometry.labels = [label for label in geometry.labels if label[1] != "WL"]
    geometry.shapes = [shape for shape in geometry.shapes if not (shape.layer == "Metal2" and shape.net == "WL")]
    with pytest.raises(ValueError):
        lef.lef_text(bitcell(), geometry)


def test_layout_follows_the_cell_devices():
    cell = bitcell(replace(SIZED, pg_w=0.555))
    assert layout.sizes_of(cell).pg_w == 0.555


def test_unequal_halves_are_refused_in_both_orders():
    from skysizer.model import Device
    for widened in ("PGL", "PGR"):
        cell = bitcell()
        cell.devices = [Device(d.name, d.model, d.drain, d.gate, d.source, d.bulk, 0.25, d.l_um) if d.name == widened else d
                        for d in cell.devices]
        with pytest.raises(ValueError):
            layout.sizes_of(cell)


def test_pitch_of_the_plan_is_the_drawn_boundary():
    geometry, cell, target = drawn(SIZED)
    plan = layout.plan(SIZED)
    boundary = db.Region(cell.begin_shapes_rec(target.layer(*layout.LAYERS["prBoundary"]))).bbox()
    assert (boundary.width(), boundary.height()) == (plan.right - plan.left, plan.top) == (2680, 2375)


@pytest.mark.parametrize("sizes", VARIANTS + [NARROW, replace(NARROW, pd_w=0.45), replace(NARROW, pg_w=0.25)],
                         ids=["sized", "first", "pg060", "pd045", "pu030", "all030", "narrow_pd045", "narrow_pg025"])
def test_storage_node_metal_keeps_its_space(sizes):
    geometry, cell, target = drawn(sizes)
    metal = db.Region(cell.begin_shapes_rec(target.layer(*layout.LAYERS["Metal1"]))).merged()
    assert metal.space_check(rules.M1_SPACE).is_empty()


def storage_straps(geometry, net):
    """The storage node's contact pads and the strap between them on Metal1."""
    boxes = [shape.box for shape in geometry.shapes if (shape.layer, shape.net) == ("Metal1", net)]
    pads = [box for box in boxes if box[3] - box[1] == rules.CONT]
    strap = max(boxes, key=lambda box: box[3] - box[1])
    return pads, strap


def test_committed_strap_runs_straight_over_its_contacts():
    plan = layout.plan(SIZED)
    geometry, _, _ = drawn(SIZED)
    assert plan.strap_shift == 0
    _, strap = storage_straps(geometry, "Q")
    assert (strap[0], strap[2]) == (min(plan.q_contact, plan.pu_q_contact),
                                    max(plan.q_contact, plan.pu_q_contact) + rules.CONT)


def test_narrow_cell_moves_its_straps_out_before_it_widens():
    plan = layout.plan(NARROW)
    assert plan.strap_shift == rules.M1_ENDCAP
    assert plan.right - plan.left == 2620
    geometry, _, _ = drawn(NARROW)
    for net, side in (("Q", 0), ("QB", 2)):
        pads, strap = storage_straps(geometry, net)
        outer = min(box[0] for box in pads) if side == 0 else max(box[2] for box in pads)
        assert strap[side] == outer, net
        assert strap[2] - strap[0] >= rules.M1_WIDTH


def test_narrow_cell_is_the_pitch_step_under_the_committed_one():
    from skysizer.benches.variants import PITCH_STEP_NM
    committed, narrow = layout.plan(SIZED), layout.plan(NARROW)
    assert (committed.right - committed.left) - (narrow.right - narrow.left) >= PITCH_STEP_NM
