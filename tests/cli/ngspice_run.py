# One ngspice run in its own folder, for the tests' second simulations

import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run_ngspice(folder, deck, timeout=300):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi '{KIT}/libs.tech/ngspice/osdi/psp103.osdi'\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env={**os.environ, "HOME": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?m)^\s*(Error|error:)", done.stdout + done.stderr), done.stdout
    return done.stdout


def signoff_header(folder, model, temperature, vdd):
    """A header like the SIGNOFF_HEADER of a corner: the kit's models, the temperature and vdd."""
    path = folder / "header.spice"
    path.write_text(f'.lib "{KIT}/libs.tech/ngspice/models/cornerMOSlv.lib" {model}\n.temp {temperature}\n'
                    f'.param vdd={vdd}\n')
    return path


def flop_band(folder, header, vdd):
    """VIL and VIH of sg13g2_dfrbp_1 D from a DC sweep of its own, at the unity-gain points."""
    run_ngspice(folder, f"""* sg13g2_dfrbp_1 D transfer with CLK low and RESET_B high
.include "{header}"
.include "{KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
Vdd vdd 0 {vdd}
Vd d 0 0
Xff q qn 0 d vdd vdd 0 sg13g2_dfrbp_1
.control
dc Vd 0 {vdd} 0.002
wrdata curve.txt v(xff.db)
.endc
.end
""")
    data = np.loadtxt(folder / "curve.txt")
    vin, vout = data[:, 0], data[:, 1]
    gain = np.gradient(vout, vin) + 1
    edges = np.nonzero(np.diff(np.sign(gain)))[0]
    assert len(edges) == 2, f"unity gain crossed {len(edges)} times"
    vil, vih = (vin[i] + (vin[i + 1] - vin[i]) * gain[i] / (gain[i] - gain[i + 1]) for i in edges)
    return vil, vih
