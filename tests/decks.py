# ==========================================================================
# decks.py   runs a small ngspice deck for the measure tests
# ==========================================================================

import os
import re
import subprocess


def simulate(folder, deck):
    """Log of one batch run of a deck, on one thread, in its own folder."""
    (folder / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return done.stdout + done.stderr


def printed(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.M)
    return float(match[1]) if match else None


def lines_of(deck, pattern):
    """The lines of a bench deck that a measure test runs on its own waveforms."""
    match = re.search(pattern, deck.read_text(), re.M | re.S)
    assert match, f"{deck.name} lost the lines of {pattern!r}"
    return match[0]
