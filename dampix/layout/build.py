import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from dampix import gain_stage
from dampix.layout import gain

SCRIPT = Path(__file__).resolve().parent / "devices.py"


class LayoutError(RuntimeError):
    pass


def klayout_path():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    found = root / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not found.is_dir():
        raise LayoutError(f"the kit's KLayout folder {found} is missing; set PDK_ROOT")
    return found


def device_library(folder, sized):
    """Write the device library of {role: device} with KLayout, which alone runs the kit's PCells."""
    executable = shutil.which("klayout")
    if executable is None:
        raise LayoutError("klayout is not on PATH")
    sizes = folder / "dampix_devices.json"
    out = folder / "dampix_devices.gds"
    sizes.write_text(json.dumps(gain.variants(sized), indent=1) + "\n")
    out.unlink(missing_ok=True)

    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary
    # folder and deletes them after loading, so parallel runs that share one folder break each other.
    with tempfile.TemporaryDirectory(prefix="dampix-klayout-") as private:
        environment = os.environ | {"KLAYOUT_PATH": str(klayout_path()), "TMPDIR": private}
        command = [executable, "-zz", "-r", str(SCRIPT), "-rd", f"out={out}", "-rd", f"sizes={sizes}"]
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
    log = folder / "dampix_devices.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-8:])
        raise LayoutError(f"klayout failed with exit code {result.returncode}; see {log}, which ends\n{tail}")
    if not out.is_file() or out.stat().st_size == 0:
        raise LayoutError(f"klayout wrote no {out}; see {log}")
    return out


def build_all(build: Path, sizing_path=None) -> list[Path]:
    """The device library and the stage's layout, from the sizing (build/sizing.json by default)."""
    build = Path(build)
    try:
        sized, _ = gain_stage.from_sizing(gain_stage.load(sizing_path or build / "sizing.json"))
    except gain_stage.SizingFileError as error:
        raise LayoutError(str(error)) from None
    folder = build / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    devices = device_library(folder, sized)
    return [devices, gain.build(devices, folder / "dampix_gain.gds", sized)]
