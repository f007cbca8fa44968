import os
import tomllib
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


def read_toml(path, error):
    """The tables of a TOML file, or error (an exception class) naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not a TOML file ({problem})") from None
