"""gm/ID, gm/gds and ID/W tables of the SG13G2 low-voltage MOS devices at the sign-off corners.

python3 -m skyspiral.gmid [--out tables] [--jobs N]
"""

import argparse
import hashlib
import math
import os
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np
import pandas as pd
from spicelib import RawRead
from tqdm import tqdm

from skyspiral import spec
from skyspiral.files import write_beside
from skyspiral.ngspice import NgspiceError, run as run_ngspice
from skyspiral.kit import KitError, device_range, kit_root

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tables"
GENERATOR = "python3 -m skyspiral.gmid"

# device and the sign of its terminal voltages
DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
LENGTHS_UM = (0.13, 0.26, 0.5, 1.0, 2.0, 4.0, 8.0, 10.0)
WIDTH_UM = 5.0
VDS_V = (0.2, 0.6)
VGS_STOP_V = 1.2
VGS_STEP_V = 0.02
POINTS = round(VGS_STOP_V / VGS_STEP_V) + 1

COLUMNS = ("length_um", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "gm_id_per_v", "gm_gds",
           "id_w_a_per_um", "vth_v", "vdsat_v")
OPERATING = ("ids", "ide", "vth", "vdss")
DIFFERENCE_V = 1e-3
DIFFERENCE_STEPS = (-2, -1, 1, 2)

# files that fix the lv MOS models, hashed into the version line
MODEL_FILES = ("libs.tech/ngspice/models/cornerMOSlv.lib",
               "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
               "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
               "libs.tech/ngspice/osdi/psp103.osdi")


class TableError(RuntimeError):
    pass


# specification and kit

def corners():
    try:
        return spec.corners()
    except spec.SpecError as error:
        raise TableError(str(error)) from None


def kit_folder(kit=None):
    try:
        expected = spec.kit()
        if (kit or expected) != expected:
            raise TableError(f"kit {kit!r} is not the kit of the specification ({expected})")
        return kit_root()
    except (spec.SpecError, KitError) as error:
        raise TableError(str(error)) from None


def kit_file(kit, name):
    path = kit_folder(kit) / name
    if not path.is_file():
        raise TableError(f"kit file {path} is missing")
    return path


def kit_version(kit=None, files=MODEL_FILES):
    changelog = kit_file(kit, "CHANGELOG.md").read_text()
    release = re.search(r"^## (\[.+?\].*)$", changelog, re.MULTILINE)
    corner_lib = kit_file(kit, MODEL_FILES[0]).read_text(errors="replace")
    model = re.search(r"^\*\s*Model:\s*(.+?)\s*\*?\s*$", corner_lib, re.MULTILINE)
    revision = re.search(r"^\*\s*Revision:\s*(\S+)", corner_lib, re.MULTILINE)
    if not (release and model and revision):
        raise TableError("the kit's CHANGELOG.md or cornerMOSlv.lib header has no release, model or revision")
    digest = hashlib.sha256()
    for name in files:
        digest.update(kit_file(kit, name).read_bytes())
    return (f"CHANGELOG {release.group(1).strip()}, lv MOS {model.group(1)} revision {revision.group(1)}, "
            f"model files sha256 {digest.hexdigest()[:12]}")


def check_sections(kit, processes):
    text = kit_file(kit, MODEL_FILES[0]).read_text(errors="replace")
    sections = set(re.findall(r"^\.lib\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    missing = sorted(f"mos_{process}" for process in processes if f"mos_{process}" not in sections)
    if missing:
        raise TableError(f"cornerMOSlv.lib has no section {', '.join(missing)}")


# one sweep

def shifts():
    """Sweeps of one run: the grid, then the grid moved by 1 and 2 mV in VGS and in VDS."""
    for index, vds in enumerate(VDS_V):
        yield f"v{index}", vds, 0.0
        for step in DIFFERENCE_STEPS:
            yield f"v{index}_g{step:+d}", vds, step * DIFFERENCE_V
        for step in DIFFERENCE_STEPS:
            yield f"v{index}_d{step:+d}", vds + step * DIFFERENCE_V, 0.0


def deck(device, corner, length_um):
    sign = DEVICES[device]
    instance = f"@n.x1.n{device}"
    lines = [f"* gm/ID sweep of {device}, L = {length_um:g} um, corner {corner['name']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}",
             ".option reltol=1e-6 vntol=1e-9",
             "vd d 0 0",
             "vg g 0 0",
             f"x1 d g 0 0 {device} w={WIDTH_UM:g}u l={length_um:g}u ng=1",
             ".control",
             "set num_threads=1",
             "save " + " ".join(f"{instance}[{name}]" for name in OPERATING)]
    for name, drain, gate in shifts():
        lines += [f"alter vd dc={sign * drain:.6g}",
                  f"dc vg {sign * gate:.6g} {sign * (VGS_STOP_V + gate):.6g} {sign * VGS_STEP_V:g}",
                  f"write {name}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def prepare(folder, kit=None):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_file(kit, "libs.tech/ngspice/.spiceinit"), folder)


def simulate(text, folder):
    """Run a deck in its own folder and return ngspice's output."""
    try:
        return run_ngspice(text, folder)
    except NgspiceError as error:
        raise TableError(str(error)) from None


def read_raw(path):
    """Traces of an ngspice raw file by bare name, without the i( ) or v( ) spicelib adds."""
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path}")
    raw = RawRead(str(path), verbose=False)
    traces = {}
    for name in raw.get_trace_names():
        bare = re.sub(r"^[iv]\((.*)\)$", r"\1", name)
        traces[bare] = np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=float))
    return traces


def derivative(currents):
    """Fourth-order central difference from the sweeps at -2, -1, +1 and +2 steps."""
    far = currents[2] - currents[-2]
    near = currents[1] - currents[-1]
    return (8 * near - far) / (12 * DIFFERENCE_V)


def sweep(device, corner, length_um, folder):
    prepare(folder)
    simulate(deck(device, corner, length_um), folder)
    sign = DEVICES[device]
    instance = f"@n.x1.n{device}"
    traces = {}
    for name, _, gate in shifts():
        raw = folder / f"{name}.raw"
        found = read_raw(raw)
        wanted = ["v-sweep"] + [f"{instance}[{operating}]" for operating in OPERATING]
        missing = [trace for trace in wanted if trace not in found]
        if missing:
            raise TableError(f"{raw} lacks {', '.join(missing)}")
        if any(len(found[trace]) != POINTS for trace in wanted):
            raise TableError(f"{raw} has {len(found['v-sweep'])} points, not {POINTS}")
        expected = sign * (gate + VGS_STEP_V * np.arange(POINTS))
        if not np.allclose(found["v-sweep"], expected, rtol=0, atol=1e-9):
            raise TableError(f"{raw} is not swept over the VGS grid")
        traces[name] = {operating: found[f"{instance}[{operating}]"] for operating in OPERATING}
        traces[name]["sweep"] = found["v-sweep"]

    frames = []
    for index, vds in enumerate(VDS_V):
        grid = traces[f"v{index}"]
        ids = grid["ids"]

        # gm and gds are differences of the channel current ids, because PSP's own gm and
        # gds include gate tunnelling, GIDL and junction currents and turn negative at the leakage floor
        gm = derivative({step: traces[f"v{index}_g{step:+d}"]["ids"] for step in DIFFERENCE_STEPS})
        gds = derivative({step: traces[f"v{index}_d{step:+d}"]["ids"] for step in DIFFERENCE_STEPS})
        if not (np.all(ids > 0) and np.all(gm > 0) and np.all(gds > 0)):
            raise TableError(f"{folder}: ids, gm or gds is not positive at every point of VDS = {vds} V")
        frames.append(pd.DataFrame({
            "length_um": length_um,
            "vds_v": vds,
            "vgs_v": np.round(sign * grid["sweep"], 9),
            "id_a": ids,
            "gm_s": gm,
            "gds_s": gds,
            "gm_id_per_v": gm / ids,
            "gm_gds": gm / gds,
            "id_w_a_per_um": ids / WIDTH_UM,
            "vth_v": grid["vth"],
            "vdsat_v": grid["vdss"],
            "leakage_a": np.abs(grid["ide"] - ids),
        }))
    return pd.concat(frames, ignore_index=True)


# table files

def header(device, corner, version, kit, frame):
    lines = [f"# generated by {GENERATOR} from {kit}, {version}; do not edit",
             f"# kit: {kit}",
             f"# device: {device}",
             f"# corner: {corner['name']}",
             f"# process: mos_{corner['process']}",
             f"# temp_c: {corner['temp']:g}",
             f"# vdd_v: {corner['vdd']:g}",
             f"# width_um: {WIDTH_UM:g}",
             f"# rows: {len(frame)}",
             f"# leakage_max_a: {frame['leakage_a'].max():.3g}"]
    if DEVICES[device] < 0:
        lines.append("# polarity: source-referred magnitudes, vgs_v is VSG, vds_v is VSD, "
                     "id_a flows from source to drain")
    return "\n".join(lines) + "\n"


def table_text(head, columns, frame):
    """Header lines, the column names and one row a line, with six significant digits."""
    body = "".join(",".join(f"{value:.6g}" for value in row) + "\n"
                   for row in frame[list(columns)].itertuples(index=False))
    return head + ",".join(columns) + "\n" + body


def write_table(path, device, corner, version, kit, frame):
    frame = frame.sort_values(["length_um", "vds_v", "vgs_v"])
    write_beside(path, table_text(header(device, corner, version, kit, frame), COLUMNS, frame))



def run_all(tasks, jobs, label):
    """Results by key of tasks, a dict of key to (function, *arguments), run on jobs threads
    with a progress bar. The first failure cancels what has not started and is raised."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(task[0], *task[1:]): key for key, task in tasks.items()}
        with tqdm(total=len(futures), desc=label, unit="run") as progress:
            for future in as_completed(futures):
                try:
                    results[futures[future]] = future.result()
                except BaseException:
                    pool.shutdown(cancel_futures=True)
                    raise
                progress.update()
    return results


def write_tables(out, jobs, kit=None):
    kit = kit or spec.kit()
    version = kit_version(kit)
    for device in DEVICES:
        valid = device_range(device)
        outside = [length for length in LENGTHS_UM if not valid["l"][0] <= length <= valid["l"][1]]
        if outside or not valid["w"][0] <= WIDTH_UM <= valid["w"][1]:
            raise TableError(f"L {outside} um or W {WIDTH_UM} um lies outside the kit's range of {device} {valid}")
    table_corners = corners()
    check_sections(kit, {corner["process"] for corner in table_corners.values()})

    out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="gmid-"))
    runs = [(device, name, length) for device in DEVICES for name in table_corners for length in LENGTHS_UM]
    results = run_all({(device, name, length): (sweep, device, table_corners[name], length,
                                                work / f"{device}_{name}_l{length:g}")
                       for device, name, length in runs}, jobs, "gm/ID sweep")

    written = []
    for device in DEVICES:
        for name, corner in table_corners.items():
            frame = pd.concat([results[(device, name, length)] for length in LENGTHS_UM], ignore_index=True)
            path = out / f"{device}_{name}.csv"
            write_table(path, device, corner, version, kit, frame)
            written.append(path)
    shutil.rmtree(work)
    return written


# loading

def load(device, corner, kit=None, folder=TABLES):
    expected = spec.kit()
    kit = kit or expected
    if kit != expected:
        raise TableError(f"kit {kit!r} has no tables, only {expected} has")
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, the tables hold {', '.join(DEVICES)}")
    known = corners()
    if corner not in known:
        raise TableError(f"unknown corner {corner!r}, the corners are {', '.join(known)}")

    return read_table(Path(folder) / f"{device}_{corner}.csv", COLUMNS,
                      {"kit": kit, "device": device, "corner": corner}, GENERATOR)


def read_table(path, columns, expected, generator):
    """A generated table: its header pairs, checked against expected, and its rows of numbers."""
    if not path.is_file():
        raise TableError(f"no table {path}, make it with {generator}")
    text = path.read_text()
    if not text.strip():
        raise TableError(f"table {path} is empty")
    if not text.endswith("\n"):
        raise TableError(f"table {path} ends inside a line, so it was cut")
    lines = text.splitlines()
    if not lines[0].startswith("# generated by "):
        raise TableError(f"table {path} does not begin with the line that names its generator")

    # metadata
    meta, number = {}, 1
    while number < len(lines) and lines[number].startswith("#"):
        key, _, value = lines[number][1:].partition(":")
        meta[key.strip()] = value.strip()
        number += 1
    for key, value in expected.items():
        if meta.get(key) != value:
            raise TableError(f"table {path} is for {key} {meta.get(key)!r}, not {value!r}")
    if number >= len(lines) or tuple(lines[number].split(",")) != columns:
        raise TableError(f"table {path} line {number + 1}: the column names are not {','.join(columns)}")

    # rows
    rows = []
    for number, line in enumerate(lines[number + 1:], start=number + 2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise TableError(f"table {path} line {number}: {len(fields)} fields, not {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"table {path} line {number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"table {path} line {number}: a value is not finite")
        rows.append(values)
    if str(len(rows)) != meta.get("rows"):
        raise TableError(f"table {path} holds {len(rows)} rows, its header says {meta.get('rows')}")

    frame = pd.DataFrame(rows, columns=list(columns))
    frame.attrs.update(meta, generated=lines[0][2:], path=str(path))
    return frame


# interpolation

def bracket(values, target):
    """The greatest value at or below target and the least at or above it."""
    values = np.unique(np.asarray(values, dtype=float))
    below = values[values <= target * (1 + 1e-9)]
    above = values[values >= target * (1 - 1e-9)]
    if not len(below) or not len(above):
        raise TableError(f"{target:g} lies outside {values.min():g} to {values.max():g}")
    return below.max(), above.min()


def lookup(table, length_um, id_w_a_per_um, vds_v=0.2, column="gm_id_per_v"):
    """gm/ID, or another column, at a drain current density (A/um) and length (um).

    Within a curve the value is interpolated linearly against log ID/W, and between
    two tabled lengths linearly against log L. Nothing is extrapolated.
    """
    if column not in COLUMNS:
        raise TableError(f"unknown column {column!r}")
    if not id_w_a_per_um > 0:
        raise TableError(f"ID/W must be positive, not {id_w_a_per_um:g} A/um")
    tabled = np.unique(table["vds_v"])
    matched = tabled[np.isclose(tabled, vds_v, rtol=0, atol=1e-6)]
    if not len(matched):
        raise TableError(f"VDS {vds_v} V is not tabled, the table has {', '.join(f'{v:g}' for v in tabled)} V")
    rows = table[np.isclose(table["vds_v"], matched[0], rtol=0, atol=1e-6)]

    lengths = rows["length_um"]
    if not lengths.min() <= length_um <= lengths.max():
        raise TableError(f"L = {length_um:g} um lies outside the tabled {lengths.min():g} to {lengths.max():g} um")
    shorter, longer = bracket(lengths, length_um)

    def along(length):
        curve = rows[rows["length_um"] == length].sort_values("vgs_v")
        density = np.log(curve["id_w_a_per_um"].to_numpy())
        if np.any(np.diff(density) <= 0):
            raise TableError(f"ID/W does not rise with VGS at L = {length:g} um")
        target = math.log(id_w_a_per_um)
        if not density.min() <= target <= density.max():
            raise TableError(f"ID/W {id_w_a_per_um:g} A/um lies outside {math.exp(density.min()):g} "
                             f"to {math.exp(density.max()):g} A/um at L = {length:g} um")
        return float(np.interp(target, density, curve[column].to_numpy()))

    if shorter == longer:
        return along(shorter)
    share = math.log(length_um / shorter) / math.log(longer / shorter)
    return (1 - share) * along(shorter) + share * along(longer)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(TABLES), help="folder of the tables (default: tables)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: the core count)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    try:
        written = write_tables(Path(arguments.out), arguments.jobs)
    except TableError as error:
        raise SystemExit(f"gmid: {error}") from None
    print(f"wrote {len(written)} tables to {arguments.out} in {time.monotonic() - start:.1f} s, "
          f"--jobs {arguments.jobs}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
