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


def signoff_fsel():
    """Return the FSEL that signoff asks for, 0 when the run sets none."""
    text = os.environ.get("SIGNOFF_FSEL")
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_FSEL is not a number: {text!r}") from None
    if value not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_FSEL must be 0 or 1, got {text!r}")
    return int(value)
