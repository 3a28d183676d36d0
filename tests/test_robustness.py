"""Robustness summary tests"""

import sys
from pathlib import Path

import pytest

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


# Step bench standing in for the ac bench

def write_corner(top, bench, figures, corner="fast_hot"):
    """One run folder per entry: None is a run without an operating point, else (fo, q)."""
    for sample, values in figures.items():
        name = corner if sample == 0 else f"{corner}_sample_{sample}"
        if values is None:
            write_run(top, bench, name, run_log="Error: The operating point could not be simulated successfully.\n")
        else:
            write_run(top, bench, name, post=f"fo_khz = {values[0]}\nq = {values[1]}\n")


def stand_in_folders(tmp_path, ac, step, code=(66.0, 2.02), code_name="fast_hot_trim_code_7.0"):
    folders = [tmp_path / "ac", tmp_path / "step", tmp_path / "step_code"]
    write_corner(folders[0], "ac", ac)
    write_corner(folders[1], "step", step)
    if code is not None:
        write_run(folders[2], "step", code_name, post=f"fo_khz = {code[0]}\nq = {code[1]}\n")
    return folders


AC = {0: (72.3, 2.05), 1: (71.0, 1.95), 2: (72.4, 2.05), 3: None}
STEP = {0: (72.5, 2.06), 1: (71.2, 1.96), 2: (72.6, 2.04), 3: (72.0, 2.10)}


def test_step_fills_the_seed_without_an_operating_point(tmp_path):
    lines, problems = robustness.stand_in(*stand_in_folders(tmp_path, AC, STEP), BOUNDS)
    print("\n".join(lines))
    assert problems == []
    assert any("seed 3: ac no operating point, step 72 2.1" in line for line in lines)
    assert any("seed 1: ac 71 1.95, step 71.2 1.96, step - ac +0.28% +0.51%" in line for line in lines)
    assert any(line.startswith("fo_mismatch_extremes at fast_hot, step: 71.2 to 72.6 kHz over 3 seeds "
                               "(no ac operating point at seed 3)") for line in lines)
    assert any(line.startswith("q_mismatch_extremes at fast_hot, step: 1.96 to 2.1 over 3 seeds") for line in lines)
    assert "fo_trimmed at fast_hot, code 111, step: fo 66 kHz, Q 2.02" in lines


def test_step_three_sigma_known_answer(tmp_path):
    step = {0: (72.0, 2.0), 1: (70.0, 1.95), 2: (72.0, 2.0), 3: (74.0, 2.05)}
    lines, problems = robustness.stand_in(*stand_in_folders(tmp_path, step, step), BOUNDS)
    assert problems == []
    assert "fo_mismatch_3sigma at fast_hot, step: 66 to 78 kHz, mean and 3 sigma of 3 seeds" in lines
    assert "q_mismatch_3sigma at fast_hot, step: 1.85 to 2.15, mean and 3 sigma of 3 seeds" in lines


def test_three_sigma_outside_the_row(tmp_path):
    step = {0: (72.0, 2.0), 1: (66.0, 2.0), 2: (72.0, 2.0), 3: (78.0, 2.0)}
    _, problems = robustness.stand_in(*stand_in_folders(tmp_path, step, step), BOUNDS)
    assert problems == ["fast_hot: fo mean and 3 sigma 54 to 90 outside 45 to 80"]


def test_a_failed_step_run(tmp_path):
    step = {**STEP, 3: None}
    lines, problems = robustness.stand_in(*stand_in_folders(tmp_path, AC, step), BOUNDS)
    assert "step/step/fast_hot_sample_3: no step figures" in problems
    assert any("seed 3: ac no operating point, step failed" in line for line in lines)


def test_a_missing_step_run(tmp_path):
    step = {sample: values for sample, values in STEP.items() if sample != 2}
    _, problems = robustness.stand_in(*stand_in_folders(tmp_path, AC, step), BOUNDS)
    assert problems == ["step/step/fast_hot_sample_2: no step figures"]


def test_the_nominal_step_run_is_optional(tmp_path):
    step = {sample: values for sample, values in STEP.items() if sample != 0}
    lines, problems = robustness.stand_in(*stand_in_folders(tmp_path, AC, step), BOUNDS)
    assert problems == []
    assert not any("nominal" in line for line in lines)


def test_step_away_from_ac(tmp_path):
    step = {**STEP, 1: (71.0 * 1.03, 1.95), 2: (72.4, 2.05 * 0.97)}
    _, problems = robustness.stand_in(*stand_in_folders(tmp_path, AC, step), BOUNDS)
    assert len(problems) == 2
    assert any("fast_hot_sample_1: fo_khz +3.00% from ac" in problem for problem in problems)
    assert any("fast_hot_sample_2: q -3.00% from ac" in problem for problem in problems)


def test_step_outside_the_row(tmp_path):
    step = {**STEP, 3: (82.0, 2.1)}
    _, problems = robustness.stand_in(*stand_in_folders(tmp_path, AC, step), BOUNDS)
    assert any("fast_hot_sample_3: fo_khz 82 outside 45 to 80" in problem for problem in problems)


def test_no_step_runs(tmp_path):
    ac_folder, step_folder, code_folder = stand_in_folders(tmp_path, AC, {})
    _, problems = robustness.stand_in(ac_folder, step_folder, code_folder, BOUNDS)
    assert problems == [f"{step_folder}: no step runs"]


@pytest.mark.parametrize("code,code_name", [(None, ""), ((66.0, 2.02), "fast_hot_trim_code_3.0"),
                                            ((66.0, 2.02), "fast_hot")])
def test_the_trim_code_run_must_be_there(tmp_path, code, code_name):
    _, problems = robustness.stand_in(*stand_in_folders(tmp_path, AC, STEP, code, code_name), BOUNDS)
    assert len(problems) == 1
    assert "trim code 111" in problems[0]


def test_a_failed_trim_code_run(tmp_path):
    folders = stand_in_folders(tmp_path, AC, STEP, code=None)
    write_run(folders[2], "step", "fast_hot_trim_code_7.0", run_log="timestep too small\n")
    _, problems = robustness.stand_in(*folders, BOUNDS)
    assert problems == [f"{folders[2]}: no step figures at trim code 111"]
