import os
from pathlib import Path


def write_beside(target, text):
    """Writes text to target through a file in the same folder, renamed once complete,
    so that a failed or interrupted run never leaves a cut or empty file."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f".{target.name}.partial")
    try:
        partial.write_text(text)
        os.replace(partial, target)
    finally:
        partial.unlink(missing_ok=True)
