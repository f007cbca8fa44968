"""The specification as signoff reads it: signoff/chaos_core.toml and the files it includes."""

from pathlib import Path

from skyspiral.files import read_toml

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff") / "chaos_core.toml"
CORNER_KEYS = ("name", "process", "vdd", "temp")


class SpecError(ValueError):
    """A configuration or limits file that cannot be read."""


def read(config=ROOT / CONFIG, root=ROOT):
    """kit, [[spec]] rows and [[corner]] tables of a configuration and its includes."""
    merged, queue, seen = {"spec": [], "corner": []}, [Path(config)], set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        data = read_toml(path, SpecError)

        # included paths are relative to the project's root, as signoff reads them
        include = data.get("include", [])
        names = [include] if isinstance(include, str) else include
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise SpecError(f"{path}: include is not a path or a list of paths")
        queue += [Path(root) / name for name in names]

        if "kit" in data:
            if merged.setdefault("kit", data["kit"]) != data["kit"]:
                raise SpecError(f"{path}: kit {data['kit']!r} differs from {merged['kit']!r}")
        for key in ("spec", "corner"):
            rows = data.get(key, [])
            if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
                raise SpecError(f"{path}: [[{key}]] is not a list of tables")
            merged[key].extend(rows)
    return merged


def corners(config=ROOT / CONFIG, root=ROOT):
    """The specification's corners by name, in the order written."""
    found = {}
    for corner in read(config, root)["corner"]:
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise SpecError(f"{config}: a [[corner]] lacks {', '.join(missing)}")
        found[corner["name"]] = corner
    if not found:
        raise SpecError(f"{config}: no [[corner]] tables")
    return found


def kit(config=ROOT / CONFIG, root=ROOT):
    name = read(config, root).get("kit")
    if not isinstance(name, str):
        raise SpecError(f"{config}: no kit")
    return name
