# ----------------------------------------------------------------------------
# test_chop_check.py
# Test-source patches of the chop check
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import chop_check  # noqa: E402

PATCHES = [patch for records in chop_check.GROUPS.values() for patch in records.values()]


def applied(tmp_path, text):
    """The patch applied to a copy of the files it names and of the comparator."""
    names = re.findall(r"^\+\+\+ b/(\S+)", text, re.M) + [chop_check.COMP]
    for name in names:
        if (ROOT / name).is_file():
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, tmp_path / name)
    return subprocess.run(["patch", "-p1", "--quiet", "--forward"], cwd=tmp_path, input=text,
                          capture_output=True, text=True)


# ---------------------------------------------------------------- patches
@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies_to_the_working_tree(tmp_path, patch):
    text = (ROOT / patch).read_text()
    assert text.startswith("This is a test source and not part of the design.")
    run = applied(tmp_path, text)
    assert run.returncode == 0, run.stdout + run.stderr
    if (tmp_path / chop_check.COMP_TEST).exists():
        chop_check.check_comp_copy(tmp_path, patch)


def test_comp_patch_moves_comparator_a_only(tmp_path):
    run = applied(tmp_path, (ROOT / chop_check.GROUPS["comp"]["record"]).read_text())
    assert run.returncode == 0, run.stdout + run.stderr
    core = (tmp_path / "ip/fesga_core.spice").read_text()
    assert re.search(r"^xcompa .* fesga_comp_test$", core, re.M)
    assert re.search(r"^xcompb .* fesga_comp$", core, re.M)
    assert "[[cell]]" not in (tmp_path / "signoff/fesga.toml").read_text()


# ---------------------------------------------------------------- clean part
def test_clean_part_holds_the_configuration_alone(tmp_path):
    text = (ROOT / chop_check.GROUPS["comp"]["record"]).read_text()
    part = chop_check.patch_part(text, chop_check.CLEAN_PART["comp"])
    assert "fesga_core.spice" not in part
    run = applied(tmp_path, part)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "[[cell]]" not in (tmp_path / "signoff/fesga.toml").read_text()


def test_clean_part_refuses_a_file_the_patch_leaves(tmp_path):
    text = (ROOT / chop_check.GROUPS["opamp"]["record"]).read_text()
    with pytest.raises(SystemExit):
        chop_check.patch_part(text, "signoff/fesga.toml")


def test_stale_test_comparator_is_refused(tmp_path):
    run = applied(tmp_path, (ROOT / chop_check.GROUPS["comp"]["long"]).read_text())
    assert run.returncode == 0, run.stdout + run.stderr
    comp = tmp_path / chop_check.COMP
    comp.write_text(comp.read_text().replace("w=40  l=0.5", "w=48  l=0.5", 1))
    with pytest.raises(SystemExit):
        chop_check.check_comp_copy(tmp_path, "comp_test_source_long.patch")
