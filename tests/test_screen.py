import dataclasses
from pathlib import Path

import pytest

from skysizer.benches import faults, march, march_description, march_records, screen
from skysizer.benches.march_records import Record
from skysizer.benches.screen import ScreenError
from skysizer.sizing import tables

UA = 1e-6
TILE = Path(__file__).parent / "cases" / "faults" / "tile3.spice"
OPERATIONS = [(1, 0, "w0"), (2, 0, "r0"), (2, 0, "w1"), (2, 0, "r1"), (2, 0, "w0"), (2, 0, "r0")]
WORDS = {"0": "0101010101010101", "1": "1010101010101010"}


def record(index, element, address, operation, pin=500.0, quiescent=10.0, read=None):
    expected = WORDS[operation[1]] if operation[0] == "r" else None
    return Record(element, address, operation, (1 + 2.5 * index) * 1e-9, (3.5 + 2.5 * index) * 1e-9, pin * UA,
                  quiescent * UA, 600 * UA, read or expected, expected)


def records(changes=None, operations=OPERATIONS):
    """Fault-free records, with {index: dict of changed fields} applied."""
    found = [record(index, *key) for index, key in enumerate(operations)]
    for index, fields in (changes or {}).items():
        found[index] = dataclasses.replace(found[index], **fields)
    return found


def netlist(folder: Path, fault=None, base=TILE) -> Path:
    path = folder / "tile.spice"
    text = base.read_text()
    path.write_text(faults.apply(text, fault) if fault else text)
    return path


def make_run(root: Path, name: str, found, fault=None, base=TILE, **described) -> Path:
    folder = root / name
    folder.mkdir(parents=True)
    path = march_records.write_csv(found, folder / screen.RECORDS)
    description = march_description.describe(netlist(folder, fault, base), path, "tt", "10p", "short", "alternating",
                                             (0, 15), (0, 24), "2.5", march.TIMINGS["2.5"], march.NOMINAL, len(found))
    march_description.write(dataclasses.replace(description, **described), folder / march_description.NAME)
    return folder


BRIDGE = faults.fault("lines", "bridge", "bl7~bl8")


def verdict(tmp_path, changes, **described):
    golden = screen.load_run(make_run(tmp_path, "golden", records()))
    faulted = screen.load_run(make_run(tmp_path, "faulted", records(changes), BRIDGE, **described))
    return screen.judge(golden, faulted)


# iddt

@pytest.mark.parametrize("pin, detected", [(599.5, False), (600.0, True), (400.5, False), (400.0, True)])
def test_peak_move_against_twenty_percent(tmp_path, pin, detected):
    found = verdict(tmp_path, {2: {"pin_peak": pin * UA}})
    assert found.iddt is detected
    assert found.peak.key == screen.Key(2, 0, 2, "w1")
    assert found.peak.relative == pytest.approx(pin / 500 - 1)
    assert not found.iddq and not found.voltage


@pytest.mark.parametrize("first, second", [(650.0, 275.0), (275.0, 650.0)])
def test_largest_move_is_picked_in_either_order(tmp_path, first, second):
    found = verdict(tmp_path, {1: {"pin_peak": first * UA}, 3: {"pin_peak": second * UA}})
    index = 1 if first == 275.0 else 3
    assert found.peak.key == list(screen.keyed(records()))[index]
    assert found.peak.relative == pytest.approx(-0.45)


def test_repeated_operation_keeps_its_own_key(tmp_path):
    found = verdict(tmp_path, {5: {"pin_peak": 700 * UA}})
    assert found.peak.key == screen.Key(2, 0, 5, "r0") and found.iddt


# iddq

@pytest.mark.parametrize("quiescent, detected", [(59.9, False), (60.0, True), (-50.0, False)])
def test_quiescent_rise_against_fifty_microamperes(tmp_path, quiescent, detected):
    found = verdict(tmp_path, {4: {"quiescent": quiescent * UA}})
    assert found.iddq is detected
    assert not found.iddt


@pytest.mark.parametrize("first, second", [(45.0, 70.0), (70.0, 45.0)])
def test_largest_rise_is_picked_in_either_order(tmp_path, first, second):
    found = verdict(tmp_path, {0: {"quiescent": first * UA}, 2: {"quiescent": second * UA}})
    assert found.quiescent.rise_ua == pytest.approx(60.0) and found.iddq
    assert found.quiescent.key.element == (1 if first == 70.0 else 2)


# voltage

def test_wrong_read_is_a_voltage_detection(tmp_path):
    found = verdict(tmp_path, {3: {"read": "1010101010101011"}})
    assert found.voltage and found.wrong_reads == 1 and not found.iddt


# missing and garbled records

@pytest.mark.parametrize("side", ["golden", "faulted"])
def test_record_missing_from_either_run_fails(tmp_path, side):
    short = records()[:3] + records()[4:]
    golden = screen.load_run(make_run(tmp_path, "golden", short if side == "golden" else records()))
    faulted = screen.load_run(make_run(tmp_path, "faulted", short if side == "faulted" else records(), BRIDGE))
    with pytest.raises(ScreenError, match="operation keys"):
        screen.judge(golden, faulted)


def test_garbled_line_fails(tmp_path):
    path = make_run(tmp_path, "golden", records()) / screen.RECORDS
    path.write_text(path.read_text().replace(",500,", ",5OO,", 1))
    with pytest.raises(ScreenError, match="not a number"):
        screen.read_records(path)


def test_truncated_file_fails(tmp_path):
    path = make_run(tmp_path, "golden", records()) / screen.RECORDS
    text = path.read_text()
    path.write_text(text[:-20])
    with pytest.raises(ScreenError, match="truncated"):
        screen.read_records(path)


def test_file_cut_at_a_line_is_not_the_described_one(tmp_path):
    folder = make_run(tmp_path, "golden", records())
    path = folder / screen.RECORDS
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(ScreenError, match="not the file"):
        screen.load_run(folder)


@pytest.mark.parametrize("old, new", [(",w1,", ",w2,"), (",0101010101010101,", ",010101,"), ("\n1,0,w0,", "\n9,0,w0,")])
def test_unparsed_field_fails(tmp_path, old, new):
    path = make_run(tmp_path, "golden", records()) / screen.RECORDS
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(ScreenError):
        screen.read_records(path)


@pytest.mark.parametrize("name", ["missing", "garbled"])
def test_missing_or_garbled_description_fails(tmp_path, name):
    folder = make_run(tmp_path, "golden", records())
    description = folder / march_description.NAME
    if name == "missing":
        description.unlink()
    else:
        description.write_text(description.read_text()[:40])
    with pytest.raises(ScreenError):
        screen.load_run(folder)


# refused pairs

@pytest.mark.parametrize("field, value, label", [("corner", "ss_125", "corner"), ("step", "5p", "time step"),
                                                 ("form", "full", "March form"), ("cycle", "3.0", "cycle")])
def test_runs_made_apart_are_refused(tmp_path, field, value, label):
    with pytest.raises(ScreenError, match=label):
        verdict(tmp_path, {}, **{field: value})


def test_fault_on_another_base_netlist_is_refused(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(TILE.read_text().replace("Cr0 bl7 bl8 4.6e-15", "Cr0 bl7 bl8 4.7e-15"))
    golden = screen.load_run(make_run(tmp_path, "golden", records()))
    faulted = screen.load_run(make_run(tmp_path, "faulted", records(), BRIDGE, base=other))
    with pytest.raises(ScreenError, match="base netlist"):
        screen.judge(golden, faulted)


def test_other_operation_keys_are_refused(tmp_path):
    swapped = [*OPERATIONS[:2], (2, 0, "w0"), *OPERATIONS[3:]]
    golden = screen.load_run(make_run(tmp_path, "golden", records()))
    faulted = screen.load_run(make_run(tmp_path, "faulted", records(operations=swapped), BRIDGE))
    with pytest.raises(ScreenError, match="operation keys"):
        screen.judge(golden, faulted)


def test_golden_must_be_fault_free_and_the_faulted_run_faulted(tmp_path):
    golden = screen.load_run(make_run(tmp_path, "golden", records()))
    clean = screen.load_run(make_run(tmp_path, "clean", records()))
    faulted = screen.load_run(make_run(tmp_path, "faulted", records(), BRIDGE))
    with pytest.raises(ScreenError, match="carries no fault"):
        screen.judge(golden, clean)
    with pytest.raises(ScreenError, match="no fault-free run"):
        screen.judge(faulted, faulted)


def test_golden_with_a_wrong_read_is_refused(tmp_path):
    golden = screen.load_run(make_run(tmp_path, "golden", records({1: {"read": "1" * 16}})))
    faulted = screen.load_run(make_run(tmp_path, "faulted", records(), BRIDGE))
    with pytest.raises(ScreenError, match="wrong word"):
        screen.judge(golden, faulted)


def test_command_prints_one_line_a_fault(tmp_path, capsys):
    golden = make_run(tmp_path, "golden", records())
    faulted = make_run(tmp_path, "faulted", records({2: {"pin_peak": 700 * UA}}), BRIDGE)
    assert screen.main([str(golden), str(faulted)]) == 0
    assert capsys.readouterr().out.startswith("lines: iddt yes, iddq no, voltage no; largest peak move +40.0 %")
    assert screen.main([str(golden), str(tmp_path / "none")]) == 1


# hand estimate of a write peak

FIXTURE = Path(__file__).parent / "fixtures" / "march" / "records_tt_2.5.csv"
VDD = 1.2
# row 15 of build/reduced/sram6t_16x16.spice (fixture README), mean over its 16 cells, fF
WIRE_Q, WIRE_QB, PAIR = 0.7797, 0.7930, 0.2371
TO_CELL_Q, TO_CELL_QB = 0.1602, 0.0862
TO_WORD_Q, TO_WORD_QB = 0.0725, 0.0746
WORD_LINE_WIRE = 23.439
# kit model cards at tt: oxide thickness (m) and zero-bias junction capacitance (F/m2, F/m)
OXIDE_NMOS = 2.2404e-9
BOTTOM_NMOS, SIDE_NMOS = 0.97636e-3, 2.5279e-11
BOTTOM_PMOS, SIDE_PMOS = 0.86306e-3, 3.1915e-11
EPSILON_OXIDE = 3.9 * 8.8542e-12
# an estimate within a factor of sqrt(2) either way tells it from one a factor of 2 off
BOUND = 2 ** 0.5


def junction(area_um2, perimeter_um, bottom, side):
    return (area_um2 * 1e-12 * bottom + perimeter_um * 1e-6 * side) * 1e15


def gate(width_um, length_um):
    return width_um * length_um * 1e-12 * EPSILON_OXIDE / OXIDE_NMOS * 1e15


def write_peak_estimate_ua() -> float:
    """Pin-current peak of a write that flips all 16 cells of a row (alternating word), from charge over edge."""
    # the rising node, less what it shares with VDD_CELL and the rising word line; q to qb swings twice
    wiring = ((WIRE_Q - TO_CELL_Q - TO_WORD_Q) + (WIRE_QB - TO_CELL_QB - TO_WORD_QB)) / 2 + PAIR
    drains = 2 * junction(0.05945, 0.715, BOTTOM_NMOS, SIDE_NMOS)
    rising = wiring + gate(0.22, 0.13) + drains

    # the falling node's coupling to VDD_CELL and its pull-up's drain in the N-well
    falling = (TO_CELL_Q + TO_CELL_QB) / 2 + junction(0.1005, 1.34, BOTTOM_PMOS, SIDE_PMOS)
    charge_fc = 16 * (rising + falling) * VDD

    # the cells flip while the word line rises; its driver is a 1.74/0.13 PMOS
    word_line = (WORD_LINE_WIRE + 32 * gate(0.30, 0.13) + junction(0.5916, 4.16, BOTTOM_PMOS, SIDE_PMOS)
                 + junction(0.3196, 2.56, BOTTOM_NMOS, SIDE_NMOS))
    # the table stops at 0.3 um, so its current per width stands for the wide driver
    driver = tables.tables()["pmos"].sized("tt", 0.30, 0.13).channel(VDD, VDD) * 1.74 / 0.30
    edge_ns = word_line * 1e-15 * VDD / driver * 1e9

    # a triangle over the edge
    return 2 * charge_fc / edge_ns


def test_write_peak_against_the_hand_estimate():
    simulated = screen.read_records(FIXTURE)[screen.Key(2, 15, 2, "w1")].pin_peak / UA
    estimate = write_peak_estimate_ua()
    assert simulated == pytest.approx(493.142)
    assert 1 / BOUND <= estimate / simulated <= BOUND, f"estimate {estimate:.0f} uA, simulated {simulated:.0f} uA"


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_estimate_bound_catches_a_factor_of_two(factor):
    simulated = screen.read_records(FIXTURE)[screen.Key(2, 15, 2, "w1")].pin_peak / UA
    assert not 1 / BOUND <= write_peak_estimate_ua() / (factor * simulated) <= BOUND
