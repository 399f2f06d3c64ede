import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sram6t.toml"


def patches():
    entries = tomllib.loads(CONFIG.read_text()).get("fault", [])
    return sorted({entry["patch"] for entry in entries if "patch" in entry})


def dry_run(patch: Path, tree: Path) -> subprocess.CompletedProcess:
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    return subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=tree,
                          capture_output=True, text=True)


def test_the_configuration_names_patches():
    assert len(patches()) >= 10


@pytest.mark.parametrize("name", patches())
def test_every_fault_patch_applies_to_the_tree(name):
    path = ROOT / name
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = dry_run(path, ROOT)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_patch_that_no_longer_fits_fails(tmp_path):
    (tmp_path / "a.txt").write_text("one\ntwo\nthree\n")
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/a.txt\n+++ b/a.txt\n@@ -1,3 +1,2 @@\n one\n-zwei\n three\n")
    assert dry_run(stale, tmp_path).returncode != 0
