"""Logic bench parsing and tool checks"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_clean_bench_counts_zero():
    assert logic.parse_failures("tb_trim: reset test\nfailures = 0\n") == 0


def test_failures_counted():
    text = "FAIL: trim is 100 after reset, not 000\nFAIL: wrote 001, trim is 010\nfailures = 2\n"
    assert logic.parse_failures(text) == 2


@pytest.mark.parametrize("text", ["", "tb_trim: reset test\n", "failures = two\n", "failures = -1\n",
                                  "failures = 0\nfailures = 0\n", "FAIL: trim is 1x0 in reset\nfailures = 0\n",
                                  "failures = 3\n"])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_failures(text)


def test_missing_icarus_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing tool: iverilog" in result.stderr
    assert "failures =" not in result.stdout
