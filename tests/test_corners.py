import subprocess
from pathlib import Path

from sscg import corners

ROOT = Path(__file__).resolve().parent.parent


def test_corners_come_from_the_limits():
    assert corners.corner_names() == ["tt", "slow", "fast"]


def test_unknown_corner_names_the_valid_ones(capsys):
    assert corners.main(["corners", "nocorner"]) == 2
    assert "valid corners: tt slow fast" in capsys.readouterr().err


def test_missing_corner_fails(capsys):
    assert corners.main(["corners"]) == 2
    assert "valid corners" in capsys.readouterr().err


def test_make_loop_refuses_an_unknown_corner():
    result = subprocess.run(["make", "-s", "loop", "CORNER=nocorner"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown corner 'nocorner'; valid corners: tt slow fast" in result.stderr
