import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
if not os.environ.get("HOME") or not Path(os.environ["HOME"]).is_dir():
    raise RuntimeError("HOME must name an existing folder (Magic and xschem crash otherwise)")
