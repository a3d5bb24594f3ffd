import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
ERROR = re.compile(r"^(?:Error|ERROR)\b.*$|\bfatal error\b.*$|^\s*\S+\s+failed\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise SimulationError(f"no ngspice set-up of ihp-sg13g2 under {root}")
    return root, path


def kit_models(root=None, error=SimulationError):
    """The kit's ngspice model folder, under root or under PDK_ROOT; error is raised without one."""
    if root is not None:
        return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    try:
        return kit_root()[1] / "models"
    except SimulationError as found:
        raise error(str(found)) from None


def run(deck_text, folder, name="deck"):
    """Runs one ngspice deck in its own folder and returns the figures it printed."""
    root, kit = kit_root()
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=root, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}")
    if errors := ERROR.findall(output):
        raise SimulationError(f"ngspice on {deck}: {errors[0].strip()}")
    figures = {}
    for key, value in FIGURE.findall(output):
        figures[key.lower()] = float(value)
    return figures


def run_many(jobs, workers=None):
    """Runs (deck_text, folder, name) jobs in a pool as wide as the cores."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def series(output, names, count):
    """{name: [values]} of figures that a deck prints once a sample, in order; each name must be
    printed exactly count times, and a line that names one but holds no number fails."""
    found = {name: [] for name in names}
    for line in output.splitlines():
        name, _, value = line.strip().partition("=")
        name = name.strip().lower()
        if name in found:
            try:
                found[name].append(float(value))
            except ValueError:
                raise SimulationError(f"unparsed line {line.strip()!r}") from None
    for name, values in found.items():
        if len(values) != count:
            raise SimulationError(f"{name} printed {len(values)} times, expected {count}")
    return found
