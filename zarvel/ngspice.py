"""Kit setup shared by the benches that run ngspice themselves."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


def spiceinit():
    """Return the kit's .spiceinit, which loads the OSDI device models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise RuntimeError(f"no .spiceinit at {path}")
    return path


def environment():
    """Return the environment for an ngspice child: this kit, one thread."""
    # The shell may carry another kit's PDK, and .spiceinit loads the OSDI models from $PDK.
    return dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
