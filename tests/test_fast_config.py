import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAST = ROOT / "signoff" / "fast.toml"
MAIN = ROOT / "signoff" / "aglet.toml"


def load(path):
    return tomllib.loads(path.read_text())


def validate(path):
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    return subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)


def test_fast_config_validates():
    done = validate(FAST)
    assert done.returncode == 0, done.stdout + done.stderr


def test_garbled_copy_is_refused(tmp_path):
    copy = tmp_path / "fast.toml"
    copy.write_text(FAST.read_text().replace('process = "ff"', 'process = "ff"\ncorner_speed = "fast"'))
    done = validate(copy)
    assert done.returncode != 0, done.stdout + done.stderr


def test_fast_corner_is_ff_at_1v95():
    corners = {corner["name"]: corner for corner in load(FAST)["corner"]}
    assert corners == {"ff_100C_1v95": {"name": "ff_100C_1v95", "process": "ff", "vdd": 1.95, "temp": 100}}


def test_ci_configuration_keeps_tt_and_ss_only():
    assert [corner["name"] for corner in load(MAIN)["corner"]] == ["tt_025C_1v80", "ss_100C_1v60"]


def test_same_cells_and_retention_bench_as_the_ci_configuration():
    fast, main = load(FAST), load(MAIN)
    assert fast["include"] == main["include"]
    assert fast["library"] == main["library"]
    retention = [bench for bench in main["bench"] if bench["name"] == "retention_tspcff_1"]
    assert fast["bench"] == retention
