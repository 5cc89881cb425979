import sys
from datetime import datetime, timezone
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import brownout_sweep

SIM_OUTPUT = """\
brownout tt level=0.0: edges_after=30, settle_us=4.9759, f_final_mhz=1.1366
brownout tt level=0.3: ngspice: Error: unknown subckt: xbroken clk vss no_such_cell, Simulation interrupted due to error! and 1 more; see build/x/spec/brownout/tt_level_0.3/run.log
brownout ss level=1.3: the post of bench brownout exited with 1: error: {root}/build/x/brownout.txt: no columns v(nfall) and v(nback); see build/x/post.log
brownout_long tt_1ms level=0.0: the post of bench brownout_long exited with 1: error: other bench; see build/y/post.log
row brownout, met on the schematic: 4.97587 us (at most 20) at tt level=0.0; 42 values from 0.7 to 9.1
Not a sign-off. Schematic of katro_bias, katro_dac; runs in build/x/spec
"""


def flat(text):
    return " ".join(text.split())


def post(folder, text):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def measured_corner(tmp_path, corner="tt"):
    for level in brownout_sweep.LEVELS:
        post(tmp_path / "spec" / "brownout" / f"{corner}_level_{level!r}",
             f"edges_after = 30\nsettle_us = {1 + level:g}\nf_final_mhz = 1.13659\n")
    return tmp_path


ENDED = datetime(2026, 1, 2, 4, 0, tzinfo=timezone.utc)


def call(dwell, corner, results):
    return brownout_sweep.Call(dwell, corner, f"signoff sim {dwell} {corner}", results, ["katro_bias", "katro_dac"], ENDED)


def test_the_printed_figures_are_read_and_other_lines_skipped():
    figures = brownout_sweep.printed("edges_after = 30\nsettle_us = 4.97587\nnote = none\nf_final_mhz  =  1.13659\n")
    assert figures == {"edges_after": 30, "settle_us": pytest.approx(4.97587), "f_final_mhz": pytest.approx(1.13659)}


def test_the_reasons_of_failed_runs_are_taken_from_signoff_sim():
    reasons = brownout_sweep.reported(SIM_OUTPUT.format(root=brownout_sweep.ROOT), "brownout")
    assert set(reasons) == {("tt", 0.3), ("ss", 1.3)}
    assert reasons[("tt", 0.3)].startswith("ngspice: Error: unknown subckt")
    assert reasons[("ss", 1.3)] == ("the post of bench brownout exited with 1: error: "
                                    "build/x/brownout.txt: no columns v(nfall) and v(nback)")


def test_the_cells_taken_from_schematics_are_read():
    assert brownout_sweep.schematics(SIM_OUTPUT) == ["katro_bias", "katro_dac"]
    assert brownout_sweep.schematics("SIGNOFF ERROR: no such bench\n") is None


def test_the_levels_run_from_the_highest():
    _, words = brownout_sweep.command(brownout_sweep.DWELLS[1], "ss")
    assert words[words.index("--corner") + 1] == "ss_1ms"
    assert words[words.index("--at") + 1] == "level=1.3,1.2,1.1,1,0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1,0"
    assert words[words.index("-j") + 1] == "3"


def test_a_known_sweep_gives_its_table(tmp_path):
    results = brownout_sweep.gather(measured_corner(tmp_path), "brownout", "tt", "")
    assert len(results) == 14
    assert results[0.5] == brownout_sweep.Outcome(1.5, 1.13659, 30)
    rows = brownout_sweep.corner_rows([call("2 us", "tt", results), call("1 ms", "tt", results)], "tt")
    assert rows[0] == ["0.0", "1.00", "1.00", "1.1366", "1.1366", ""]
    assert rows[13] == ["1.3", "2.30", "2.30", "1.1366", "1.1366", ""]
    assert brownout_sweep.corner_rows([call("2 us", "tt", results)], "tt")[3] == ["0.3", "1.30", "not run", "1.1366", "", ""]


def test_a_missing_or_garbled_log_is_a_failure_with_its_reason(tmp_path):
    measured_corner(tmp_path)
    (tmp_path / "spec" / "brownout" / "tt_level_0.1" / "post.log").unlink()
    (tmp_path / "spec" / "brownout" / "tt_level_0.2" / "post.log").write_text("settle_us = 4.9\x00\x00edges_aft")
    (tmp_path / "spec" / "brownout" / "tt_level_0.4" / "post.log").write_text("edges_after = 30\nsettle_us = 4.1\n")
    results = brownout_sweep.gather(tmp_path, "brownout", "tt", SIM_OUTPUT.format(root=brownout_sweep.ROOT))
    assert results[0.1].failure == "the post wrote no post.log"
    assert results[0.2].failure == "post.log lacks settle_us and edges_after"
    assert results[0.3].failure.startswith("ngspice: Error")
    assert results[0.4].failure == "post.log gives a settling time without a final frequency"
    assert results[0.0].failure == ""
    rows = brownout_sweep.corner_rows([call("2 us", "tt", results), call("1 ms", "tt", results)], "tt")
    assert rows[1][1:5] == ["failed", "failed", "", ""]
    assert rows[1][5] == ("2 us dwell not measured: the post wrote no post.log. "
                          "1 ms dwell not measured: the post wrote no post.log")


def test_a_failed_post_takes_the_reason_signoff_sim_gave(tmp_path):
    measured_corner(tmp_path, "ss")
    results = brownout_sweep.gather(tmp_path, "brownout", "ss", SIM_OUTPUT.format(root=brownout_sweep.ROOT))
    assert results[1.3].failure.startswith("the post of bench brownout exited with 1")
    assert [level for level, found in results.items() if found.failure] == [1.3]


def test_a_run_without_a_folder_is_a_failure(tmp_path):
    results = brownout_sweep.gather(tmp_path, "brownout", "ff", "")
    assert {found.failure for found in results.values()} == {"signoff sim left no run folder"}


def test_a_clock_that_stays_off_or_settles_late_is_over_the_limit(tmp_path):
    folder = tmp_path / "spec" / "brownout"
    post(folder / "ff_level_0.6", "edges_after = 0\nsettle_us = 28.02\n")
    post(folder / "ff_level_0.7", "edges_after = 14\nsettle_us = 21.5\nf_final_mhz = 1.2\n")
    results = brownout_sweep.gather(tmp_path, "brownout", "ff", "")
    rows = {row[0]: row for row in brownout_sweep.corner_rows([call("2 us", "ff", results), call("1 ms", "ff", results)], "ff")}
    assert rows["0.6"][1] == "over 28.0" and rows["0.6"][3] == ""
    assert rows["0.6"][5].startswith("2 us dwell: no clock after the return (0 rising edges)")
    assert rows["0.7"][1] == "21.50"
    assert rows["0.7"][5] == "2 us dwell: over the 20 us limit. 1 ms dwell: over the 20 us limit"


def test_the_record_holds_a_table_for_each_corner(tmp_path):
    results = brownout_sweep.gather(measured_corner(tmp_path), "brownout", "tt", "")
    calls = [call(dwell.name, corner, results) for dwell in brownout_sweep.DWELLS for corner in brownout_sweep.CORNERS]
    started = datetime(2026, 1, 2, 3, 4, tzinfo=timezone.utc)
    ended = datetime(2026, 1, 2, 5, 6, tzinfo=timezone.utc)
    path = tmp_path / "record.rst"
    brownout_sweep.write(calls, started, ended, path)
    text = path.read_text()
    for corner in brownout_sweep.CORNERS:
        assert f"Corner {corner}\n---------" in text
    assert "started at 2026-01-02 03:04 UTC. It ended at 2026-01-02 05:06 UTC." in flat(text)
    assert "``signoff sim 1 ms ff``" in text
    assert "extraction of the drawn core" in flat(text)
    brownout_sweep.write(calls[:2], started, ended, path)
    text = path.read_text()
    assert "after 2 of the 6 calls of signoff sim" in flat(text)
    assert "not run" in text


def test_a_change_of_the_sources_is_seen_and_recorded(tmp_path):
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "brownout.sp"
    deck.write_text("KATRO brown-out bench\n.param stop=1u\n")
    before = brownout_sweep.fingerprint(tmp_path)
    assert brownout_sweep.fingerprint(tmp_path) == before
    deck.write_text("KATRO brown-out bench\n.param stop=2u\n")
    assert brownout_sweep.fingerprint(tmp_path) != before

    results = brownout_sweep.gather(measured_corner(tmp_path), "brownout", "tt", "")
    calls = [call("2 us", corner, results) for corner in brownout_sweep.CORNERS]
    started = datetime(2026, 1, 2, 3, 4, tzinfo=timezone.utc)
    path = tmp_path / "record.rst"
    brownout_sweep.write(calls, started, started, path, changed=1)
    assert "changed while the call for the 2 us dwell at ss ran" in flat(path.read_text())


def test_a_resumed_sweep_keeps_the_finished_calls_of_the_same_sources(tmp_path, monkeypatch):
    work = tmp_path / "build" / "brownout_sweep"
    monkeypatch.setattr(brownout_sweep, "ROOT", tmp_path)
    monkeypatch.setattr(brownout_sweep, "WORK", work)
    monkeypatch.setattr(brownout_sweep, "OUTPUT", tmp_path / "record.rst")
    monkeypatch.setattr(brownout_sweep, "fingerprint", lambda: "same")
    monkeypatch.setattr(brownout_sweep, "run", None)
    assert brownout_sweep.main(["--resume"]) == 1
    for dwell in brownout_sweep.DWELLS:
        for corner in brownout_sweep.CORNERS:
            out, _ = brownout_sweep.command(dwell, corner)
            for level in brownout_sweep.LEVELS:
                post(out / "spec" / dwell.bench / f"{corner}{dwell.suffix}_level_{level!r}",
                     f"edges_after = 30\nsettle_us = {2 + level:g}\nf_final_mhz = 0.92\n")
            (work / f"{out.name}.log").write_text("Not a sign-off. Schematic of katro_bias, katro_dac; runs in x\n")
    (work / "sources").write_text("other\n")
    assert brownout_sweep.main(["--resume"]) == 1
    (work / "sources").write_text("same\n")
    assert brownout_sweep.main(["--resume"]) == 0
    text = (tmp_path / "record.rst").read_text()
    assert "kept from an earlier start on the same sources" in flat(text)
    assert "--out build/brownout_sweep/ff_1ms``" in text
    assert "not run" not in text and "failed" not in text


def test_levels_left_out_of_a_call_are_not_run(tmp_path):
    _, words = brownout_sweep.command(brownout_sweep.DWELLS[1], "tt", [0.0, 0.1, 0.7])
    assert words[words.index("--at") + 1] == "level=0.7,0.1,0"
    results = brownout_sweep.gather(measured_corner(tmp_path), "brownout", "tt", "", [0.0, 0.1, 0.7])
    assert sorted(results) == [0.0, 0.1, 0.7]
    rows = brownout_sweep.corner_rows([call("2 us", "tt", results), call("1 ms", "tt", results)], "tt")
    assert rows[1][1:3] == ["1.10", "1.10"]
    assert rows[8][1:3] == ["not run", "not run"]
