"""Plots of the datasheet from the run folders of one sign-off run."""

from __future__ import annotations

import re
import statistics
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from ..sizing import snm  # noqa: E402
from . import march, march_records, tiledecks  # noqa: E402

VDD = 1.2
DPI = 100
# the figure printed by skysizer.tilebench has two decimals
SNM_TOLERANCE_MV = 0.006
THREE_SIGMA_TOLERANCE_MV = 1e-6
SAMPLE = re.compile(r"^read_snm_mv = (\S+)$", re.MULTILINE)
SOURCES = re.compile(r"^v(pre_n|wlen|we|sae|a\d+|d\d+) ")
# w1 and then r1 of element 2 on row 0, the first write and read of a 1 into a cell that held 0
SHOWN = ((2, 0, "w1"), (2, 0, "r1"))


class PlotError(ValueError):
    pass


def save(figure, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    # no software tag, so a rerun on the same run gives the same bytes where matplotlib allows it
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)
    return path


def footer(figure, caption: str) -> None:
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3")


# butterfly

def butterfly(folder: Path, corner: str, expected_mv: float, caption: str, out: Path) -> Path:
    """Hold and read curves of the inner cell at one corner; fails unless they give the run's read SNM."""
    folder = Path(folder)
    step = tiledecks.SWEEP_STEP_MV / 1e3
    try:
        curves = {kind: [snm.read_curve(folder / name, VDD, release=True, max_step=step) for name in names]
                  for kind, names in snm.CURVES.items()}
        found_mv = 1e3 * snm.lobes(*curves["read"]).snm
        hold_mv = 1e3 * snm.lobes(*curves["hold"]).snm
    except snm.CurveError as error:
        raise PlotError(f"{folder}: {error}") from None
    if abs(found_mv - expected_mv) > SNM_TOLERANCE_MV:
        raise PlotError(f"{folder}: the read curves give {found_mv:.3f} mV, and the run's figure is {expected_mv:g} mV")

    figure, axes = pyplot.subplots(figsize=(5.2, 5.4))
    styles = {"read": {"color": "tab:red", "linewidth": 1.6}, "hold": {"color": "0.55", "linewidth": 1.0}}
    for kind, (forward, reverse) in curves.items():
        found = found_mv if kind == "read" else hold_mv
        axes.plot(forward.forced, forward.read, label=f"{kind}, SNM {found:.2f} mV", **styles[kind])
        axes.plot(reverse.read, reverse.forced, **styles[kind])
    axes.set_xlim(0, VDD)
    axes.set_ylim(0, VDD)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Butterfly of r7c7 in the tile, {corner}")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.subplots_adjust(bottom=0.14)
    footer(figure, caption)
    return save(figure, out)


# march

def stimulus(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if SOURCES.match(line)]


def check_stimulus(run_deck: Path, deck: Path) -> None:
    """Fails unless the run drove the address, data and control pins exactly as the committed deck does."""
    for path in (run_deck, deck):
        if not Path(path).is_file():
            raise PlotError(f"{path} is missing")
    ran, committed = stimulus(Path(run_deck).read_text()), stimulus(Path(deck).read_text())
    if not committed:
        raise PlotError(f"{deck} drives no address, data or control pin")
    if ran != committed:
        raise PlotError(f"{run_deck} drives the pins otherwise than {deck}, so the run was not of this deck")


def control(timing: march.Timing, start: float, operations) -> dict[str, tuple[list[float], list[float]]]:
    """The deck's ideal control waveforms over consecutive operations, in ns and V."""
    edge = march.EDGE_NS
    lines = {name: ([start], [0.0]) for name in ("PRE_N", "WLEN", "WE", "SAE")}

    def pulse(name, rise, fall):
        times, levels = lines[name]
        times += [rise, rise + edge, fall, fall + edge]
        levels += [0.0, VDD, VDD, 0.0]

    for index, operation in enumerate(operations):
        begin = start + index * timing.cycle
        pulse("PRE_N", begin + timing.precharge, begin + timing.cycle - edge)
        pulse("WLEN", begin + timing.wlen_on, begin + timing.wlen_off)
        if operation.kind == "write":
            pulse("WE", begin + timing.wlen_on, begin + timing.wlen_off)
        else:
            pulse("SAE", begin + timing.sae_on, begin + timing.sae_off)
    stop = start + len(operations) * timing.cycle
    for times, levels in lines.values():
        times.append(stop)
        levels.append(levels[-1])
    return lines


def march_window(folder: Path, deck: Path, caption: str, out: Path) -> Path:
    """Pin current and Q over one write and one read of the short March, as the run saved them."""
    folder = Path(folder)
    check_stimulus(folder / "run.sp", deck)
    timing = march.TIMINGS[march.CYCLE]
    operations = march.sequence(march.load_addresses("short"))
    windows = march.windows(operations, timing)
    keys = [(window.element, window.address, window.operation) for window in windows]
    try:
        first = keys.index(SHOWN[0])
    except ValueError:
        raise PlotError(f"the short March has no {SHOWN[0]}") from None
    if keys[first + 1:first + len(SHOWN)] != list(SHOWN[1:]):
        raise PlotError(f"{SHOWN} are not consecutive operations of the short March")
    shown = windows[first:first + len(SHOWN)]
    try:
        waveform = march_records.read_waveform(folder / march.WAVEFORM)
        march_records.check_windows(shown, waveform)
    except march_records.RecordError as error:
        raise PlotError(str(error)) from None

    start, stop = shown[0].start, shown[-1].stop
    points = [index for index, time in enumerate(waveform.time) if start <= time <= stop]
    time_ns = [waveform.time[index] * 1e9 for index in points]
    pin_ua = [waveform.columns[march_records.PIN][index] * 1e6 for index in points]

    figure, (top, middle, bottom) = pyplot.subplots(3, 1, sharex=True, figsize=(6.4, 6.0),
                                                   gridspec_kw={"height_ratios": [1.2, 2, 2]})
    for offset, (name, (times, levels)) in enumerate(control(timing, start * 1e9, operations[first:first + 2]).items()):
        top.plot(times, [offset * 1.5 + level / VDD for level in levels], linewidth=1.0, color="tab:blue")
        top.text(start * 1e9 - 0.05, offset * 1.5 + 0.3, name, fontsize=7, ha="right")
    top.set_yticks([])
    top.set_title("Short March at tt: w1 and r1 of element 2 on row 0", fontsize=10)

    middle.plot(time_ns, pin_ua, linewidth=0.9, color="tab:red")
    middle.set_ylabel("VDD_CELL pin (uA)")
    middle.grid(True, linewidth=0.3)

    for bit in range(march_records.OUTPUTS):
        name = march_records.output_names()[bit]
        bottom.plot(time_ns, [waveform.columns[name][index] for index in points], linewidth=0.7,
                    color="tab:green" if bit % 2 else "tab:purple")
    bottom.set_ylabel("Q0 to Q15 (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, linewidth=0.3)
    for window in shown:
        for axes in (middle, bottom):
            axes.axvline(window.start * 1e9, color="0.6", linewidth=0.6, linestyle=":")
        middle.text(window.start * 1e9 + 0.05, max(pin_ua) * 0.9, window.operation, fontsize=8)
    figure.subplots_adjust(left=0.14, bottom=0.12, hspace=0.12)
    footer(figure, caption)
    return save(figure, out)


# mismatch samples

def sample_figures(folder: Path, samples: int) -> list[float]:
    """read_snm_mv of tt_sample_1 to tt_sample_N; fails on a missing, extra or unreadable sample."""
    folder = Path(folder)
    present = sorted(path.name for path in folder.glob("tt_sample_*"))
    wanted = sorted(f"tt_sample_{index}" for index in range(1, samples + 1))
    if present != wanted:
        raise PlotError(f"{folder} holds the samples {present}, not tt_sample_1 to tt_sample_{samples}")
    found = []
    for index in range(1, samples + 1):
        log = folder / f"tt_sample_{index}" / "command.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        matches = SAMPLE.findall(log.read_text(errors="replace"))
        if len(matches) != 1:
            raise PlotError(f"{log} gives read_snm_mv {len(matches)} times, not once")
        try:
            found.append(float(matches[0]))
        except ValueError:
            raise PlotError(f"{log}: read_snm_mv is not a number: {matches[0]!r}") from None
    return found


def three_sigma(values: list[float]) -> float:
    if len(values) < 2:
        raise PlotError("three sigma needs two samples or more")
    return statistics.mean(values) - 3 * statistics.stdev(values)


def histogram(folder: Path, samples: int, expected_mv: float, limit_mv: float, caption: str, out: Path) -> Path:
    values = sample_figures(folder, samples)
    low = three_sigma(values)
    if abs(low - expected_mv) > THREE_SIGMA_TOLERANCE_MV:
        raise PlotError(f"{folder}: the samples give {low:.4f} mV at mean less three sigma, "
                        f"and the run's figure is {expected_mv:g} mV")
    mean = statistics.mean(values)

    figure, axes = pyplot.subplots(figsize=(6.4, 3.8))
    bins = [step * 5.0 for step in range(int(min(values) // 5), int(max(values) // 5) + 2)]
    axes.hist(values, bins=bins, color="tab:blue", edgecolor="white")
    axes.axvline(mean, color="0.3", linewidth=1.0, label=f"mean {mean:.2f} mV")
    axes.axvline(low, color="tab:red", linewidth=1.0,
                 label=f"mean less 3 sigma {low:.2f} mV (limit {limit_mv:g} mV)")
    axes.set_xlabel("read SNM of r7c7 (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Read SNM over {samples} mismatch samples at tt", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    figure.subplots_adjust(bottom=0.2)
    footer(figure, caption)
    return save(figure, out)
