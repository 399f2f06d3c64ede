"""The bench decks with long runs of bitcells, the periphery columns and the tile, written from short descriptions,
and the testbenches of the tile's Verilog model."""

from __future__ import annotations

import argparse
from pathlib import Path

from . import address, column_decks, decoder_decks, march, tiledecks, verilog_bench
from .decks import BENCHES, Deck

DECKS = (decoder_decks.row_decoder_function, decoder_decks.row_decoder_standby, decoder_decks.row_decoder_timing,
         column_decks.precharge_restore, column_decks.precharge_standby, column_decks.sense_amp_hold,
         column_decks.sense_amp_resolve, column_decks.write_driver_write)


def decks() -> list[Deck]:
    return [describe() for describe in DECKS + tiledecks.DECKS]


def write(folder: Path = BENCHES) -> list[Path]:
    written = []
    for deck in decks():
        path = Path(folder) / f"{deck.name}.sp"
        path.write_text(deck.text())
        written.append(path)
    written.append(march.write_deck(Path(folder) / f"{march.NAME}.sp"))
    written.append(address.write_deck(Path(folder) / f"{address.NAME}.sp"))
    written += verilog_bench.write_testbenches(folder)
    return written


def main():
    parser = argparse.ArgumentParser(description="write the generated bench decks")
    parser.add_argument("--out", default=BENCHES, type=Path)
    args = parser.parse_args()
    for path in write(args.out):
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
