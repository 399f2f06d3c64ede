import re
from collections import Counter

import pytest

from skysizer.benches import decks, tiledecks
from skysizer.benches.decks import DeckError
from skysizer.benches.tiledecks import COLUMNS, INNER, ROWS, Pattern
from skysizer.cells import tile

ALL_CELLS = {(row, column) for row in range(ROWS) for column in range(COLUMNS)}
CELL_NODE = re.compile(r"^x\w+\.xr(\d+)c(\d+)\.(q|qb)$")
HOLDER = re.compile(r"^bhold_(\w+)_(\d+) 0 (\S+) i = (.+) \* \((\S+) - v\(\3\)\)$")


def state_of(lines):
    """.nodeset levels and holders of state_lines, each keyed by node."""
    nodesets, levels, holders = Counter(), {}, {}
    for line in lines:
        if line.startswith(".nodeset "):
            for term in line.split()[1:]:
                node, level = re.fullmatch(r"v\((\S+)\)=(\S+)", term).groups()
                nodesets[node] += 1
                levels[node] = level
        else:
            found = HOLDER.match(line)
            assert found, line
            node = found.group(3)
            assert node not in holders, node
            holders[node] = (found.group(4), found.group(5))
    return nodesets, levels, holders


def expected_nodes(instance, outputs, skip=()):
    nodes = {f"{instance}.xr{row}c{column}.{node}" for row, column in ALL_CELLS - set(skip) for node in ("q", "qb")}
    nodes |= {f"{outputs}{column}" for column in range(COLUMNS)}
    nodes |= {f"{instance}.xsa{column}.qn" for column in range(COLUMNS)}
    return nodes


def grip(expression, sweep_v):
    assert set(re.findall(r"[a-z]+", expression.replace("v(s)", ""))) <= {"min", "max"}, expression
    return eval(expression.replace("v(s)", f"({sweep_v})"), {"min": min, "max": max})


def control(text):
    lines = text.splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    return lines[start + 1:end]


def guarded(lines):
    """Each echo of a control block with the conditions of the if blocks around it."""
    conditions, found = [], []
    for line in lines:
        word = line.strip()
        if word.startswith("if "):
            conditions.append(word[3:].strip())
        elif word == "else":
            conditions[-1] = f"not {conditions[-1]}"
        elif word == "end":
            conditions.pop()
        elif word.startswith("echo "):
            found.append((word, tuple(conditions)))
    assert not conditions
    return found


# cell patterns

def test_patterns_give_each_cell_its_bit():
    zero, one, checker = Pattern("zero"), Pattern("one"), Pattern("checker")
    assert {zero.bit(*cell) for cell in ALL_CELLS} == {0}
    assert {one.bit(*cell) for cell in ALL_CELLS} == {1}
    assert [checker.bit(0, column) for column in range(4)] == [0, 1, 0, 1]
    assert [checker.bit(row, 0) for row in range(4)] == [0, 1, 0, 1]
    assert checker.bit(*INNER) == 0 and checker.bit(7, 8) == 1 and checker.bit(15, 0) == 1
    assert sum(checker.bit(*cell) for cell in ALL_CELLS) == 128


@pytest.mark.parametrize("kind", ["ones", "", "checkerboard", "Zero"])
def test_unknown_pattern_is_refused(kind):
    with pytest.raises(DeckError):
        Pattern(kind)


# state settings

@pytest.mark.parametrize("kind", ["zero", "one", "checker"])
@pytest.mark.parametrize("skip", [(), (INNER,)])
def test_state_lines_set_every_cell_and_latch_once(kind, skip):
    pattern = Pattern(kind)
    lines = tiledecks.state_lines("xdut", "q", pattern, "vdd_cell", "vdd", skip=skip)
    nodesets, levels, holders = state_of(lines)
    nodes = expected_nodes("xdut", "q", skip)
    assert len(nodes) == 2 * (256 - len(skip)) + 2 * COLUMNS
    assert set(nodesets) == nodes and set(nodesets.values()) == {1}
    assert set(holders) == nodes

    for node in nodes:
        cell = CELL_NODE.match(node)
        if cell:
            row, column, side = int(cell.group(1)), int(cell.group(2)), cell.group(3)
            high = pattern.bit(row, column) == (side == "q")
            supply = "v(vdd_cell)"
        else:
            high = node.endswith(".qn")
            supply = "v(vdd)"
        assert levels[node] == ("{vdd}" if high else "0"), node
        assert holders[node][1] == (supply if high else "0"), node


def test_state_lines_name_their_own_supplies():
    lines = tiledecks.state_lines("xone", "qo", Pattern("one"), "vcell1", "vdd1")
    _, _, holders = state_of(lines)
    assert {level for _, level in holders.values()} == {"v(vcell1)", "v(vdd1)", "0"}
    assert holders["xone.xr3c4.q"][1] == "v(vcell1)" and holders["xone.xr3c4.qb"][1] == "0"
    assert holders["xone.xsa9.qn"][1] == "v(vdd1)" and holders["qo9"][1] == "0"


def test_holders_let_go_between_minus_30_mv_and_0_v():
    lines = tiledecks.state_lines("xdut", "q", Pattern("checker"), "vdd_cell", "vdd")
    _, _, holders = state_of(lines)
    grips = {strength for strength, _ in holders.values()}
    assert len(grips) == 1
    strength, = grips
    siemens, expression = strength.split(" * ", 1)
    assert float(siemens) == 1e-3
    assert [grip(expression, volts) for volts in (-0.04, -0.03, -0.015, 0.0, 0.5)] == \
        pytest.approx([1, 1, 0.5, 0, 0])


def test_sense_amplifier_and_bitcell_have_the_nodes_the_decks_name():
    parts = tile.parts()
    cell_nets = {net for device in parts.bitcell.devices for net in (device.drain, device.gate, device.source)}
    amplifier_nets = {net for device in parts.sense_amp.devices for net in (device.drain, device.gate, device.source)}
    assert {"Q", "QB"} <= cell_nets and {"Q", "QN"} <= amplifier_nets
    names = {name for name, _, _ in tile.cell(parts).instances}
    assert {tile.cell_name(row, column) for row, column in ALL_CELLS} <= names
    assert {f"sa{column}" for column in range(COLUMNS)} <= names


# counts of unset and flipped cells

def counted(lines, name):
    cells, latches = Counter(), Counter()
    assert lines[0] == f"let {name} = 0"
    for line in lines[1:]:
        found = re.fullmatch(rf"let {name} = {name} \+ \(abs\(v\((\S+)\)\[(\w+)\] - v\((\S+)\)\[\2\]\) lt 0\.9 \* "
                             rf"v\((\w+)\)\[\2\]\)", line)
        assert found, line
        first, at, second, supply = found.groups()
        cell = CELL_NODE.match(first)
        if cell:
            assert second == first[:-1] + "qb" and cell.group(3) == "q" and supply == "vcell"
            cells[int(cell.group(1)), int(cell.group(2))] += 1
        else:
            column = int(re.fullmatch(r"qz(\d+)", first).group(1))
            assert second == f"xzero.xsa{column}.qn" and supply == "vdd"
            latches[column] += 1
    return cells, latches, at


@pytest.mark.parametrize("skip", [(), (INNER,)])
def test_unset_count_covers_every_cell_and_latch_once(skip):
    lines = tiledecks.unset_count("xzero", "qz", "vcell", "vdd", skip=skip, at="end")
    cells, latches, at = counted(lines, "unset_cells")
    assert at == "end"
    assert set(cells) == ALL_CELLS - set(skip) and set(cells.values()) == {1}
    assert set(latches) == set(range(COLUMNS)) and set(latches.values()) == {1}


@pytest.mark.parametrize("kind", ["zero", "one", "checker"])
@pytest.mark.parametrize("gap", [None, 0.9])
def test_flipped_count_covers_every_cell_once_against_its_bit(kind, gap):
    pattern = Pattern(kind)
    lines = tiledecks.flipped_count("xdut", "q", pattern, skip=(INNER,), gap=gap, accessed=7)
    assert lines[:2] == ["let flipped_cells = 0", "let last = length(v(xdut.xr0c0.q)) - 1"]
    latch_need = "0" if gap is None else "0.9 * v(vdd)[last]"
    latches = [line for line in lines if ".xsa" in line]
    assert latches == [f"let flipped_cells = flipped_cells + ((v(xdut.xsa{column}.qn)[last] - v(q{column})[last]) "
                       f"le {latch_need})" for column in range(COLUMNS)]
    cells = Counter()
    for line in lines[2:-COLUMNS]:
        found = re.fullmatch(r"let flipped_cells = flipped_cells \+ \(\(v\(xdut\.xr(\d+)c(\d+)\.(q|qb)\)\[last\] - "
                             r"v\(xdut\.xr\1c\2\.(q|qb)\)\[last\]\) le (.+)\)", line)
        assert found, line
        row, column = int(found.group(1)), int(found.group(2))
        assert (found.group(3), found.group(4)) == (("q", "qb") if pattern.bit(row, column) else ("qb", "q"))
        if gap is None:
            assert found.group(5) == "0"
        else:
            assert found.group(5) == f"{0.5 if row == 7 else 0.9:g} * v(vdd_cell)[last]"
        cells[row, column] += 1
    assert set(cells) == ALL_CELLS - {INNER} and set(cells.values()) == {1}


def test_write_margin_is_the_first_flipped_point():
    text = tiledecks.write().text()
    assert "let flipped_bl = v(xdut.bl7) * ((v(xdut.xr7c7.q) - v(xdut.xr7c7.qb)) lt 0)" in text
    assert "let margin = 1000 * vecmax(flipped_bl)" in text


def pwl_corners(line: str) -> list[tuple[str, str]]:
    values = re.search(r"pwl\((.*)\)", line).group(1).split()
    return list(zip(values[::2], values[1::2]))


@pytest.mark.parametrize("describe", [tiledecks.butterfly, tiledecks.butterfly_read],
                         ids=lambda describe: describe.__name__)
def test_swept_source_breaks_every_microsecond_while_the_holders_let_go(describe):
    swept = [line for line in describe().text().splitlines() if line.startswith("vs ")]
    assert len(swept) == 1
    corners = pwl_corners(swept[0])
    assert [time for time, _ in corners] == ["0"] + [f"{index}u" for index in range(1, 21)] + ["1220u"]
    assert [value for _, value in corners] == [f"{index - 20}m" for index in range(21)] + ["{vdd_cell}"]


def test_write_sweep_has_no_breakpoints_in_its_release():
    swept = [line for line in tiledecks.write().text().splitlines() if line.startswith("vbl ")]
    assert [time for time, _ in pwl_corners(swept[0])] == ["0", "20u", "1220u"]


def test_sweep_counts_are_taken_once_the_holders_are_off():
    for describe in (tiledecks.butterfly, tiledecks.write):
        body = describe().text().splitlines()
        for index, line in enumerate(body):
            if line == "linearize":
                assert body[index + 1] == "let start = 4"
        assert body.count("linearize") == (4 if describe is tiledecks.butterfly else 1)


# address and ports

@pytest.mark.parametrize("row, bits", [(0, set()), (7, {"a0", "a1", "a2"}), (15, {"a0", "a1", "a2", "a3"})])
def test_address_drives_exactly_the_bits_of_the_row(row, bits):
    driven = tiledecks.address(row)
    assert set(driven) == bits and set(driven.values()) <= {"{vdd}"}


@pytest.mark.parametrize("row", [16, -1])
def test_address_refuses_a_row_outside_the_tile(row):
    with pytest.raises(DeckError):
        tiledecks.address(row)


def test_instance_nets_follow_the_tile_ports():
    line = tiledecks.tile_instance("xdut", ("vdd", "vdd_cell"), "q", {"a1", "wlen"})
    instance, *nets, subcircuit = line.split()
    assert instance == "xdut" and subcircuit == tile.NAME
    ports = [port.name.lower() for port in tile.ports()]
    assert len(nets) == len(ports)
    wired = dict(zip(ports, nets))
    assert wired["a1"] == "a1" and wired["wlen"] == "wlen"
    assert all(wired[name] == "0" for name in ("a0", "a2", "a3", "pre_n", "we", "sae", "d5", "vss"))
    assert [wired[f"q{column}"] for column in range(COLUMNS)] == [f"q{column}" for column in range(COLUMNS)]
    assert (wired["vdd"], wired["vdd_cell"]) == ("vdd", "vdd_cell")


# whole decks

@pytest.mark.parametrize("describe", tiledecks.DECKS, ids=lambda describe: describe.__name__)
def test_deck_has_its_title_a_control_block_and_its_end(describe):
    deck = describe()
    lines = deck.text().splitlines()
    assert lines[0] == deck.title and not lines[0].startswith(("*", "."))
    assert lines[1] == f"* {decks.GENERATOR}"
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert lines.count(".control") == 1 and lines.count(".endc") == 1
    assert lines.index(".control") < lines.index(".endc") < len(lines) - 1
    assert deck.text() == (decks.BENCHES / f"{deck.name}.sp").read_text()


def test_standby_deck_sets_both_copies():
    text = tiledecks.standby().text()
    lines = text.splitlines()
    holders = [line for line in lines if line.startswith("bhold_")]
    for instance, outputs, pattern, copy in (("xzero", "qz", "zero", 0), ("xone", "qo", "one", 1)):
        expected = tiledecks.state_lines(instance, outputs, Pattern(pattern), f"vcell{copy}", f"vdd{copy}",
                                         cell_high="{vdd_cell}")
        assert all(line in lines for line in expected)
    assert len(holders) == 2 * (2 * 256 + 2 * COLUMNS)
    assert re.search(r"(?m)^\.dc vs -40m 0 10m$", text)


def test_standby_withholds_its_figures_unless_every_cell_is_set():
    body = control(tiledecks.standby().text())
    assert body[:2] == ["run", "let end = length(v(s)) - 1"]
    zero = [line for line in body if line.startswith("let unset_cells = unset_cells + (")]
    one = [line for line in body if line.startswith("let unset_one = unset_one + (")]
    assert len(zero) == len(one) == 256 + COLUMNS
    assert all("[end]" in line for line in zero + one)
    total = body.index("let unset_cells = unset_cells + unset_one")
    assert total > max(body.index(line) for line in zero + one)

    echoes = guarded(body)
    figures = {re.match(r'echo "(\w+) = ', echo).group(1): conditions for echo, conditions in echoes
               if re.match(r'echo "\w+ = ', echo)}
    for name in ("total_na", "cell_na", "periphery_na"):
        assert figures[name] and figures[name][0] == "bad eq 0", name
    assert "unset_cells" in figures and figures["unset_cells"] == ()
    first_if = next(index for index, line in enumerate(body) if line.startswith("if "))
    assert total < first_if


def test_standby_withholds_every_current_unless_every_cell_is_set():
    for echo, conditions in guarded(control(tiledecks.standby().text())):
        if re.match(r'echo "\w+_na = ', echo):
            assert conditions and conditions[0] == "bad eq 0", echo


def test_standby_counts_flipped_cells():
    body = control(tiledecks.standby().text())
    assert any("flipped" in line for line in body)


@pytest.mark.parametrize("describe", [tiledecks.butterfly, tiledecks.write], ids=lambda describe: describe.__name__)
def test_inner_cell_decks_gate_their_figures_on_both_counts(describe):
    body = control(describe().text())
    assert any(line.startswith("let unset_cells = unset_cells + (") for line in body)
    assert any(line.startswith("let flipped_cells = flipped_cells + (") for line in body)
    bad = next(line for line in body if line.startswith("let bad = "))
    if describe is tiledecks.write:
        assert bad.startswith("let bad = unset_cells + flipped_cells + ")
        assert [conditions for echo, conditions in guarded(body) if "margin_mv" in echo] == [("bad eq 0",)]
    else:
        assert bad == "let bad = unset_cells + flipped_cells"
        written = [index for index, line in enumerate(body) if line.strip().startswith("wrdata ")]
        opened = body.index("if bad eq 0")
        assert len(written) == 4 and all(index > opened for index in written)
        assert body[max(written) + 1].strip() == "end"


def test_accessed_row_is_held_to_half_the_supply():
    lines = tiledecks.unset_count("xdut", "q", "vdd_cell", "vdd", skip=(INNER,), accessed=7)
    gaps = {}
    for line in lines:
        found = re.search(r"xr(\d+)c(\d+)\.q\)\[start\] .* lt ([\d.]+) \* v\(vdd_cell\)", line)
        if found:
            gaps[int(found.group(1)), int(found.group(2))] = float(found.group(3))
    assert {gap for (row, _), gap in gaps.items() if row == 7} == {0.5}
    assert {gap for (row, _), gap in gaps.items() if row != 7} == {0.9}
    assert len(gaps) == 255
    unaccessed = tiledecks.unset_count("xdut", "q", "vdd_cell", "vdd", skip=(INNER,))
    assert not any(" lt 0.5 " in line for line in unaccessed)


@pytest.mark.parametrize("describe", [tiledecks.butterfly, tiledecks.butterfly_read, tiledecks.write],
                         ids=lambda describe: describe.__name__)
def test_sweeps_hold_every_cell_until_10_us_and_step_5_mv(describe):
    lines = describe().text().splitlines()
    assert not any(line.startswith(".ic ") for line in lines)
    holders = [line for line in lines if line.startswith("bhold_")]
    assert all("* max(0, 1 - time / 10u) * (" in line for line in holders)
    held = [re.match(r"bhold_\w+ 0 ([\w.]+) ", line).group(1) for line in holders]
    inner = [node for node in held if node.startswith("xdut.xr7c7.")]
    assert len(held) == len(set(held)) == 2 * 255 + 2 * COLUMNS + len(inner)
    assert inner == ([] if describe is not tiledecks.write else ["xdut.xr7c7.q", "xdut.xr7c7.qb"])
    assert ".tran 5u 1220u 0 5u" in lines


# VDD_CELL apart from VDD, for the crossings

VDD_CELL_SOURCE = re.compile(r"(?m)^v\w* (vdd_cell|vcell\d) 0 (\S+)$")


@pytest.mark.parametrize("name", ["tile_standby", "tile_butterfly", "tile_butterfly_read", "tile_write", "march",
                                  "sram6t_precharge_restore", "sram6t_write_driver_write", "sram6t_sense_amp_resolve",
                                  "sram6t_sense_amp_hold", "row_decoder_timing", "row_decoder_function",
                                  "cell_butterfly", "cell_write"])
def test_every_cell_supply_follows_vdd_cell_which_defaults_to_vdd(name):
    text = (decks.BENCHES / f"{name}.sp").read_text()
    assert re.findall(r"(?m)^\.param vdd_cell=.*$", text) == [".param vdd_cell={vdd}"]
    sources = VDD_CELL_SOURCE.findall(text) or re.findall(r"(?m)^v\w* (supply|vdd_cell) 0 (\S+)$", text)
    assert sources and all(level == "{vdd_cell}" for _, level in sources)


def test_cell_nodes_start_at_vdd_cell_and_latches_at_vdd():
    lines = tiledecks.ic_lines("xdut", "q", Pattern("checker"), cell_high="{vdd_cell}")
    terms = " ".join(lines).split()
    assert "v(xdut.xr0c1.q)={vdd_cell}" in terms and "v(xdut.xsa0.qn)={vdd}" in terms
    assert not any(term.endswith("={vdd}") and ".xr" in term for term in terms)
