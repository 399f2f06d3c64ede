import pytest

from skysizer.benches import march, march_package
from skysizer.benches.march_package import PackageError
from skysizer.benches.march_records import Record

UA = 1e-6
OPERATIONS = [(1, 0, "w0"), (2, 0, "r0"), (2, 0, "w1")]


def record(element=1, address=0, operation="w0", pin=100.0, bond=200.0):
    read = "0" * 16 if operation[0] == "r" else None
    return Record(element, address, operation, 0.0, 5e-9, pin * UA, 0.0, bond * UA, read, read)


def nominal():
    return [record(*key) for key in OPERATIONS]


# tolerance

# 475 uA against 500 uA divides to a hair above 5 %
@pytest.mark.parametrize("pin, within", [(524.5, True), (525.5, False), (475.5, True), (474.5, False),
                                         (525.0, True), (475.0, True)])
def test_pin_move_against_the_tolerance(pin, within):
    before = [record(*OPERATIONS[0], pin=500.0), *nominal()[1:]]
    after = [record(*OPERATIONS[0], pin=pin, bond=400.0), *nominal()[1:]]
    comparison = march_package.compare(before, after)
    assert comparison.pin.pin == pytest.approx(pin / 500 - 1)
    assert comparison.within is within


@pytest.mark.parametrize("first, second", [(103.0, 96.0), (96.0, 103.0)])
def test_largest_move_is_picked(first, second):
    variant = [record(*OPERATIONS[0], pin=first, bond=210.0), record(*OPERATIONS[1], pin=second, bond=170.0),
               record(*OPERATIONS[2])]
    comparison = march_package.compare(nominal(), variant)
    assert comparison.pin.operation == ("r0" if second == 96.0 else "w0")
    assert comparison.pin.pin == pytest.approx(-0.04)
    assert comparison.bond.operation == "r0" and comparison.bond.bond == pytest.approx(-0.15)


# keys

@pytest.mark.parametrize("side", ["nominal", "variant"])
def test_missing_record_fails(side):
    lists = {"nominal": nominal(), "variant": nominal()}
    del lists[side][1]
    with pytest.raises(PackageError, match="records"):
        march_package.compare(lists["nominal"], lists["variant"])


def test_swapped_operation_fails():
    variant = [record(*OPERATIONS[0]), record(*OPERATIONS[2]), record(*OPERATIONS[1])]
    with pytest.raises(PackageError, match="record 2"):
        march_package.compare(nominal(), variant)


def test_zero_nominal_peak_fails():
    with pytest.raises(PackageError, match="no relative move"):
        march_package.compare([record(pin=0.0)], [record()])


# runs and report

def test_eight_variants_around_nominal():
    packages = march_package.variants()
    assert len(packages) == 8 and march.NOMINAL not in packages
    assert {(package.bypass_ff, package.bond_nh) for package in packages} >= {(400, 0.8), (600, 1.2), (500, 0.8)}


def test_report_names_its_run_and_marks_outside():
    inside = march_package.compare(nominal(), nominal())
    outside = march_package.compare(nominal(), [record(*OPERATIONS[0], pin=110.0), *nominal()[1:]])
    sweep = list(zip(march_package.variants()[:2], (inside, outside)))
    text = march_package.report("make march-package", "abc1234", "tt", sweep, inside, 712.4, [])
    assert "`make march-package` at commit abc1234" in text
    assert "| 400 | 0.8 | +0.00 % |" in text and "| within |" in text
    assert "| 400 | 1.0 | +10.00 % | w0, element 1, row 0 |" in text and "| OUTSIDE |" in text
    assert "1 of 2 variants" in text and "712 CPU s" in text
