import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sheets_match_their_script(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "draw_schematics.py"), str(tmp_path)], check=True)
    drawn = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (ROOT / "xschem").iterdir())
    assert drawn == committed
    for name in drawn:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
