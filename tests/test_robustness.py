"""Robustness summary tests"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import robustness  # noqa: E402

BOUNDS = {"fo_khz": (45, 80), "q": (1.7, 2.4)}


def write_run(top, bench, name, run_log="No. of Data Rows : 301\n", post=None):
    folder = top / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post is not None:
        (folder / "post.log").write_text(post)


def test_limits_from_the_locked_file():
    assert robustness.limits() == BOUNDS


def test_every_run_inside(tmp_path):
    write_run(tmp_path, "ac", "tt", post="fo_khz = 59.1\nq = 2.04\n")
    write_run(tmp_path, "ac", "tt_sample_1", post="fo_khz = 61.3\nq = 1.99\n")
    lines, problems = robustness.summarize([tmp_path], BOUNDS)
    print(lines)
    assert problems == []
    assert "2 of 2 runs converged" in lines[0]
    assert "fo_khz 59.1 to 61.3" in lines[0]
    assert "q 1.99 to 2.04" in lines[0]


def test_a_failed_operating_point(tmp_path):
    write_run(tmp_path, "ac", "fast_hot", post="fo_khz = 72.6\nq = 2.05\n")
    write_run(tmp_path, "ac", "fast_hot_sample_10",
              run_log="Error: The operating point could not be simulated successfully.\n")
    lines, problems = robustness.summarize([tmp_path], BOUNDS)
    assert "1 of 2 runs converged" in lines[0]
    assert problems == [f"{tmp_path.name}/ac/fast_hot_sample_10: no operating point or no figures"]


def test_figures_outside_the_rows_in_either_order(tmp_path):
    write_run(tmp_path, "ac", "a", post="fo_khz = 90\nq = 2.0\n")
    write_run(tmp_path, "ac", "b", post="fo_khz = 60\nq = 1.2\n")
    _, problems = robustness.summarize([tmp_path], BOUNDS)
    assert any("a: fo_khz 90 outside" in problem for problem in problems)
    assert any("b: q 1.2 outside" in problem for problem in problems)
    assert len(problems) == 2


def test_garbled_or_missing_figures(tmp_path):
    write_run(tmp_path, "ac", "garbled", post="fo_khz = nan\nq = 2.0\n")
    write_run(tmp_path, "ac", "text", post="fo_khz = fast\nq = 2.0\n")
    write_run(tmp_path, "ac", "no_q", post="fo_khz = 60\n")
    _, problems = robustness.summarize([tmp_path], BOUNDS)
    assert len(problems) == 3
    assert any("no_q: no q" in problem for problem in problems)


def test_a_folder_without_runs(tmp_path):
    _, problems = robustness.summarize([tmp_path / "missing"], BOUNDS)
    assert problems == [f"{tmp_path / 'missing'}: no runs"]


def test_loop_margins(tmp_path):
    write_run(tmp_path, "loops", "fast_hot", post="pm_min_deg = 75.3\n")
    lines, problems = robustness.summarize([tmp_path], BOUNDS)
    assert problems == []
    assert "pm_min_deg 75.3 to 75.3" in lines[0]
