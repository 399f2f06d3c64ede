"""Generated decks of the row decoder with 16 extracted bitcells on every word line."""

from __future__ import annotations

from .decks import HIGH, Array, Deck, DeckError, gap_measures_by_node, states


# row decoder with its word lines loaded

DECODER_ARRAY = Array()
ADDRESS_BITS = 4
DECODER_HEAD = """
.param vdd=1.2
.param vdd_cell={vdd}
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_row_decoder.spice
.include ../build/extracted/sram6t_cell.spice

vdd vdd 0 {vdd}
vcell vdd_cell 0 {vdd_cell}
"""


def decoder_instance(array: Array) -> str:
    return (f"xdec {' '.join(f'a{bit}' for bit in range(ADDRESS_BITS))} wlen {array.word_lines()} vdd 0 "
            f"sram6t_row_decoder")


def decoder_array(array: Array) -> list[str]:
    return [
        "",
        "* word lines: 16 extracted cells each, with the Metal2 between neighbours",
        "* (2.68 um at 0.2 um wide, 88 mohm per square typical)",
        ".param rcell=1.18",
        *array.lines(),
        "",
        "* bit lines held at the precharge level",
        *array.bit_line_sources(),
        "",
        "* checkerboard state in every cell",
        *states((array,)),
    ]


def far_end(row: int, array: Array) -> str:
    return f"v(wl{row}_{array.columns - 1})"


def highest(terms: list[str]) -> str:
    nested = terms[0]
    for term in terms[1:]:
        nested = f"max({nested}, {term})"
    return nested


# the timing run selects row 5, then row 6 with WLEN low, then row 7 with WLEN high
TIMING_SELECTED = {"a": (5,), "b": (6,), "c": (6, 7)}


def row_decoder_timing() -> Deck:
    array = DECODER_ARRAY
    low_sources = [f"blow_{window} low_{window} 0 v = "
                   + highest([far_end(row, array) for row in range(array.rows) if row not in selected])
                   for window, selected in TIMING_SELECTED.items()]
    return Deck("row_decoder_timing",
                "sram6t_row_decoder word line rise, WLEN delay and unselected lines on the extracted decoder", (
                    DECODER_HEAD,
                    decoder_instance(array),
                    """
va0 a0 0 pwl(0n {vdd} 4.5n {vdd} 4.55n 0 7.5n 0 7.55n {vdd})
va1 a1 0 pwl(0n 0 4.5n 0 4.55n {vdd})
va2 a2 0 pwl(0n {vdd})
va3 a3 0 pwl(0n 0)
vwlen wlen 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 6n 0 6.05n {vdd} 9.5n {vdd} 9.55n 0)
""",
                    decoder_array(array),
                    "",
                    "* unselected lines in each window: the far end of every line that the address and WLEN leave low",
                    low_sources,
                    "",
                    ".tran 5p 11n",
                    "",
                    "* every cell must start with its storage nodes at least 0.9 VDD apart, else the figures are void",
                    gap_measures_by_node((array,)),
                    """

* rise of WL5 at its far end, and WLEN to WL5, both on the first pulse
.meas tran rise_start when v(wl5_15)={0.1*vdd} rise=1
.meas tran rise_end when v(wl5_15)={0.9*vdd} rise=1
.meas tran wl_rise_ns param='(rise_end - rise_start)*1e9'
.meas tran wlen_half when v(wlen)={0.5*vdd} rise=1
.meas tran wl_half when v(wl5_15)={0.5*vdd} rise=1
.meas tran wlen_to_wl_ns param='(wl_half - wlen_half)*1e9'
.meas tran fall_start when v(wl5_15)={0.9*vdd} fall=1
.meas tran fall_end when v(wl5_15)={0.1*vdd} fall=1
.meas tran wl_fall_ns param='(fall_end - fall_start)*1e9'

.meas tran peak_a max v(low_a) from=0 to=4.5n
.meas tran peak_b max v(low_b) from=4.5n to=7.5n
.meas tran peak_c max v(low_c) from=7.5n to=11n
.meas tran unselected_peak_mv param='1000*max(max(peak_a, peak_b), peak_c)'

.end
""",
                ))


# function run: each address for 3 ns with one WLEN pulse, checked while WLEN is high and after it falls
ADDRESS_NS = 3.0
EDGE_NS = 0.05
WLEN_RISE_NS = 0.5
WLEN_FALL_NS = 1.6
CHECK_HIGH_NS = 1.55
CHECK_LOW_NS = 2.95


def ns(value: float) -> str:
    return f"{round(value, 4):g}n"


def address_source(bit: int, addresses: int) -> str:
    period = ADDRESS_NS * 2 ** bit
    points, level = ["0n 0"], "0"
    for step in range(1, addresses >> bit):
        start = step * period
        other = HIGH if level == "0" else "0"
        points += [f"{ns(start)} {level}", f"{ns(start + EDGE_NS)} {other}"]
        level = other
    return f"va{bit} a{bit} 0 pwl({' '.join(points)})"


def enable_source(addresses: int) -> str:
    points = ["0 0"]
    for address in range(addresses):
        start = address * ADDRESS_NS
        points += [f"{ns(start + WLEN_RISE_NS)} 0", f"{ns(start + WLEN_RISE_NS + EDGE_NS)} {HIGH}",
                   f"{ns(start + WLEN_FALL_NS)} {HIGH}", f"{ns(start + WLEN_FALL_NS + EDGE_NS)} 0"]
    return f"vwlen wlen 0 pwl({' '.join(points)})"


def wrong_lines_source(array: Array) -> list[str]:
    half = "{0.5*vdd}"
    terms = []
    for row in range(array.rows):
        decoded = " && ".join([f"v(wlen) > {half}"] + [f"v(a{bit}) {'>' if row >> bit & 1 else '<'} {half}"
                                                        for bit in range(ADDRESS_BITS)])
        terms.append(f"(({far_end(row, array)} > {half}) != ({decoded}))")
    return [f"bwrong wrong 0 v = {terms[0]} +"] + [f"+ {term} +" for term in terms[1:-1]] + [f"+ {terms[-1]}"]


def row_decoder_function() -> Deck:
    array = DECODER_ARRAY
    addresses = 2 ** ADDRESS_BITS
    if array.rows != addresses:
        raise DeckError(f"{ADDRESS_BITS} address bits decode {addresses} rows, not {array.rows}")
    checks = []
    for address in range(addresses):
        start = address * ADDRESS_NS
        checks += [f".meas tran high{address} find v(wrong) at={ns(start + CHECK_HIGH_NS)}",
                   f".meas tran low{address} find v(wrong) at={ns(start + CHECK_LOW_NS)}"]
    total = " + ".join(f"high{address} + low{address}" for address in range(addresses))
    return Deck("row_decoder_function",
                "sram6t_row_decoder function over all 16 addresses on the extracted decoder", (
                    DECODER_HEAD,
                    decoder_instance(array),
                    [address_source(bit, addresses) for bit in range(ADDRESS_BITS)],
                    enable_source(addresses),
                    decoder_array(array),
                    "",
                    "* lines that differ from the decoded address at the far end; the address and WLEN are ideal",
                    wrong_lines_source(array),
                    "",
                    f".tran 10p {ns(addresses * ADDRESS_NS)}",
                    "",
                    "* every cell must start with its storage nodes at least 0.9 VDD apart, else wrong_lines is void",
                    gap_measures_by_node((array,)),
                    "",
                    checks,
                    f".meas tran wrong_lines param='{total}'",
                    "",
                    ".end",
                ))


def row_decoder_standby() -> Deck:
    return Deck("row_decoder_standby", "sram6t_row_decoder standby current with WLEN low", (
        """
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_row_decoder.spice

vdd vdd 0 {vdd}
vwlen wlen 0 0
va1 a1 0 {vdd}
va2 a2 0 0
va3 a3 0 {vdd}
""",
        decoder_instance(DECODER_ARRAY),
        """

* A0 is swept to both levels and the larger current is kept; the gates are static, so no state is set
va0 a0 0 0
.dc va0 0 {vdd} {vdd}
.meas dc supply min i(vdd)
.meas dc standby_na param='-supply*1e9'

.end
""",
    ))
