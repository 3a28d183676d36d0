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


# Client deck variants

LIVE_TT = "io_ua = 1.0018\niout_ua = 0.99463\nvlift_v = 0.28983\n"
RAMP_NOTES = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
AC_FIGURES = "fo_khz = 58.88\nq = 2.036\n"


def variant_name(corner="tt", supply=10, controlled=1, trim=1000, start=1):
    return (f"{corner}_controlled_inputs_{float(controlled)}_start_lines_{float(start)}"
            f"_supply_ohm_{float(supply)}_trim_ohm_{float(trim)}")


def write_variant(top, name, run_log=RAMP_NOTES + LIVE_TT, post=AC_FIGURES):
    write_run(top, robustness.CLIENT_BENCH, name, run_log=run_log, post=post)


def test_live_at_each_corner():
    assert robustness.live("tt", 1.0018, 0.9946, 0.2898) == (True, "")
    assert robustness.live("slow_cold", 0.8273, 0.8231, 0.2623)[0]
    assert robustness.live("fast_hot", 1.3344, 1.3229, 0.3512)[0]


def test_dead_or_halved_states_are_not_live():
    assert not robustness.live("tt", 1e-6, 1e-6, 0.2898)[0]
    assert not robustness.live("tt", 0.5, 0.5, 0.145)[0]
    assert not robustness.live("tt", 2.0, 2.0, 0.58)[0]
    assert not robustness.live("tt", 1.0, 0.0, 0.29)[0]
    assert not robustness.live("tt", 1.0, -1.0, 0.29)[0]
    assert not robustness.live("tt", 1.0, 1.0, 0.0)[0]
    assert not robustness.live("tt", float("nan"), 1.0, 0.29)[0]


def test_slow_cold_io_is_not_live_at_fast_hot():
    assert not robustness.live("fast_hot", 0.8273, 0.8231, 0.2623)[0]
    assert not robustness.live("unknown_corner", 1.0, 1.0, 0.29)[0]


def test_variant_from_folder_name():
    corner, settings = robustness.variant(variant_name("slow_cold", supply=0, controlled=0, trim=0, start=1))
    assert corner == "slow_cold"
    assert settings == {"supply_ohm": 0, "controlled_inputs": 0, "trim_ohm": 0, "start_lines": 1}
    assert robustness.variant("slow_cold_sample_3") is None
    assert robustness.variant("tt_controlled_inputs_1.0_start_lines_1.0") is None


def test_a_live_variant_passes(tmp_path):
    write_variant(tmp_path, variant_name())
    lines, problems = robustness.client_variants([tmp_path], BOUNDS)
    print("\n".join(lines))
    assert problems == []
    assert lines[1].split()[:8] == ["tt", "10", "ohm", "controlled", "1", "kohm", "lines", "live"]
    assert "gmin" in lines[1] and "1.0018" in lines[1] and "58.88" in lines[1] and "pass" in lines[1]
    assert lines[-1] == "client variants: 1 of 1 runs live, with fo and Q inside"


def test_a_ramp_start_is_named(tmp_path):
    write_variant(tmp_path, variant_name(start=2))
    lines, problems = robustness.client_variants([tmp_path], BOUNDS)
    assert problems == []
    assert lines[1].split()[6] == "ramp"


def test_newton_alone_is_named(tmp_path):
    write_variant(tmp_path, variant_name(), run_log=LIVE_TT + RAMP_NOTES)
    lines, _ = robustness.client_variants([tmp_path], BOUNDS)
    assert " newton " in lines[1]


def test_failed_operating_point_prints_as_a_failure(tmp_path):
    write_variant(tmp_path, variant_name("slow_cold", start=0),
                  run_log="Error: The operating point could not be simulated successfully.\n", post=None)
    lines, problems = robustness.client_variants([tmp_path], BOUNDS)
    print("\n".join(lines))
    assert "FAIL, no operating point" in lines[1]
    assert " none " in lines[1]
    assert len(problems) == 1
    assert lines[-1] == "client variants: 0 of 1 runs live, with fo and Q inside"


def test_dead_state_fails_although_ngspice_converged(tmp_path):
    write_variant(tmp_path, variant_name(), run_log=RAMP_NOTES + "io_ua = 2e-06\niout_ua = 1e-06\nvlift_v = 0.0\n")
    lines, problems = robustness.client_variants([tmp_path], BOUNDS)
    assert "FAIL, not live" in lines[1]
    assert len(problems) == 1


def test_missing_files_and_figures_fail(tmp_path):
    write_variant(tmp_path, variant_name(supply=0), post=None)
    write_variant(tmp_path, variant_name(trim=0), post="fo_khz = 58.88\n")
    write_variant(tmp_path, variant_name(controlled=0), run_log=RAMP_NOTES + "io_ua = 1.0018\n")
    write_variant(tmp_path, variant_name(start=0), post="fo_khz = nan\nq = 2.0\n")
    lines, problems = robustness.client_variants([tmp_path], BOUNDS)
    print("\n".join(lines))
    assert len(problems) == 4
    assert any(problem.endswith("no post.log") for problem in problems)
    assert any(problem.endswith("no q") for problem in problems)
    assert any(problem.endswith("no iout_ua") for problem in problems)
    assert any(problem.endswith("garbled figures") for problem in problems)
    assert sum("FAIL" in line for line in lines) == 4


def test_figures_outside_their_rows_fail(tmp_path):
    write_variant(tmp_path, variant_name(), post="fo_khz = 29.4\nq = 2.036\n")
    write_variant(tmp_path, variant_name(start=0), post="fo_khz = 58.88\nq = 4.07\n")
    _, problems = robustness.client_variants([tmp_path], BOUNDS)
    assert any("fo_khz 29.4 outside" in problem for problem in problems)
    assert any("q 4.07 outside" in problem for problem in problems)


def test_a_folder_without_client_runs_fails(tmp_path):
    lines, problems = robustness.client_variants([tmp_path / "missing"], BOUNDS)
    assert problems == [f"{tmp_path / 'missing'}: no client_variants runs"]
    assert "FAIL" in lines[1]
