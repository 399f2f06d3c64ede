import pytest

from skysizer.__main__ import PERIPHERY
from skysizer.cells import bitcell, floorplan, layout, library, periphery

COLUMN_CELLS = ("precharge", "write_driver", "sense_amp")


def built(name):
    source = library.module(name)
    sizes = periphery.read_sizes(name)
    return source.cell(sizes), source.geometry(sizes)


def pins(geometry, net):
    labelled = {(layer, text) for layer, text, _, _ in geometry.labels}
    return [shape for shape in geometry.shapes if shape.net == net and (shape.layer, net) in labelled]


def test_every_periphery_cell_is_built():
    assert PERIPHERY == periphery.MODULES


@pytest.mark.parametrize("name", COLUMN_CELLS)
def test_column_cells_meet_the_bit_lines_on_the_bitcell_tracks(name):
    cell = bitcell.bitcell()
    reference = layout.bitcell_geometry(layout.sizes_of(cell))
    column, _ = floorplan.frames()
    _, geometry = built(name)
    for net, track in (("BL", column.bl), ("BLB", column.blb)):
        layer = {port.name: port.layer for port in cell.ports}[net]
        reaching = [s for s in pins(geometry, net) if s.layer == layer and s.box[1] <= 0]
        assert reaching, f"{name}: no {layer} {net} pin reaches the array edge"
        assert all((s.box[0], s.box[2]) == track for s in reaching)
    assert geometry.boundary[0] == reference.boundary[0] and geometry.boundary[2] == reference.boundary[2]


def test_decoder_word_lines_meet_the_bitcell_tracks():
    cell = bitcell.bitcell()
    layer = {port.name: port.layer for port in cell.ports}["WL"]
    _, row = floorplan.frames()
    _, geometry = built("row_decoder")
    for index in range(floorplan.ROWS):
        centre = row.wl_center(index)
        touching = [s for s in pins(geometry, f"WL{index}") if s.layer == layer and s.box[2] == 0]
        assert touching, f"WL{index} has no {layer} pin on the array edge"
        assert all(s.box[1] == centre - row.wl_width // 2 and s.box[3] == centre + row.wl_width // 2 for s in touching)
