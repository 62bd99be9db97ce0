import sys
from pathlib import Path

# repository root, so zarvel imports without an install
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
