import csv
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from skysizer.benches import address, march, verilog_bench
from skysizer.cells import tile
from skysizer.model import Cell, Port
from skysizer.views import verilog

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "views" / f"{tile.NAME}.v"
FAULTS = ROOT / "tests" / "faults"
RULES = ROOT / "tests" / "cases" / "verilog" / "model_rules_tb.v"


def table() -> Cell:
    return Cell(tile.NAME, tile.ports())


def patched(tmp_path: Path, name: str) -> Path:
    """A copy of the committed model with one of the fault patches applied, as the faults check applies it."""
    tree = tmp_path / "tree"
    (tree / "views").mkdir(parents=True)
    shutil.copy(MODEL, tree / "views" / MODEL.name)
    patch = (FAULTS / f"{name}.patch").read_text()
    done = subprocess.run(["patch", "-p1"], input=patch, cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tree / "views" / MODEL.name


# model

def test_committed_model_is_the_generated_one():
    assert MODEL.read_text() == verilog.model_text(table(), tile.ROWS), "run make views"


def test_model_ports_are_the_port_table_in_order():
    header = re.search(r"(?s)module sram6t_16x16 \((.*?)\);", MODEL.read_text()).group(1)
    found = re.findall(r"(input|output|inout) (\w+)", header)
    assert found == [(verilog.DIRECTIONS[port.direction], port.name) for port in tile.ports()]


def test_model_compiles_without_warnings(tmp_path):
    done = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(tmp_path / "model.vvp"), str(MODEL)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr.strip(), done.stderr


def test_model_rules_outside_the_march_cycle(tmp_path):
    compiled = tmp_path / "rules.vvp"
    subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(compiled), str(MODEL), str(RULES)], check=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True).stdout
    found = dict(re.findall(r"(?m)^(\w+) ([01x]{16})$", output))
    unknown = "x" * 16
    assert found == {
        "start": unknown,
        "written": f"{0x1234:016b}",
        "held_through_write": f"{0x1234:016b}",
        "no_word_line": unknown,
        "precharge_on": unknown,
        "unknown_write": unknown,
        "supply_lost": unknown,
        "read_while_writing": f"{0x4444:016b}",
        "unknown_read_address": unknown,
        "unknown_address": unknown,
        "written_with_precharge_on": unknown,
        "data_changed_while_writing": unknown,
        "address_left_while_writing": unknown,
        "address_reached_while_writing": unknown,
        "precharge_on_while_writing": unknown,
        "written_again": f"{0x9999:016b}",
    }


@pytest.mark.parametrize("ports, message", [
    ([Port(f"A{bit}", "INPUT") for bit in range(4)] + [Port("D0", "INPUT"), Port("Q0", "OUTPUT")], "lacks"),
    ([Port("A0", "INPUT"), Port("A2", "INPUT"), Port("D0", "INPUT"), Port("Q0", "OUTPUT")]
     + [Port(name, "INPUT") for name in ("WLEN", "WE", "SAE", "PRE_N")]
     + [Port(name, "INOUT", "POWER") for name in ("VDD", "VDD_CELL", "VSS")], "not a whole bus"),
])
def test_model_refuses_a_port_table_it_cannot_serve(ports, message):
    with pytest.raises(ValueError, match=message):
        verilog.model_text(Cell("bad", ports), 16)


def test_model_refuses_rows_that_the_address_does_not_select():
    with pytest.raises(ValueError, match="do not select"):
        verilog.model_text(table(), 8)


# testbenches

@pytest.mark.parametrize("pattern", verilog_bench.PATTERNS)
def test_committed_testbench_is_the_generated_one(pattern):
    assert verilog_bench.testbench_path(pattern).read_text() == verilog_bench.testbench_text(pattern), \
        "run make decks"


def test_march_vectors_are_those_of_the_spice_deck():
    deck = march.deck_text("short")
    vectors = verilog_bench.march_vectors()
    operations = march.sequence(march.load_addresses("short"))
    assert vectors.accesses == [(operation.kind, operation.address) for operation in operations]
    assert march.stimulus(operations, march.TIMINGS[march.CYCLE]) == march.sources(
        vectors.accesses, vectors.words, march.TIMINGS[march.CYCLE])
    assert all(line in deck for line in march.sources(vectors.accesses, vectors.words, march.TIMINGS[march.CYCLE]))
    assert vectors.start == march.checkerboard()


def test_address_vectors_are_those_of_the_spice_deck():
    deck = address.deck_text()
    vectors = verilog_bench.address_vectors()
    assert vectors.accesses == address.operations()
    assert all(line in deck for line in march.sources(vectors.accesses, vectors.words, march.TIMINGS[march.CYCLE]))
    assert vectors.start == march.checkerboard()


def test_task_edges_follow_the_timing():
    timing = march.TIMINGS[march.CYCLE]
    lines = verilog_bench.cycle_task(timing)
    delays = [float(match) for match in re.findall(r"^      #([\d.]+) ", "\n".join(lines), re.M)]
    assert sum(delays) == pytest.approx(timing.cycle)
    text = "\n".join(lines)
    assert text.index("pre_n = 1'b1") < text.index("wlen = 1'b1") < text.index("sae = !write") \
        < text.index("wlen = 1'b0") < text.index("sae = 1'b0") < text.index("$display") < text.index("pre_n = 1'b0")


def test_unknown_pattern_is_refused():
    with pytest.raises(verilog_bench.VerilogError, match="no pattern"):
        verilog_bench.vectors("walking")


# replays against the transistor-level runs

def test_fixture_is_the_present_short_march_and_read_every_word_right():
    references = verilog_bench.read_records(verilog_bench.RECORDS)
    with verilog_bench.RECORDS.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    reads = [reference.read for reference in references if reference.kind == "read"]
    assert len(reads) == 12
    assert [row["read"] for row in rows if row["read"]] == reads == [row["expected"] for row in rows if row["read"]]


def test_march_reads_equal_the_transistor_level_records(tmp_path):
    references = verilog_bench.read_records(verilog_bench.RECORDS)
    found = verilog_bench.simulate(MODEL, verilog_bench.testbench_path("march"), tmp_path, len(references))
    assert verilog_bench.compare(found, references) == []
    # Q is unknown through the two writes of element 1, before the first sense
    assert [access.q for access in found[:2]] == ["x" * 16] * 2


def test_address_reads_equal_the_written_words(tmp_path):
    # The address deck records no words. Its transistor-level run on the reduced tile at tt gave
    # address_errors = 0 (tile note, section Address pattern), so every read there returned the word
    # written to its address, and those words are the reference.
    references = verilog_bench.address_reference()
    found = verilog_bench.simulate(MODEL, verilog_bench.testbench_path("address"), tmp_path, len(references))
    assert verilog_bench.compare(found, references) == []
    assert [access.q for access in found if access.kind == "read"] == [address.word(row) for row in range(16)]


def test_clean_model_passes_the_check(tmp_path, capsys):
    assert verilog_bench.main(["--out", str(tmp_path)]) == 0
    assert "march: 0 differences" in capsys.readouterr().out


def test_model_with_two_data_bits_swapped_fails(tmp_path, capsys):
    model = patched(tmp_path, "verilog_data_bits_swapped")
    differences = verilog_bench.check(model, folder=tmp_path / "run")
    assert len(differences["march"]) == 12 and len(differences["address"]) == 2
    assert verilog_bench.main(["--model", str(model), "--out", str(tmp_path / "main")]) == 1
    assert verilog_bench.FAILED in capsys.readouterr().out


def test_model_that_ignores_the_address_fails(tmp_path, capsys):
    model = patched(tmp_path, "verilog_ignores_address")
    differences = verilog_bench.check(model, folder=tmp_path / "run")
    # the March's whole-word backgrounds leave it unseen; the address pattern reads word 15 everywhere
    assert differences["march"] == [] and len(differences["address"]) == 15
    assert verilog_bench.main(["--model", str(model), "--out", str(tmp_path / "main")]) == 1
    assert verilog_bench.FAILED in capsys.readouterr().out


def test_a_q_known_before_the_first_sense_fails(tmp_path):
    model = tmp_path / MODEL.name
    text = MODEL.read_text()
    model.write_text(text.replace("    sensed = {16{1'bx}};\n    writing", "    sensed = 16'd0;\n    writing"))
    assert model.read_text() != text
    references = verilog_bench.read_records(verilog_bench.RECORDS)
    found = verilog_bench.simulate(model, verilog_bench.testbench_path("march"), tmp_path / "run", len(references))
    assert verilog_bench.compare(found, references) == [
        "operation 1 shows Q 0000000000000000 before the first sense",
        "operation 2 shows Q 0000000000000000 before the first sense"]


# a check that cannot run fails

def records_with(tmp_path: Path, change) -> Path:
    with verilog_bench.RECORDS.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    fields = list(rows[0])
    rows = change(rows)
    path = tmp_path / "records.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        writer.writerows(rows)
    return path


def changed(index: int, **values):
    def change(rows):
        rows[index] = dict(rows[index], **values)
        return rows
    return change


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "holds 23 operations"),
    (changed(2, operation="r1"), "line 4 is"),
    (changed(3, address="7"), "line 5 is"),
    (changed(4, start_ns="11.1"), "spans"),
    (changed(2, read=""), "no 16-bit word"),
    (changed(2, read="010101010101010"), "no 16-bit word"),
    (changed(1, read="0101010101010101"), "holds a read word"),
    (changed(0, element="one"), "garbled"),
])
def test_records_that_do_not_fit_the_present_march_fail(tmp_path, change, message):
    with pytest.raises(verilog_bench.VerilogError, match=message):
        verilog_bench.read_records(records_with(tmp_path, change))


def test_a_read_that_differs_from_the_records_is_reported(tmp_path):
    path = records_with(tmp_path, changed(2, read="0101010101010100", expected="0101010101010100"))
    differences = verilog_bench.check(MODEL, path, tmp_path / "run")
    assert differences["march"] == ["operation 3 reads 0101010101010101 at 0, the reference 0101010101010100"]


def test_missing_records_or_model_fail(tmp_path):
    assert verilog_bench.main(["--records", str(tmp_path / "none.csv"), "--out", str(tmp_path)]) == 2
    assert verilog_bench.main(["--model", str(tmp_path / "none.v"), "--out", str(tmp_path)]) == 2


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(verilog_bench.VerilogError, match="iverilog is not on PATH"):
        verilog_bench.simulate(MODEL, verilog_bench.testbench_path("march"), tmp_path / "run", 24)


def test_a_model_that_does_not_compile_fails(tmp_path):
    model = tmp_path / MODEL.name
    model.write_text(MODEL.read_text().replace("endmodule", ""))
    with pytest.raises(verilog_bench.VerilogError, match="iverilog failed"):
        verilog_bench.simulate(model, verilog_bench.testbench_path("march"), tmp_path / "run", 24)


def test_a_compiler_warning_fails(tmp_path):
    model = tmp_path / MODEL.name
    model.write_text(MODEL.read_text().replace("  wire write = WLEN & WE;", "  wire write = WLEN & WE;\n  assign spare = WLEN;"))
    with pytest.raises(verilog_bench.VerilogError, match="implicit definition"):
        verilog_bench.simulate(model, verilog_bench.testbench_path("march"), tmp_path / "run", 24)


def test_a_model_that_hangs_the_simulation_is_cut_off(tmp_path):
    model = tmp_path / MODEL.name
    text = MODEL.read_text()
    model.write_text(text.replace("  initial begin", "  reg spin = 1'b0;\n  always @(spin) spin <= ~spin;\n\n  initial begin"))
    assert model.read_text() != text
    with pytest.raises(verilog_bench.VerilogError, match="vvp ran past 2 s"):
        verilog_bench.simulate(model, verilog_bench.testbench_path("march"), tmp_path / "run", 24, timeout_s=2)


@pytest.mark.parametrize("output, count, message", [
    ("1 1 0 xxxxxxxxxxxxxxxx\n", 1, "before its end line"),
    ("1 1 0 xxxxxxxxxxxxxxxx\nend 2\n", 1, "not after 1 operations"),
    ("1 1 0 xxxxxxxxxxxxxxxx\nend 1\n", 2, "not after 2 operations"),
    ("1 1 0 xxxxxxxxxxxxxxxx\n2 0 0 0101\nend 2\n", 2, "unparsed line"),
    ("1 1 0 xxxxxxxxxxxxxxxx\nend 1\n2 0 0 xxxxxxxxxxxxxxxx\n", 1, "after the end line"),
    ("2 1 0 xxxxxxxxxxxxxxxx\nend 1\n", 1, "printed operations"),
    ("", 1, "before its end line"),
])
def test_garbled_simulator_output_fails(output, count, message):
    with pytest.raises(verilog_bench.VerilogError, match=message):
        verilog_bench.parse(output, count)


def test_a_count_that_differs_from_the_reference_is_reported():
    found = [verilog_bench.Access(1, "write", 0, "x" * 16)]
    assert verilog_bench.compare(found, verilog_bench.address_reference()) == ["1 operations against 32 of the reference"]


def test_an_access_out_of_step_with_the_reference_is_reported():
    references = verilog_bench.address_reference()[:2]
    found = [verilog_bench.Access(1, "write", 0, "x" * 16), verilog_bench.Access(2, "write", 2, "x" * 16)]
    assert verilog_bench.compare(found, references) == ["operation 2 is a write of 2, the reference's a write of 1"]
