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


# A Newton that fails leaves its last iterate behind, and ngspice's own transient fallback fails from
# there, so the power-up follows a reset. The log then holds one OP_FAILED and one OP_ABORTED line for
# each POWER_UP_MARK.
POWER_UP_MARK = "newton_failed_power_up"
OP_FAILED = "Error: The operating point could not be simulated successfully."
OP_ABORTED = "op simulation(s) aborted"


def operating_point_lines(step, length):
    """Control lines: Newton alone from the deck's nodesets, and a power-up from zero where it fails."""
    return [
        "set newton_failed",
        "optran 1 0 0 0 0 0",
        "op",
        "if length(v(avdd)) > 0",
        "  unset newton_failed",
        "end",
        "if $?newton_failed",
        f"  echo {POWER_UP_MARK}",
        "  reset",
        f"  optran 0 0 0 {step} {length} 0",
        "end",
    ]


def without_fallbacks(text):
    """The log without the failed Newton's lines of each power-up that took over; unpaired lines stay."""
    lines = text.splitlines()
    marks = sum(line.strip() == POWER_UP_MARK for line in lines)
    for message in (OP_FAILED, OP_ABORTED):
        if sum(line.strip() == message for line in lines) <= marks:
            lines = [line for line in lines if line.strip() != message]
    return "\n".join(lines) + "\n"
