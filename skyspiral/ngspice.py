"""One batch ngspice run in its own folder, for every deck the project writes."""

import os
import re
import subprocess
from pathlib import Path

from skyspiral.kit import KIT

# a safeguard against a hung process, far above any deck of the project
TIMEOUT_S = 600


class NgspiceError(RuntimeError):
    """ngspice exited with an error, printed one, or did not finish."""


def run(text, folder, deck="run.sp", prefix=()):
    """Writes text to folder/deck, runs it with the kit set, and returns what ngspice printed.
    prefix goes before the command, such as ("taskset", "-c", "2").

    A non-zero exit and a printed line that begins with "error" both fail, naming the first."""
    folder = Path(folder)
    (folder / deck).write_text(text)
    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run([*prefix, "ngspice", "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice did not finish {folder / deck} within {TIMEOUT_S} s") from None
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise NgspiceError(f"ngspice failed in {folder}: {reason}")
    return result.stdout
