import argparse
import os
import sys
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


def write_command(prog, make_text, errors, argv=None):
    """The command line of a generated file: -o names it, make_text() gives its text, and one of
    errors ends the run with one line on stderr, exit 1 and no file."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = make_text()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_beside(arguments.output, text)
    return 0
