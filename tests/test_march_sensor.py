import math

import pytest

from skysizer.benches import march_package, march_sensor
from skysizer.benches.march_sensor import SensorError, Window

TAU = 1 / (2 * math.pi * 1e9)


def test_step_reaches_one_minus_one_over_e_after_tau():
    out = march_sensor.low_pass([0.0, 1e-18, TAU], [0.0, 1.0, 1.0], 1e9)
    assert out[-1] == pytest.approx(1 - math.exp(-1), rel=1e-4)


def test_ramp_lags_by_tau_once_settled():
    time = [index * TAU for index in range(41)]
    out = march_sensor.low_pass(time, list(time), 1e9)
    assert out[-1] == pytest.approx(time[-1] - TAU, rel=1e-6)


def test_constant_stays():
    assert march_sensor.low_pass([0.0, 1e-12, 2e-12], [3.0, 3.0, 3.0], 2e9) == [3.0, 3.0, 3.0]


@pytest.mark.parametrize("time, values, bandwidth", [([0.0, 1e-12], [1.0, 2.0], 0.0), ([0.0, 1e-12], [1.0], 1e9),
                                                      ([0.0, 2e-12, 1e-12], [1.0, 2.0, 3.0], 1e9), ([0.0], [1.0], 1e9)])
def test_bad_waveform_or_bandwidth_fails(time, values, bandwidth):
    with pytest.raises(SensorError):
        march_sensor.low_pass(time, values, bandwidth)


WINDOWS = [Window(1, 0, "w0", 0.0, 1.0), Window(2, 0, "r0", 1.0, 2.0)]


def test_peaks_by_magnitude_and_drawn():
    time, values = [0.0, 0.5, 1.5, 2.0], [0.0, -3.0, 2.0, 1.0]
    assert march_sensor.peaks(time, values, WINDOWS) == [3.0, 2.0]
    assert march_sensor.peaks(time, values, WINDOWS, signed=True) == [0.0, 2.0]


@pytest.mark.parametrize("order", [0, 1])
def test_largest_move_in_both_orders(order):
    nominal, variant = [100.0, 200.0], [104.0, 188.0]
    windows = WINDOWS if order else WINDOWS[::-1]
    if not order:
        nominal, variant = nominal[::-1], variant[::-1]
    move, window = march_sensor.largest_move(nominal, variant, windows)
    assert move == pytest.approx(-0.06) and window.operation == "r0"


def test_moves_of_unequal_runs_fail():
    with pytest.raises(SensorError):
        march_sensor.largest_move([1.0, 2.0], [1.0], WINDOWS)


def write_run(folder, scale):
    folder.mkdir(parents=True)
    lines = ["time pin"] + [f"{index * 1e-10:.6e} {scale * math.sin(index / 3.0) * 1e-4:.6e}" for index in range(21)]
    (folder / "march.txt").write_text("\n".join(lines) + "\n")
    (folder / "records.csv").write_text("element,address,operation,start_ns,stop_ns\n1,0,w0,0,1\n2,0,r0,1,2\n")


def test_analysis_of_a_sweep_counts_variants_within(tmp_path):
    write_run(tmp_path / "nominal", 1.0)
    names = [march_package.folder_name(package) for package in march_package.variants()]
    for index, name in enumerate(names):
        write_run(tmp_path / name, 1.06 if index == 0 else 1.01)
    rows = march_sensor.analyse(tmp_path, (1e9,))
    assert rows[0][1] == "+6.00 %" and rows[0][3] == "7 of 8"


def test_garbled_records_fail(tmp_path):
    (tmp_path / "records.csv").write_text("element,address,operation,start_ns,stop_ns\n1,0,w0,zero,1\n")
    with pytest.raises(SensorError):
        march_sensor.read_windows(tmp_path / "records.csv")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises((SensorError, march_sensor.march_records.RecordError)):
        march_sensor.analyse(tmp_path)
