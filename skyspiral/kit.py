"""The kit's own technology parameters (sg13g2_tech.json), read by name as its PCells read them."""

import functools
import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
TECH_FILE = Path("libs.tech") / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"

# model name of each device to its prefix among the tech parameters
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
QUANTITY = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class KitError(RuntimeError):
    """The kit or one of its parameters cannot be found or read."""


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise KitError(f"{root}: no such folder")
    return root


@functools.lru_cache(maxsize=None)
def _tech_params(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{path}: cannot read the kit's tech parameters ({error})") from None
    params = data.get("techParams")
    if not isinstance(params, dict):
        raise KitError(f"{path}: no techParams")
    return params


def tech_params():
    return _tech_params(str(kit_root() / TECH_FILE))


def quantity(text):
    """A SPICE quantity of the tech file ("0.15u", "1m", 0.18) in SI units."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = QUANTITY.match(str(text).strip())
    if match is None:
        raise KitError(f"not a quantity: {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def rule(name):
    """A drawing rule in um by the kit's own name, "Cnt.b" or "Cnt_b"."""
    key = name.replace(".", "_")
    params = tech_params()
    if key not in params:
        raise KitError(f"the kit has no rule {name}")
    return quantity(params[key])


def device_range(model):
    """Smallest and largest drawn width and length of a device, in um."""
    if model not in DEVICES:
        raise KitError(f"no size range known for {model}")
    prefix, params = DEVICES[model], tech_params()
    limits = {}
    for size in ("W", "L"):
        keys = [f"{prefix}_min{size}", f"{prefix}_max{size}"]
        missing = [key for key in keys if key not in params]
        if missing:
            raise KitError(f"the kit has no {' '.join(missing)}")
        limits[size.lower()] = tuple(1e6 * quantity(params[key]) for key in keys)
    return limits
