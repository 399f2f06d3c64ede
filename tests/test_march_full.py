import json

import pytest

from skysizer.benches import march, march_full

RECORDS = [["w0", 300e-6, 400e-6, 1e-6], ["r0", 250e-6, 350e-6, -5e-6]]


def summary(corner="tt", kind="alternating", errors=0, mismatch=0, split=150.0, records=RECORDS, first=0, stop=16):
    return {"corner": corner, "kind": kind, "first": first, "stop": stop, "read_errors": errors,
            "end_mismatch_cells": mismatch, "split_min_mv": split, "cpu_s": 100.0, "records": records}


def test_jobs_cover_every_operation_once(tmp_path):
    netlist = tmp_path / "tile.spice"
    found = march_full.jobs(tmp_path, netlist, "5.0", ("tt",), ("alternating",))
    assert [(job.first, job.stop) for job in found] == [(0, 16), (16, 56), (56, 96), (96, 112), (112, 152),
                                                         (152, 192)]
    assert found[1].folder == tmp_path / "alternating" / "tt" / "017_056"
    assert len(march_full.jobs(tmp_path, netlist, "5.0")) == 6 * 5 * 2


def test_clean_report():
    text, clean = march_full.report([summary(), summary(first=16, stop=56, split=120.0)], "5.0", "make march", "abc123")
    assert clean
    assert "Made by `make march` at commit abc123." in text
    assert "| alternating | tt | 2 | 0 | 0 | 120.0 | 200 |" in text
    assert "| w0 | 300.0 | 300.0 | 400.0 | 1.00 |" in text


@pytest.mark.parametrize("errors, mismatch", [(1, 0), (0, 1)])
def test_read_error_or_end_mismatch_fails(errors, mismatch):
    assert not march_full.report([summary(), summary(errors=errors, mismatch=mismatch)], "5.0", "c", "x")[1]


def test_slice_that_did_not_run_fails():
    failed = {"corner": "ss_125", "kind": "solid", "first": 16, "stop": 56, "error": "ngspice failed"}
    text, clean = march_full.report([summary(), failed], "5.0", "c", "x")
    assert not clean
    assert "- solid ss_125 operations 17 to 56: ngspice failed" in text


@pytest.mark.parametrize("order", [0, 1])
def test_ranges_take_lowest_and_highest_in_either_order(order):
    low = summary(records=[["w0", 200e-6, 500e-6, 2e-6]])
    high = summary(records=[["w0", 400e-6, 300e-6, 1e-6]])
    pair = [low, high] if order == 0 else [high, low]
    assert march_full.ranges(pair)["w0"] == pytest.approx((200.0, 400.0, 500.0, 2.0))


def test_kept_summary_of_the_same_deck_is_reused(tmp_path, monkeypatch):
    netlist = tmp_path / "tile.spice"
    netlist.write_text("* tile\n")
    job = march_full.jobs(tmp_path, netlist, "5.0", ("tt",), ("alternating",))[0]
    job.folder.mkdir(parents=True)
    kept = summary() | {"digest": march_full.deck_digest(job)}
    (job.folder / march_full.SUMMARY).write_text(json.dumps(kept))
    monkeypatch.setattr(march, "run", lambda *args, **kwargs: pytest.fail("the kept run was simulated again"))
    assert march_full.run_job(job) == kept


def test_kept_summary_of_another_netlist_is_run_again(tmp_path, monkeypatch):
    netlist = tmp_path / "tile.spice"
    netlist.write_text("* tile\n")
    job = march_full.jobs(tmp_path, netlist, "5.0", ("tt",), ("alternating",))[0]
    job.folder.mkdir(parents=True)
    (job.folder / march_full.SUMMARY).write_text(json.dumps(summary() | {"digest": march_full.deck_digest(job)}))
    netlist.write_text("* another tile\n")

    class RanAgain(Exception):
        pass

    def run(*args, **kwargs):
        raise RanAgain

    monkeypatch.setattr(march, "run", run)
    with pytest.raises(RanAgain):
        march_full.run_job(job)
