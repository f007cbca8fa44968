"""The kit's own technology parameters (sg13g2_tech.json) and layer table (sg13g2.lyp), read by name
as its PCells read them."""

import functools
import json
import os
import re
from pathlib import Path
from xml.etree import ElementTree

KIT = "ihp-sg13g2"
TECH_FILE = Path("libs.tech") / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
LAYER_FILE = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"

# model name of each device to its prefix among the tech parameters
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
QUANTITY = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")
SOURCE = re.compile(r"^([0-9]+)/([0-9]+)$")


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


@functools.lru_cache(maxsize=None)
def _layer_table(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"{path}: cannot read the kit's layer table ({error})") from None
    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = SOURCE.match((entry.findtext("source") or "").strip())
        if not name or match is None:
            continue
        number = (int(match.group(1)), int(match.group(2)))
        if table.setdefault(name, number) != number:
            raise KitError(f"{path}: layer {name} is both {table[name]} and {number}")
    if not table:
        raise KitError(f"{path}: no layers")
    return table


def layers():
    """The kit's layer table, "Activ.drawing" to (1, 0)."""
    return dict(_layer_table(str(kit_root() / LAYER_FILE)))


def layer(name):
    """GDS layer and datatype by the kit's name, "Activ" for its drawing purpose or "Metal1.pin"."""
    key = name if "." in name else f"{name}.drawing"
    table = layers()
    if key not in table:
        raise KitError(f"the kit has no layer {name}")
    return table[key]


# rppd, from the kit's ngspice models

RESISTOR_CORNERS = Path("libs.tech") / "ngspice" / "models" / "cornerRES.lib"
RESISTOR_MODELS = Path("libs.tech") / "ngspice" / "models" / "resistors_mod.lib"
RPPD_PARAMETERS = ("rzspec", "tc1", "xw")


def _model_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise KitError(f"{path}: cannot read the kit's models ({error})") from None


def _number(text, where):
    try:
        return float(text.strip().rstrip(";").split()[0])
    except (ValueError, IndexError):
        raise KitError(f"{where}: not a number: {text!r}") from None


@functools.lru_cache(maxsize=None)
def _rppd_sheet(path, section):
    lines, inside = _model_lines(path), False
    for line in lines:
        words = line.split()
        if words[:2] == [".LIB", section]:
            inside = True
        elif words[:1] == [".ENDL"]:
            inside = False
        elif inside and words[:2] == [".param", "rsh_rppd"]:
            return _number(line.split("=", 1)[1], f"{path} [{section}] rsh_rppd")
    raise KitError(f"{path}: no rsh_rppd in section {section}")


def rppd_sheet(corner="typ"):
    """Sheet resistance of rppd in ohm per square at a resistor corner (typ, bcs or wcs)."""
    return _rppd_sheet(str(kit_root() / RESISTOR_CORNERS), f"res_{corner}")


@functools.lru_cache(maxsize=None)
def _rppd_model(path):
    found, inside = {}, False
    for line in _model_lines(path):
        words = line.split()
        if words[:2] == [".subckt", "rppd"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and "=" in line:
            key, value = line.lstrip("+").split("=", 1)
            if key.strip() in RPPD_PARAMETERS and key.strip() not in found:
                found[key.strip()] = _number(value, f"{path} rppd {key.strip()}")
    missing = set(RPPD_PARAMETERS) - set(found)
    if missing:
        raise KitError(f"{path}: rppd lacks {', '.join(sorted(missing))}")
    return found


def rppd_resistance(w_um, l_um, corner="typ", celsius=27.0):
    """Resistance of one rppd body in ohm: the sheet over the drawn squares and the two heads,
    with the body's first-order temperature coefficient. The width grows by xw twice, once in
    the subcircuit's weff and once in the r3_cmc model."""
    model = _rppd_model(str(kit_root() / RESISTOR_MODELS))
    body = rppd_sheet(corner) * l_um / (w_um + 2 * model["xw"])
    heads = 2 * model["rzspec"] / (w_um * 1e-6)
    return body * (1 + model["tc1"] * (celsius - 27.0)) + heads
