"""Writes tile3.spice beside it: python3 tests/cases/faults/tile3.py."""

from pathlib import Path

CELLS = ((7, 7), (7, 8), (8, 7))
COUPLINGS = (("bl7", "bl8", 4.6e-15), ("bl7", "VDD_CELL", 0.7e-15), ("blb7", "VSS", 1.1e-15),
             ("bl8", "blb8", 0.13e-15), ("xr7c7_q", "xr7c7_qb", 0.24e-15), ("xr7c7_q", "bl7", 0.15e-15),
             ("xr7c8_q", "xr7c8_qb", 0.24e-15), ("xr8c7_q", "xr8c7_qb", 0.24e-15), ("wl7", "VSS", 14e-15),
             ("wl8", "VSS", 14e-15))


def lines() -> list[str]:
    found = ["* three bitcells of the tile (r7c7, r7c8, r8c7) in the form of the reduced netlist, written by",
             "* tile3.py for the fault patch tests; device sizes are the tile's, capacitances are round numbers",
             ".subckt tile3 wl7 wl8 bl7 blb7 bl8 blb8 VDD_CELL VSS"]
    count, pieces = 0, {"VSS": [], "VDD_CELL": []}
    for row, column in CELLS:
        q, qb = f"xr{row}c{column}_q", f"xr{row}c{column}_qb"
        for node, gate, line in ((q, qb, f"bl{column}"), (qb, q, f"blb{column}")):
            found.append(f"X{count} {node} {gate} VSS__X{count}_2 VSS sg13_lv_nmos w=0.22u l=0.13u")
            pieces["VSS"].append(f"VSS__X{count}_2")
            found.append(f"X{count + 1} {node} {gate} VDD_CELL__X{count + 1}_2 VDD_CELL sg13_lv_pmos w=0.15u l=0.13u")
            pieces["VDD_CELL"].append(f"VDD_CELL__X{count + 1}_2")
            found.append(f"X{count + 2} {node} wl{row} {line} VSS sg13_lv_nmos w=0.3u l=0.13u")
            count += 3

    # supply pieces as the reduction keeps them, one resistor from the pin to each device
    number = 0
    for net, names in pieces.items():
        for name in names:
            found.append(f"Rr{number} {net} {name} 12.5")
            number += 1
    found += [f"Cr{index} {a} {b} {value:g}" for index, (a, b, value) in enumerate(COUPLINGS)]
    return found + [".ends tile3"]


if __name__ == "__main__":
    path = Path(__file__).with_name("tile3.spice")
    path.write_text("\n".join(lines()) + "\n")
    print(f"wrote {path}")
