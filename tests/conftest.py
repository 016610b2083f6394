import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
if not os.environ.get("HOME") or not Path(os.environ["HOME"]).is_dir():
    raise RuntimeError("HOME must name an existing folder (Magic and xschem crash otherwise)")


def apply_planted_patch(tree, patch) -> None:
    """Apply one planted-fault patch (-p1) to a copy of the project's files rooted at `tree`. The patch must
    say in its first line that it is a deliberate test bug, and must apply cleanly."""
    import subprocess
    patch = Path(patch)
    assert patch.read_text().startswith("DELIBERATE TEST BUG"), f"{patch.name} is not marked as a planted bug"
    with open(patch) as f:
        p = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch"],
                           cwd=tree, stdin=f, capture_output=True, text=True)
    assert p.returncode == 0, f"patch {patch.name} did not apply: {p.stdout}{p.stderr}"


def patched_rtl(tmp_path, patch) -> Path:
    """A copy of rtl/ with one planted patch applied; returns the copy's rtl folder."""
    import shutil
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    apply_planted_patch(copy, patch)
    return copy / "rtl"
