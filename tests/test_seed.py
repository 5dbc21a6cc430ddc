"""One seed must give the same mismatch draw under a corner's header and the typical header made from it."""

import os
import re
import subprocess
from pathlib import Path

from frontend.trim_bench import typical_header

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

DEVICES = """
vdd vdd 0 {vdd}
x1 a a vdd vdd sg13_lv_pmos w=2u l=1u
x2 b a vdd vdd sg13_lv_pmos w=2u l=1u
x3 c c 0 0 sg13_lv_nmos w=10u l=1u
i1 a 0 1u
i2 vdd c 1u
vb b 0 0.5
.control
op
print @n.x1.nsg13_lv_pmos[delvto] @n.x2.nsg13_lv_pmos[delvto] @n.x3.nsg13_lv_nmos[delvto] @n.x2.nsg13_lv_pmos[factuo]
.endc
.end
"""


def corner_header(seed):
    folder = MODELS / "models"
    return "\n".join([f".lib {folder}/cornerMOSlv.lib mos_ss_mismatch", f".lib {folder}/cornerMOShv.lib mos_ss_mismatch",
                      f".lib {folder}/cornerRES.lib res_wcs_mismatch", f".lib {folder}/cornerCAP.lib cap_wcs_mismatch",
                      f".lib {folder}/cornerHBT.lib hbt_wcs_mismatch", f".lib {folder}/cornerDIO.lib dio_ss",
                      f".option seed={seed}", ".temp 85", ".param vdd=1.14"]) + "\n"


def draw(tmp_path, name, header):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\n{header}{DEVICES}")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, timeout=300)
    values = re.findall(r"(?m)^@n\.\S+ = (\S+)$", done.stdout)
    assert done.returncode == 0 and len(values) == 4, done.stdout[-2000:] + done.stderr[-2000:]
    return [float(value) for value in values]


def test_typical_header_keeps_the_draw(tmp_path):
    header = corner_header(7)
    typical = typical_header(header)
    assert "mos_tt_mismatch" in typical and ".temp 27" in typical and ".option seed=7" in typical
    corner, at_typical = draw(tmp_path, "corner", header), draw(tmp_path, "typical", typical)
    assert corner == at_typical
    assert corner != draw(tmp_path, "other", corner_header(8))
