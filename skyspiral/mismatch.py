"""Random mismatch of the SG13G2 lv MOS devices and of rppd, from the kit's mismatch models at tt.

python3 -m skyspiral.mismatch [--out tables] [--jobs N] [--instances N] [--seed N]
"""

import argparse
import math
import os
import re
import shutil
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.optimize import nnls

from skyspiral import gmid, spec
from skyspiral.files import write_beside
from skyspiral.gmid import TableError
from skyspiral.kit import KitError, device_range

TABLES = gmid.TABLES
GENERATOR = "python3 -m skyspiral.mismatch"
CORNER = "tt"

# MOS grid, with the device and the sign of its terminal voltages
MOS = gmid.DEVICES
WIDTHS_UM = (1.0, 2.0, 5.0, 10.0, 20.0)
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0, 10.0)
GM_ID_PER_V = (6.0, 10.0, 14.0, 18.0, 22.0)
VDS_V = 0.3
VGS_STOP_V = 1.2
VGS_STEP_V = 0.002
SWEEP_POINTS = 61
SAVE_LINE = 100

# rppd grid
RESISTOR = "rppd"
RESISTOR_WIDTHS_UM = (0.5, 1.0, 2.0, 4.0)
RESISTOR_LENGTHS_UM = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
RESISTOR_V = 0.1

INSTANCES = 1000
SEED = 1
JOBS = 3

MOS_COLUMNS = ("w_um", "l_um", "fingers", "vgs_v", "id_a", "gm_id_per_v", "sigma_id_rel", "sigma_vgs_v",
               "instances", "seed")
RESISTOR_COLUMNS = ("w_um", "l_um", "r_ohm", "sigma_r_rel", "instances", "seed")

MODELS = "libs.tech/ngspice/models/"
MOS_FILES = gmid.MODEL_FILES + (MODELS + "sg13g2_moslv_mismatch.lib", MODELS + "sg13g2_moslv_mod_mismatch.lib")
RESISTOR_FILES = (MODELS + "cornerRES.lib", MODELS + "resistors_mod_mismatch.lib",
                  "libs.tech/ngspice/osdi/r3_cmc.osdi")

# coefficients of the laws with their unit, and the kit parameter each one stands for
MOS_TERMS = (("a_vt", "v_um", "delvto_mm"), ("a_u", "um", "factuo_mm"), ("s_w", "um", "dw_mm"),
             ("s_l", "um", "dl_mm"))
RESISTOR_TERMS = (("a_r", "um", "smm_rsh"), ("s_w", "um1.5", "smm_w"), ("s_l", "um1.5", "smm_l"))


# kit

def kit_parameters(device, kit=None):
    """The kit's one-sigma local variation of a device, by the names its model files use.

    MOS: delvto_mm in V um, factuo_mm in um, dw_mm and dl_mm in um. rppd: smm_rsh in um
    (a relative sigma of 1 over 1 um^2), smm_w and smm_l in um^1.5.
    """
    if device in MOS:
        text = gmid.kit_file(kit, MOS_FILES[-2]).read_text(errors="replace")
        prefix = "sg13g2_lv_" + device.rsplit("_", 1)[1]
        found = {}
        for _, _, name in MOS_TERMS:
            match = re.search(rf"^\.param\s+{prefix}_{name}\s*=\s*(\S+)", text, re.MULTILINE)
            if match is None:
                raise TableError(f"{MOS_FILES[-2]} has no {prefix}_{name}")
            found[name] = float(match.group(1))
        found["dw_mm"] *= 1e6
        found["dl_mm"] *= 1e6
        return found
    if device == RESISTOR:
        text = gmid.kit_file(kit, RESISTOR_FILES[1]).read_text(errors="replace")
        section = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if section is None:
            raise TableError(f"{RESISTOR_FILES[1]} has no subcircuit rppd")
        found = {}
        for _, _, name in RESISTOR_TERMS:
            match = re.search(rf"^\+\s*{name}\s*=\s*([^\s;]+)", section.group(1), re.MULTILINE)
            if match is None:
                raise TableError(f"rppd in {RESISTOR_FILES[1]} has no {name}")
            found[name] = float(match.group(1))

        # smm_rsh is given in percent
        found["smm_rsh"] /= 100
        return found
    raise TableError(f"unknown device {device!r}, the mismatch tables hold {', '.join([*MOS, RESISTOR])}")


def typical():
    found = gmid.corners()
    if CORNER not in found:
        raise TableError(f"the specification has no corner {CORNER}")
    return found[CORNER]


def check_sizes():
    for device in MOS:
        valid = device_range(device)
        outside = [length for length in LENGTHS_UM if not valid["l"][0] <= length <= valid["l"][1]]
        if outside or min(WIDTHS_UM) < valid["w"][0]:
            raise TableError(f"L {outside} um or W {min(WIDTHS_UM)} um lies outside the kit's range "
                             f"of {device} {valid}")
    valid = device_range(RESISTOR)
    for sizes, key in ((RESISTOR_WIDTHS_UM, "w"), (RESISTOR_LENGTHS_UM, "l")):
        if not valid[key][0] <= min(sizes) <= max(sizes) <= valid[key][1]:
            raise TableError(f"rppd {key} {sizes} um lies outside the kit's range {valid[key]}")


def fingers(device, width_um):
    """Fingers that keep each finger within the kit's largest width."""
    return math.ceil(width_um / device_range(device)["w"][1] - 1e-9)


# nominal sweep

def sweep_deck(device, process, temp, width_um, length_um):
    sign = MOS[device]
    instance = f"@n.x0.n{device}"
    lines = [f"* nominal sweep of {device}, W = {width_um:g} um, L = {length_um:g} um",
             f".lib cornerMOSlv.lib mos_{process}_mismatch",
             f".temp {temp}",
             ".option reltol=1e-6 vntol=1e-9",
             f"vd d 0 {sign * VDS_V:g}",
             "vg g 0 0",
             f"x0 d g 0 0 {device} w={width_um:g}u l={length_um:g}u ng={fingers(device, width_um)} mm_ok=0",
             ".control",
             "set num_threads=1",
             f"save {instance}[ids]"]
    for step in (0, *gmid.DIFFERENCE_STEPS):
        gate = step * gmid.DIFFERENCE_V
        lines += [f"dc vg {sign * gate:.6g} {sign * (VGS_STOP_V + gate):.6g} {sign * VGS_STEP_V:g}",
                  f"write g{step:+d}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def nominal(device, process, temp, width_um, length_um, folder):
    """VGS grid, ID and gm/ID of the nominal device (mm_ok=0) at VDS_V."""
    gmid.simulate(sweep_deck(device, process, temp, width_um, length_um), folder)
    points = round(VGS_STOP_V / VGS_STEP_V) + 1
    instance = f"@n.x0.n{device}[ids]"
    currents = {step: read_raw(folder / f"g{step:+d}.raw", [instance], points)[instance]
                for step in (0, *gmid.DIFFERENCE_STEPS)}
    gate = VGS_STEP_V * np.arange(points)
    current = currents[0]
    gm = gmid.derivative(currents)
    if not (np.all(current > 0) and np.all(gm > 0)):
        raise TableError(f"{folder}: the nominal ids or gm of {device} is not positive at every VGS")
    return gate, current, gm / current


def bias(gate, current, gm_id, target):
    """VGS, ID and gm/ID where gm/ID falls through target above its greatest value."""
    peak = int(np.argmax(gm_id))
    falling = gm_id[peak:]
    if np.any(np.diff(falling) >= 0):
        raise TableError("gm/ID does not fall steadily with VGS above its peak")
    if not falling[-1] <= target <= falling[0]:
        raise TableError(f"gm/ID {target:g} /V lies outside {falling[-1]:.3g} to {falling[0]:.3g} /V "
                         f"of the nominal sweep")
    vgs = float(np.interp(target, falling[::-1], gate[peak:][::-1]))
    log_current = float(np.interp(vgs, gate, np.log(current)))
    return vgs, math.exp(log_current), float(np.interp(vgs, gate, gm_id))


# mismatch runs

def read_raw(path, names, points):
    """Named traces of a binary ngspice raw file, each of the given length; a cut or garbled file fails.

    spicelib is not used here, because it takes about 70 s and 13 GB for a file of 7000 traces.
    """
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path}")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise TableError(f"{path} has no binary section")
    lines = head.decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        variables, count = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path} has no count of variables or points in its header") from None
    if fields.get("Flags", "").split() != ["real"]:
        raise TableError(f"{path} holds {fields.get('Flags', 'no flags').strip()} data, not real")
    listed = [line.split("\t") for line in lines[lines.index("Variables:") + 1:]] if "Variables:" in lines else []
    numbered = all(len(entry) == 4 and entry[1] == str(number) for number, entry in enumerate(listed))
    if len(listed) != variables or not numbered:
        raise TableError(f"{path} does not list {variables} variables")
    if len(body) != 8 * variables * count:
        raise TableError(f"{path} holds {len(body)} bytes of values, not {8 * variables * count}, so it was cut")
    values = np.frombuffer(body, dtype="<f8").reshape(count, variables)
    traces = {re.sub(r"^[iv]\((.*)\)$", r"\1", entry[2]): values[:, number] for number, entry in enumerate(listed)}

    missing = [name for name in names if name not in traces]
    if missing:
        raise TableError(f"{path} lacks {len(missing)} of {len(names)} traces, first {missing[0]}")
    if count != points:
        raise TableError(f"{path} has {count} points, not {points}")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path} holds a value that is not finite")
    return traces


def span(device, width_um, length_um, gm_id):
    """Half span (V) of the VGS sweep about a level, six times the kit's sigma of VGS."""
    own = kit_parameters(device)
    area = width_um * length_um
    variance = (own["delvto_mm"]**2 + (own["factuo_mm"] / gm_id)**2) / area
    variance += ((own["dw_mm"] / width_um)**2 + (own["dl_mm"] / length_um)**2) / gm_id**2
    return 6 * math.sqrt(variance)


def mos_deck(device, process, temp, width_um, length_um, levels, instances, seed):
    """Instances at common gate and drain, instance 0 nominal (mm_ok=0), and a VGS sweep about each level."""
    sign = MOS[device]
    size = f"w={width_um:g}u l={length_um:g}u ng={fingers(device, width_um)}"
    lines = [f"* mismatch of {device}, W = {width_um:g} um, L = {length_um:g} um, "
             f"{instances} instances, seed {seed}",
             f".lib cornerMOSlv.lib mos_{process}_mismatch",
             f".temp {temp}",
             f".option seed={seed}",

             # default tolerances, because with reltol=1e-6 nearly every sweep point needs gmin
             # and source stepping, and ids of a device between sources does not depend on them
             f"vd d 0 {sign * VDS_V:g}",
             "vg g 0 0"]
    lines += [f"x{index} d g 0 0 {device} {size}" + (" mm_ok=0" if index == 0 else "")
              for index in range(instances + 1)]
    lines += [".control", "set num_threads=1"]

    # ngspice refuses a save of a thousand names (save: too many args) and then saves
    # every node instead, so the names go a hundred to a line
    names = [f"@n.x{index}.n{device}[ids]" for index in range(instances + 1)]
    lines += ["save " + " ".join(names[first:first + SAVE_LINE]) for first in range(0, len(names), SAVE_LINE)]
    for level, (start, step) in enumerate(levels):
        stop = start + (SWEEP_POINTS - 0.5) * step
        lines += [f"dc vg {sign * start:.9g} {sign * stop:.9g} {sign * step:.9g}", f"write level{level}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def resistor_deck(res, temp, width_um, length_um, instances, seed):
    lines = [f"* mismatch of rppd, W = {width_um:g} um, L = {length_um:g} um, {instances} instances, seed {seed}",
             f".lib cornerRES.lib res_{res}_mismatch",
             f".temp {temp}",
             f".option seed={seed}",
             ".option reltol=1e-6 vntol=1e-9"]
    for index in range(instances + 1):
        lines += [f"x{index} p{index} 0 0 rppd w={width_um:g}u l={length_um:g}u" + (" mm_ok=0" if index == 0 else ""),
                  f"v{index} p{index} 0 {RESISTOR_V:g}"]
    lines += [".control", "set num_threads=1", "op", "write rppd.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def spread(values):
    """Relative sigma of instances 1 and up against the nominal instance 0."""
    return float(np.std(values[1:], ddof=1) / values[0])


def forced(gate, currents, target):
    """VGS at which each instance carries target, from log ID interpolated along the sweep."""
    logs = np.log(currents)
    if np.any(np.diff(logs, axis=1) <= 0):
        raise TableError("an instance's current does not rise along the VGS sweep")
    outside = np.flatnonzero((logs[:, 0] > math.log(target)) | (logs[:, -1] < math.log(target)))
    if len(outside):
        raise TableError(f"instance {outside[0]} does not reach {target:.4g} A within "
                         f"{gate[0]:.4f} to {gate[-1]:.4f} V")
    return np.array([np.interp(math.log(target), row, gate) for row in logs])


def measure_mos(device, width_um, length_um, instances, seed, folder):
    corner = typical()
    process, temp = corner["process"], corner["temp"]
    gmid.prepare(folder)
    gate, current, gm_id = nominal(device, process, temp, width_um, length_um, folder)
    points = [bias(gate, current, gm_id, target) for target in GM_ID_PER_V]

    # each sweep puts the level's VGS on its middle point
    middle = SWEEP_POINTS // 2
    levels = []
    for vgs, _, ratio in points:
        step = span(device, width_um, length_um, ratio) / middle
        levels.append((vgs - middle * step, step))
    gmid.simulate(mos_deck(device, process, temp, width_um, length_um, levels, instances, seed), folder)

    sign = MOS[device]
    names = [f"@n.x{index}.n{device}[ids]" for index in range(instances + 1)]
    rows = []
    for level, ((vgs, drain, ratio), (start, step)) in enumerate(zip(points, levels)):
        raw = folder / f"level{level}.raw"
        traces = read_raw(raw, ["v-sweep", *names], SWEEP_POINTS)
        sweep = start + step * np.arange(SWEEP_POINTS)
        if not np.allclose(sign * traces["v-sweep"], sweep, rtol=0, atol=1e-9):
            raise TableError(f"{raw} is not swept over the VGS grid of level {level}")
        currents = np.array([traces[name] for name in names])
        if not np.all(currents > 0):
            raise TableError(f"{raw}: a current of {device} is not positive")

        # the nominal instance must carry the current the sweep predicts at this VGS
        ids = currents[:, middle]
        if abs(ids[0] / drain - 1) > 1e-3:
            raise TableError(f"{raw}: nominal ids {ids[0]:.6g} A at VGS {vgs:.4f} V, the sweep gives {drain:.6g} A")
        shift = forced(sweep, currents[1:], ids[0]) - vgs
        rows.append({"w_um": width_um, "l_um": length_um, "fingers": fingers(device, width_um),
                     "vgs_v": vgs, "id_a": ids[0], "gm_id_per_v": ratio, "sigma_id_rel": spread(ids),
                     "sigma_vgs_v": float(np.std(shift, ddof=1)), "instances": instances, "seed": seed})
    return pd.DataFrame(rows, columns=list(MOS_COLUMNS))


def measure_resistor(width_um, length_um, instances, seed, folder):
    corner = typical()
    gmid.prepare(folder)
    deck = resistor_deck(corner.get("res", "typ"), corner["temp"], width_um, length_um, instances, seed)
    gmid.simulate(deck, folder)
    names = [f"v{index}" for index in range(instances + 1)]
    traces = read_raw(folder / "rppd.raw", names, 1)

    # the source's current flows into its positive node, so the resistor's current is its negative
    resistances = np.array([-RESISTOR_V / traces[name][0] for name in names])
    if not np.all(resistances > 0):
        raise TableError(f"{folder}: a resistance of rppd is not positive")
    return pd.DataFrame([{"w_um": width_um, "l_um": length_um, "r_ohm": resistances[0],
                          "sigma_r_rel": spread(resistances), "instances": instances, "seed": seed}],
                        columns=list(RESISTOR_COLUMNS))


# laws

def mos_basis(width, length, gm_id):
    """Variance of sigma_id_rel per unit of each squared coefficient of MOS_TERMS."""
    area = width * length
    return np.column_stack([gm_id**2 / area, 1 / area, 1 / width**2, 1 / length**2])


def resistor_basis(width, length):
    area = width * length
    return np.column_stack([1 / area, 1 / (width * area), 1 / (length * area)])


def fit(basis, sigma):
    """Non-negative coefficients whose squares weight the basis, fitted on relative variance."""
    weighted = basis / (sigma**2)[:, None]
    squares, _ = nnls(weighted, np.ones(len(sigma)))
    law = np.sqrt(basis @ squares)
    return np.sqrt(squares), law / sigma - 1


def contacts(frame):
    """Slope (ohm) and intercept (ohm um) of R W against L, the body and the two heads of rppd."""
    slope, intercept = np.polyfit(frame["l_um"], frame["r_ohm"] * frame["w_um"], 1)
    return float(slope), float(intercept)


def body_share(length, slope, intercept):
    """Share of R in the body, the only part the mismatch model varies."""
    body = slope * np.asarray(length, dtype=float)
    return body / (body + intercept)


def mos_fit(frame):
    width, length, gm_id = (frame[key].to_numpy() for key in ("w_um", "l_um", "gm_id_per_v"))
    basis = mos_basis(width, length, gm_id)
    current = fit(basis, frame["sigma_id_rel"].to_numpy())
    vgs = fit(basis / (gm_id**2)[:, None], frame["sigma_vgs_v"].to_numpy())
    return {"current": current, "vgs": vgs}


def resistor_fit(frame):
    width, length = frame["w_um"].to_numpy(), frame["l_um"].to_numpy()
    slope, intercept = contacts(frame)
    share = body_share(length, slope, intercept)
    coefficients, residual = fit(resistor_basis(width, length) * (share**2)[:, None],
                                 frame["sigma_r_rel"].to_numpy())
    return {"r": (coefficients, residual)}, slope, intercept


# table files

def fit_lines(fits, terms, device, kit):
    own = kit_parameters(device, kit)
    lines = []
    for name, (coefficients, residual) in fits.items():
        lines += [f"# {name}_{term}_{unit}: {value:.4g}" for (term, unit, _), value in zip(terms, coefficients)]
        lines += [f"# {name}_residual_rms: {math.sqrt(np.mean(residual**2)):.3g}",
                  f"# {name}_residual_max: {np.max(np.abs(residual)):.3g}"]
    lines += [f"# kit_{parameter}_{unit}: {own[parameter]:.4g}" for _, unit, parameter in terms]
    return lines


def header(device, version, kit, frame, instances, seed, extra):
    corner = typical()
    section = (f"mos_{corner['process']}_mismatch" if device in MOS
               else f"res_{corner.get('res', 'typ')}_mismatch")
    lines = [f"# generated by {GENERATOR} from {kit}, {version}; do not edit",
             f"# kit: {kit}",
             f"# device: {device}",
             f"# corner: {CORNER}",
             f"# section: {section}",
             f"# temp_c: {corner['temp']:g}",
             f"# instances: {instances}",
             f"# first_seed: {seed}",
             f"# rows: {len(frame)}"]
    return "\n".join(lines + extra) + "\n"


def write_mos(path, device, version, kit, frame, instances, seed):
    frame = frame.sort_values(["w_um", "l_um", "gm_id_per_v"])
    extra = [f"# vds_v: {VDS_V:g}"]
    if MOS[device] < 0:
        extra.append("# polarity: source-referred magnitudes, vgs_v is VSG, id_a flows from source to drain")
    extra += fit_lines(mos_fit(frame), MOS_TERMS, device, kit)
    head = header(device, version, kit, frame, instances, seed, extra)
    write_beside(path, gmid.table_text(head, MOS_COLUMNS, frame))


def write_resistor(path, version, kit, frame, instances, seed):
    frame = frame.sort_values(["w_um", "l_um"])
    fits, slope, intercept = resistor_fit(frame)
    extra = [f"# voltage_v: {RESISTOR_V:g}",
             f"# body_ohm: {slope:.5g}",
             f"# heads_ohm_um: {intercept:.4g}"] + fit_lines(fits, RESISTOR_TERMS, RESISTOR, kit)
    head = header(RESISTOR, version, kit, frame, instances, seed, extra)
    write_beside(path, gmid.table_text(head, RESISTOR_COLUMNS, frame))


def runs():
    """Every deck of a full sweep in a fixed order, which also fixes each deck's seed."""
    found = [(device, width, length) for device in MOS for width in WIDTHS_UM for length in LENGTHS_UM]
    return found + [(RESISTOR, width, length) for width in RESISTOR_WIDTHS_UM for length in RESISTOR_LENGTHS_UM]


def measure(device, width_um, length_um, instances, seed, folder):
    if device == RESISTOR:
        return measure_resistor(width_um, length_um, instances, seed, folder)
    return measure_mos(device, width_um, length_um, instances, seed, folder)


def write_tables(out, jobs, instances=INSTANCES, seed=SEED, kit=None):
    kit = kit or spec.kit()
    gmid.kit_folder(kit)
    check_sizes()
    for device in [*MOS, RESISTOR]:
        kit_parameters(device, kit)
    process = typical()["process"]
    gmid.check_sections(kit, {f"{process}_mismatch"})
    section = f"res_{typical().get('res', 'typ')}_mismatch"
    text = gmid.kit_file(kit, RESISTOR_FILES[0]).read_text(errors="replace")
    sections = re.findall(r"^\.lib\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if section.lower() not in {name.lower() for name in sections}:
        raise TableError(f"cornerRES.lib has no section {section}")
    versions = {"mos": gmid.kit_version(kit, MOS_FILES), "res": gmid.kit_version(kit, RESISTOR_FILES)}

    out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="mismatch-"))
    planned = runs()
    results = gmid.run_all({(device, width, length): (measure, device, width, length, instances, seed + index,
                                                     work / f"{device}_w{width:g}_l{length:g}")
                            for index, (device, width, length) in enumerate(planned)}, jobs, "mismatch")

    written = []
    for device in [*MOS, RESISTOR]:
        frame = pd.concat([results[key] for key in planned if key[0] == device], ignore_index=True)
        path = table_path(device, out)
        if device == RESISTOR:
            write_resistor(path, versions["res"], kit, frame, instances, seed)
        else:
            write_mos(path, device, versions["mos"], kit, frame, instances, seed)
        written.append(path)
    shutil.rmtree(work)
    return written


# loading and the sizer's figures

def table_path(device, folder=TABLES):
    return Path(folder) / f"mismatch_{device}.csv"


def load(device, folder=TABLES, kit=None):
    expected = spec.kit()
    kit = kit or expected
    if kit != expected:
        raise TableError(f"kit {kit!r} has no mismatch tables, only {expected} has")
    if device not in MOS and device != RESISTOR:
        raise TableError(f"unknown device {device!r}, the mismatch tables hold {', '.join([*MOS, RESISTOR])}")
    columns = MOS_COLUMNS if device in MOS else RESISTOR_COLUMNS
    frame = gmid.read_table(table_path(device, folder), columns,
                            {"kit": kit, "device": device, "corner": CORNER}, GENERATOR)
    terms = MOS_TERMS if device in MOS else RESISTOR_TERMS
    names = ("current", "vgs") if device in MOS else ("r",)
    keys = [f"{name}_{term}_{unit}" for name in names for term, unit, _ in terms]
    if device == RESISTOR:
        keys += ["body_ohm", "heads_ohm_um"]
    law = {}
    for key in keys:
        try:
            law[key] = float(frame.attrs.get(key, ""))
        except ValueError:
            raise TableError(f"table {frame.attrs['path']} has no number for {key}") from None
    frame.attrs["law"] = law
    return frame


def within(frame, column, value, label, unit):
    lowest, highest = frame[column].min(), frame[column].max()
    if not lowest * (1 - 1e-9) <= value <= highest * (1 + 1e-9):
        raise TableError(f"{label} = {value:g} {unit} lies outside the tabled {lowest:.3g} to {highest:.3g} {unit} "
                         f"of {frame.attrs['device']}")


def one_device(device, width_um, length_um, gm_id, name, folder):
    frame = load(device, folder)
    within(frame, "w_um", width_um, "W", "um")
    within(frame, "l_um", length_um, "L", "um")
    within(frame, "gm_id_per_v", gm_id, "gm/ID", "/V")
    squares = np.array([frame.attrs["law"][f"{name}_{term}_{unit}"] for term, unit, _ in MOS_TERMS]) ** 2
    return math.sqrt(float(mos_basis(np.array([width_um]), np.array([length_um]), np.array([gm_id]))[0] @ squares))


def current_sigma(device, width_um, length_um, gm_id, folder=TABLES):
    """sigma(delta ID / ID) of a matched pair at one VGS, from the law fitted to the table."""
    return math.sqrt(2) * one_device(device, width_um, length_um, gm_id, "current", folder)


def vgs_sigma(device, width_um, length_um, gm_id, folder=TABLES):
    """sigma(delta VGS) in V of a matched pair at one current, from the law fitted to the table."""
    return math.sqrt(2) * one_device(device, width_um, length_um, gm_id, "vgs", folder) / gm_id


def resistor_sigma(width_um, length_um, folder=TABLES):
    """sigma(delta R / R) of a matched pair of rppd, from the law fitted to the table."""
    frame = load(RESISTOR, folder)
    within(frame, "w_um", width_um, "W", "um")
    within(frame, "l_um", length_um, "L", "um")
    law = frame.attrs["law"]
    squares = np.array([law[f"r_{term}_{unit}"] for term, unit, _ in RESISTOR_TERMS]) ** 2
    width, length = np.array([width_um]), np.array([length_um])
    share = body_share(length, law["body_ohm"], law["heads_ohm_um"])[0]
    return math.sqrt(2) * share * math.sqrt(float(resistor_basis(width, length)[0] @ squares))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(TABLES), help="folder of the tables (default: tables)")
    parser.add_argument("--jobs", type=int, default=min(JOBS, len(os.sched_getaffinity(0))),
                        help=f"ngspice runs at once (default: {JOBS})")
    parser.add_argument("--instances", type=int, default=INSTANCES,
                        help=f"mismatch instances of each size (default: {INSTANCES})")
    parser.add_argument("--seed", type=int, default=SEED,
                        help=f"seed of the first deck, the others count up from it (default: {SEED})")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.instances < 2:
        parser.error("--instances must be at least 2")
    if arguments.seed < 1:
        parser.error("--seed must be at least 1")

    start = time.monotonic()
    try:
        written = write_tables(Path(arguments.out), arguments.jobs, arguments.instances, arguments.seed)
    except (TableError, KitError) as error:
        raise SystemExit(f"mismatch: {error}") from None
    print(f"wrote {len(written)} tables to {arguments.out} in {time.monotonic() - start:.1f} s, "
          f"--jobs {arguments.jobs}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
