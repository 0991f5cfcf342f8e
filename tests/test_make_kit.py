import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *arguments],
                          capture_output=True, text=True, env=environment, timeout=120)


def test_wrong_kit_root_stops_before_any_tool(tmp_path):
    for target in ("sim", "all"):
        result = make(target, f"PDK_ROOT={tmp_path / 'nokit'}")
        assert result.returncode != 0
        assert "nokit holds no ihp-sg13g2 kit" in result.stdout + result.stderr
        assert "magic" not in (result.stdout + result.stderr).lower()


def test_empty_kit_root_is_named():
    result = make("kit", "PDK_ROOT=")
    assert result.returncode != 0 and "PDK_ROOT is not set" in result.stdout + result.stderr


def test_installed_kit_passes():
    result = make("kit")
    assert result.returncode == 0, result.stdout + result.stderr
