from skysizer.cells import bitcell
from skysizer.sizing import spicerun


def ngspice_run(deck, folder, corner="tt", temp=None, cell=None):
    """The log of a bench run on a fresh schematic netlist, whatever ngspice reported."""
    return spicerun.run(deck, folder, cell or bitcell.bitcell(), corner, temp, check=False)


def shapes(geometry, layer, net=None):
    """Boxes of a drawn geometry on one layer, of one net if given."""
    return [s.box for s in geometry.shapes if s.layer == layer and (net is None or s.net == net)]
