from skysizer import bitcell, spicerun


def ngspice_run(deck, folder, corner="tt", temp=None, cell=None):
    """The log of a bench run on a fresh schematic netlist, whatever ngspice reported."""
    return spicerun.run(deck, folder, cell or bitcell.bitcell(), corner, temp, check=False)
