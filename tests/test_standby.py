import math

import pytest

from skysizer.benches import tiledecks
from skysizer.benches.standby import StandbyError, hand_figure
from skysizer.cells import bitcell, periphery, sense_amp, sense_amp_sizing, tile
from skysizer.cells.column import standby as column_standby
from skysizer.sizing import spicerun
from skysizer.views import tile as tile_views

BENCHES = spicerun.BENCHES
PERIPHERY = {"precharge": 0.1, "write_driver": 0.02, "sense_amp": 0.1, "decoder": 2.0}
TOLERANCE = 0.15


# arithmetic

def test_hand_figure_adds_cells_columns_and_decoder():
    figure = hand_figure(10.0, PERIPHERY)
    assert figure.cells_na == pytest.approx(2.56)
    assert figure.column_na == pytest.approx(0.22)
    assert figure.periphery_na == pytest.approx(16 * 0.22 + 2.0)
    assert figure.total_na == pytest.approx(2.56 + 5.52)
    assert hand_figure(0, {name: 0 for name in PERIPHERY}).total_na == 0


@pytest.mark.parametrize("name", list(PERIPHERY))
def test_missing_periphery_cell_is_refused(name):
    with pytest.raises(StandbyError):
        hand_figure(10.0, {key: value for key, value in PERIPHERY.items() if key != name})


@pytest.mark.parametrize("name", list(PERIPHERY))
@pytest.mark.parametrize("value", [-0.001, math.nan, math.inf, None, "0.1", True])
def test_garbled_periphery_current_is_refused(name, value):
    with pytest.raises(StandbyError):
        hand_figure(10.0, PERIPHERY | {name: value})


@pytest.mark.parametrize("cell_pa", [-1.0, math.nan, -math.inf, math.inf, None, "16"])
def test_garbled_cell_leakage_is_refused(cell_pa):
    with pytest.raises(StandbyError):
        hand_figure(cell_pa, PERIPHERY)


def test_unknown_or_listed_periphery_is_refused():
    with pytest.raises(StandbyError):
        hand_figure(10.0, PERIPHERY | {"equaliser": 0.01})
    with pytest.raises(StandbyError):
        hand_figure(10.0, list(PERIPHERY.values()))


# against the tile

def test_tile_standby_agrees_with_the_hand_figure(tmp_path):
    # tile and bitcell on their schematics; the periphery benches include the extracted cells
    netlist = tile_views.write_netlist(tmp_path / f"{tile.NAME}.spice")
    log = spicerun.run_deck(tiledecks.standby().text(), tmp_path / "tile", {tile.NAME: netlist}, "tt", 27.0)
    assert spicerun.figure(log, "unset_cells") == 0
    total, cells, supply_side = (spicerun.figure(log, name) for name in ("total_na", "cell_na", "periphery_na"))

    cell_pa = spicerun.leakage_pa(bitcell.bitcell(), "tt", tmp_path / "cell")
    column = column_standby(tmp_path / "column")
    extracted = periphery.extract([sense_amp.NAME, "sram6t_row_decoder"])
    amplifier = spicerun.run_deck(sense_amp_sizing.STANDBY_DECK, tmp_path / "sense_amp",
                                  {sense_amp.NAME: extracted[sense_amp.NAME]}, "tt", 27.0)
    assert spicerun.figure(amplifier, "state_gap_v") > 0.9 * 1.2
    decoder = spicerun.run_deck(BENCHES / "row_decoder_standby.sp", tmp_path / "decoder",
                                {"sram6t_row_decoder": extracted["sram6t_row_decoder"]}, "tt", 27.0)
    parts = {"precharge": column["precharge_na"], "write_driver": column["write_driver_na"],
             "sense_amp": spicerun.figure(amplifier, "standby_na"), "decoder": spicerun.figure(decoder, "standby_na")}
    hand = hand_figure(cell_pa, parts)

    print(f"\ntile {total:.3f} nA (cells {cells:.3f}, periphery {supply_side:.3f})")
    print(f"hand {hand.total_na:.3f} nA (256 x {cell_pa:.3f} pA = {hand.cells_na:.3f}, "
          f"16 x {hand.column_na:.4f} + {hand.decoder_na:.3f} = {hand.periphery_na:.3f}); "
          + ", ".join(f"{name} {value:.4f}" for name, value in parts.items()))
    print(f"tile / hand {total / hand.total_na:.3f}")
    assert abs(total / hand.total_na - 1) <= TOLERANCE
