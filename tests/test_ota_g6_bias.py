import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from skyspiral import kit
from skyspiral.sizes import load, number

LIN = load(ROOT, "ota_lin")
G6 = load(ROOT, "ota_g6")


def unit_current(tmp_path, diode):
    """Drain current in A of one ota_g6 tail unit with its switch on, at tt, from a VBN made by diode."""
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    unit = (f"w={number(G6, 'tail_w')}u l={number(G6, 'tail_l')}u ng=1 m=1")
    switch = (f"w={number(G6, 'switch_w')}u l={number(G6, 'switch_l')}u ng=1 m=1")
    (tmp_path / "unit.sp").write_text(f"""* ota_g6 tail unit from a VBN
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
{diode}
vd d 0 0.3
xt d vbn n 0 sg13_lv_nmos {unit}
xs n vdd 0 0 sg13_lv_nmos {switch}
.control
set num_threads=1
op
let unit = -i(vd)
echo "unit = $&unit"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK=kit.KIT), timeout=120)
    found = re.findall(r"^unit = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found[0])


def test_own_diode_sets_the_unit_current(tmp_path):
    # one unit with its switch on as the diode, at the unit current of the sizes file
    target = 1e-6 * number(G6, "unit_current_ua")
    diode = (f"ibias vdd vbn {target}\n"
             f"xd vbn vbn nd 0 sg13_lv_nmos w={number(G6, 'tail_w')}u l={number(G6, 'tail_l')}u ng=1 m=1\n"
             f"xds nd vdd 0 0 sg13_lv_nmos w={number(G6, 'switch_w')}u l={number(G6, 'switch_l')}u ng=1 m=1")
    assert unit_current(tmp_path, diode) == pytest.approx(target, rel=0.03)


def test_ota_lin_diode_starves_the_narrow_unit(tmp_path):
    # the reason ota_g6 has a VBN of its own: at ota_lin's VBN a unit carries far less than its
    # width ratio of ota_lin's unit current
    tail = 1e-6 * number(LIN, "tail_current_ua")
    units = LIN["tail_units"]
    diode = f"ibias vdd vbn {tail}\n" + "\n".join(
        f"xd{index} vbn vbn 0 0 sg13_lv_nmos w={number(LIN, 'tail_w')}u l={number(LIN, 'tail_l')}u ng=1 m=1"
        for index in range(units))
    ratio = tail / units * number(G6, "tail_w") / number(LIN, "tail_w")
    assert unit_current(tmp_path, diode) < 0.8 * ratio
