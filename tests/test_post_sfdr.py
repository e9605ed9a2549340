import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import post_sfdr  # noqa: E402


def record(folder, open_gate=None, count=128):
    index = np.arange(count)
    held = 0.6 * np.sin(2 * np.pi * 3 * index / count) + 1e-4 * np.sin(2 * np.pi * 9 * index / count)
    lines = [f"sample {n} {value:.9e}" for n, value in zip(index, held)]
    if open_gate is not None:
        lines.append(f"open_gate_v = {open_gate}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def run(folder, *extra):
    return subprocess.run([sys.executable, str(ROOT / "bench/post_sfdr.py"), "--bin", "3",
                           "--count", "128", *extra], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_open_gate_reads_one_value():
    assert post_sfdr.open_gate_v("x = 1\nopen_gate_v = -0.46\n") == pytest.approx(-0.46)
    assert post_sfdr.open_gate_v("open_gate_v = 0.31") == pytest.approx(0.31)


@pytest.mark.parametrize("text", ["", "open_gate_v = abc", "open_gate_v = nan",
                                  "open_gate_v = 0.1\nopen_gate_v = 0.2"])
def test_open_gate_refuses_missing_or_garbled(text):
    with pytest.raises(ValueError):
        post_sfdr.open_gate_v(text)


def test_closed_gate_passes(tmp_path):
    record(tmp_path, open_gate=-0.46)
    result = run(tmp_path, "--open-limit", "0.3")
    assert result.returncode == 0, result.stderr
    sfdr = float(result.stdout.split("=")[1])
    assert sfdr == pytest.approx(20 * np.log10(0.6 / 1e-4), abs=0.1)


def test_conducting_gate_fails(tmp_path):
    record(tmp_path, open_gate=0.55)
    result = run(tmp_path, "--open-limit", "0.3")
    assert result.returncode != 0
    assert "top gate" in result.stderr


def test_missing_open_gate_fails_only_when_asked(tmp_path):
    record(tmp_path)
    assert run(tmp_path, "--open-limit", "0.3").returncode != 0
    assert run(tmp_path).returncode == 0
