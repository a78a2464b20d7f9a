"""npn13G2 fT and VBE against collector current, for sizing."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from espmiller.measure import MeasurementError, check_log

DECK = Path(__file__).resolve().parent.parent / "benches" / "device_ft.spice"
EMITTERS = (1, 2, 4)
POINT = re.compile(r"^point (\S+) (\S+)\s*$", re.MULTILINE)
TRANSIT = re.compile(r"^transit (\S+)\s*$", re.MULTILINE)


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (folder / "cornerHBT.lib").is_file():
        raise MeasurementError(f"no cornerHBT.lib in {folder}")
    return folder


def sweep(emitters, folder):
    """(VBE V, IC A, fT Hz) rows for one emitter count."""
    deck = DECK.read_text().replace("{models}", str(folder)).replace("{nx}", str(emitters))
    with tempfile.TemporaryDirectory() as place:
        (Path(place) / "ft.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "ft.sp"], cwd=place, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} for Nx={emitters}")
    check_log(done.stdout)
    points, transits = POINT.findall(done.stdout), TRANSIT.findall(done.stdout)
    if len(points) != len(transits):
        raise MeasurementError(f"{len(points)} bias points but {len(transits)} fT values for Nx={emitters}")
    rows = [(float(vbe), float(current), float(transit)) for (vbe, current), transit in zip(points, transits)]
    if len(rows) < 10:
        raise MeasurementError(f"only {len(rows)} bias points read for Nx={emitters}")
    return np.array(rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    output = Path(argv[0]) if argv else None
    try:
        folder = models_folder()
        lines = ["nx vbe_v ic_ma ic_per_emitter_ma ft_ghz"]
        for emitters in EMITTERS:
            for vbe, current, transit in sweep(emitters, folder):
                lines.append(f"{emitters} {vbe:.3f} {1e3 * current:.4f} {1e3 * current / emitters:.4f} {transit / 1e9:.1f}")
    except MeasurementError as error:
        print(f"device: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if output:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
