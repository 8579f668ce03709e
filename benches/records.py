"""What the committed records share."""

import subprocess

from benches.sikpa_tb import ROOT


def commit():
    """The commit of the working tree, with -dirty where it holds changes, or 'unknown'."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "unknown"
