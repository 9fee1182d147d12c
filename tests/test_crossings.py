"""Crossing-corner record tests"""

import shutil
from pathlib import Path

import pytest

from homad import crossings

CASE = Path(__file__).parent / "cases" / "crossings"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def write(case, output):
    return crossings.main(["write", str(case / "runs"), str(output), "--config", "config.toml", "--root", str(case)])


def test_known_runs_give_the_known_record(case, tmp_path):
    output = tmp_path / "crossings.md"
    assert write(case, output) == 0
    assert output.read_text() == (CASE / "expected.md").read_text()


def test_record_judges_rows_against_their_limits(case, tmp_path):
    output = tmp_path / "crossings.md"
    write(case, output)
    text = output.read_text()

    # check the misses, the failed run and a row that the corner leaves out
    assert "| loops | ff_hot_low | fast | int1_pm | schematic | 55.42 deg, limit at least 60 deg |" in text
    assert "| int1_step | ff_hot_low | fast | int1_settle_fast | schematic | 51.2 ns, limit at most 45 ns |" in text
    assert "the run failed (ngspice: ERROR: fatal error in ngspice, exit(1))" in text
    assert "power_fast" not in text


def test_missing_manifest_fails(case, tmp_path):
    (case / "runs" / "runs.csv").unlink()
    assert write(case, tmp_path / "crossings.md") == 1
    assert not (tmp_path / "crossings.md").exists()


def test_missing_run_output_fails(case, tmp_path):
    (case / "runs" / "ota-ff_hot_low-speed1.txt").unlink()
    assert write(case, tmp_path / "crossings.md") == 1


def test_missing_values_fail(case, tmp_path):
    (case / "runs" / "ota-ff_hot_low-speed1" / "spec" / "values.csv").unlink()
    assert write(case, tmp_path / "crossings.md") == 1


def test_garbled_value_fails(case, tmp_path):
    values = case / "runs" / "loops-ff_hot_low-speed1" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("55.42365", "55.4x"))
    assert write(case, tmp_path / "crossings.md") == 1


def test_garbled_manifest_fails(case, tmp_path):
    manifest = case / "runs" / "runs.csv"
    manifest.write_text(manifest.read_text().replace(",1,0,0", ",fast,0,0"))
    assert write(case, tmp_path / "crossings.md") == 1


def test_clean_exit_without_figures_fails(case, tmp_path):
    (case / "runs" / "ota-ff_hot_low-speed1.txt").write_text("Traceback (most recent call last):\n")
    assert write(case, tmp_path / "crossings.md") == 1


def test_unknown_corner_fails(case, tmp_path):
    manifest = case / "runs" / "runs.csv"
    manifest.write_text(manifest.read_text().replace("ota,ff_hot_low", "ota,ff_warm"))
    assert write(case, tmp_path / "crossings.md") == 1


def test_plan_runs_every_bench_once_at_every_corner():
    runs = crossings.plan()
    names = [run["run"] for run in runs]
    assert len(names) == len(set(names))
    for bench, speeds, _ in crossings.BENCHES:
        for corner in crossings.CORNERS:
            found = sorted((run["speed"] is None, run["speed"]) for run in runs
                           if run["bench"] == bench and run["corner"] == corner)
            assert found == sorted((speed is None, speed) for speed in speeds)


def test_plan_corners_are_in_the_configuration():
    corners, _ = crossings.load_config(crossings.CONFIG, Path(__file__).parent.parent)
    assert set(crossings.CORNERS) <= set(corners)

    # check that only process, supply, temperature and passives differ from the sign-off corners
    for name in crossings.CORNERS:
        assert corners[name]["params"] == corners["tt"]["params"]
        assert set(corners[name]) <= {"name", "process", "vdd", "temp", "res", "cap", "hbt", "params"}


def test_rerun_of_one_bench_keeps_the_other_runs(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(crossings, "simulate", lambda run, folder, config: started.append(run["run"]) or 1)
    crossings.run_all(tmp_path, crossings.CONFIG, 1)
    assert len(started) == len(crossings.plan())

    # run the ota bench again, cleanly this time, and check that only its exits changed
    started.clear()
    monkeypatch.setattr(crossings, "simulate", lambda run, folder, config: started.append(run["run"]) or 0)
    crossings.run_all(tmp_path, crossings.CONFIG, 1, ["ota"])
    assert {name.split("-")[0] for name in started} == {"ota"}
    runs = crossings.read_manifest(tmp_path)
    assert [run["run"] for run in runs] == [run["run"] for run in crossings.plan()]
    assert all((run["exit"] == 0) == (run["bench"] == "ota") for run in runs)
