"""gm/ID tables of the kit's 3.3 V transistors, swept with ngspice, and lookups with interpolation."""

import itertools
import json
import math
import os
import re
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from dampix import runner, values

# DEVICES AND GRID
# Least lengths and widths of the kit's nmosHV and pmosHV PCells, in um
MODELS = {
    "sg13_hv_nmos": {"sign": 1, "l_min": 0.45, "w_min": 0.30},
    "sg13_hv_pmos": {"sign": -1, "l_min": 0.40, "w_min": 0.30},
}
# Finger widths, in um. The kit's NMOS carries the most current per width at 1 um and less on
# either side, so the grid is close around it.
WIDTHS = (0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.5, 2.5, 4.0, 10.0)
# Lengths above each model's least one, in um. Short lengths lie close, because the threshold
# bends there and a coarse step misses the current by 25 % between 0.45 um and 0.6 um.
LENGTHS = (0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5)  # a follower's source sits near 2 V
VDS = (0.01, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0)
VGS_STEP = 0.05

# Operating-point quantities of the PSP model saved at every point
SAVED = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "vth")
# Quantities of a table: currents, conductances and capacitances as magnitudes, the threshold in V.
# cgg is the intrinsic gate capacitance plus both overlaps; the model's gate-bulk overlap is left out.
STORED = ("id", "gm", "gds", "gmb", "cgg", "vth")
LOGARITHMIC = {"id", "gm", "gds", "gmb", "cgg"}
DERIVED = {
    "gm_id": ("gm", "id"),
    "id_w": ("id", None),
    "gm_gds": ("gm", "gds"),
    "cgg_w": ("cgg", None),
}
FLOOR = 1e-30  # keeps the logarithm of a vanishing current finite

KIT_MISMATCH = ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib")
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)

DEFAULT_FOLDER = Path("build") / "gmid"


class GmidError(ValueError):
    pass


def lengths(model, above=LENGTHS):
    """The model's least length and the grid's lengths above it."""
    return (MODELS[model]["l_min"],) + tuple(length for length in above if length > MODELS[model]["l_min"])


def vgs_axis(vdd):
    count = int(round(vdd / VGS_STEP))
    return np.round(np.arange(count + 1) * VGS_STEP, 6)


def table_name(model, corner):
    return f"{model}-{corner}"


# SWEEPS
def decks(model, corner, widths=WIDTHS, lengths_above=LENGTHS, vsb=VSB, vds=VDS):
    """(vsb, deck text) for each source-bulk voltage of one device and corner."""
    from dampix import render

    if model not in MODELS:
        raise GmidError(f"no table for the model {model}; known: {', '.join(MODELS)}")
    lengths_um = lengths(model, lengths_above)
    devices = [
        {"name": f"w{i}l{j}", "w": w, "l": l} for i, w in enumerate(widths) for j, l in enumerate(lengths_um)
    ]
    axis = vgs_axis(corner.vdd)
    template = render.ENVIRONMENT.get_template("tables/sweep.sp.j2")
    found = []
    for voltage in vsb:
        text = template.render(
            model=model, corner=corner, vsb=voltage, sign=MODELS[model]["sign"], devices=devices,
            quantities=SAVED, vds_list=vds, vgs_stop=float(axis[-1]), vgs_step=VGS_STEP,
        )
        found.append((voltage, text))
    return found


def read_sweep(path, model, names, axis):
    """{quantity: array (device, vgs)} from one raw file of a sweep."""
    from spicelib import RawRead

    if not Path(path).is_file():
        raise GmidError(f"sweep wrote no {path}")
    raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    # ngspice writes a current or a voltage of a device as i(@...) or v(@...)
    traces = {}
    for trace in raw.get_trace_names():
        bare = re.sub(r"^[iv]\((@.*)\)$", r"\1", trace.lower())
        traces[bare] = trace
    gate = np.abs(np.asarray(raw.get_trace(traces["v(g)"]).get_wave(), dtype=float)) if "v(g)" in traces else None
    if gate is None or gate.shape != axis.shape or np.max(np.abs(gate - axis)) > 1e-6:
        raise GmidError(f"{path}: the gate sweep does not follow the grid of {len(axis)} points")
    found = {}
    for quantity in SAVED:
        rows = []
        for name in names:
            trace = f"@n.x{name}.n{model}[{quantity}]"
            if trace not in traces:
                raise GmidError(f"{path} lacks {trace}")
            rows.append(np.asarray(raw.get_trace(traces[trace]).get_wave(), dtype=float))
        found[quantity] = np.abs(np.array(rows))
    return found


def sweep_jobs(model, corner, folder, widths=WIDTHS, lengths_above=LENGTHS, vsb=VSB, vds=VDS):
    """Runner jobs (deck, folder, name) of one device and corner, one for each source-bulk voltage."""
    folder = Path(folder)
    return [(text, folder / f"{table_name(model, corner.name)}-vsb{index}", "sweep")
            for index, (_, text) in enumerate(decks(model, corner, widths, lengths_above, vsb, vds))]


def assemble(model, corner, jobs, widths=WIDTHS, lengths_above=LENGTHS, vsb=VSB, vds=VDS):
    """The arrays of one table from the raw files of its finished jobs, which are deleted after."""
    lengths_um = lengths(model, lengths_above)
    axis = vgs_axis(corner.vdd)
    names = [f"w{i}l{j}" for i in range(len(widths)) for j in range(len(lengths_um))]
    shape = (len(widths), len(lengths_um), len(vsb), len(vds), len(axis))
    arrays = {quantity: np.empty(shape, dtype=np.float32) for quantity in STORED}
    if len(jobs) != len(vsb):
        raise GmidError(f"{len(jobs)} sweeps for {len(vsb)} source-bulk voltages")
    for k, (_, run_folder, _) in enumerate(jobs):
        for m in range(len(vds)):
            found = read_sweep(run_folder / f"vds{m}.raw", model, names, axis)
            found["id"] = found["ids"]
            found["cgg"] = found["cgg"] + found["cgsol"] + found["cgdol"]
            for quantity in STORED:
                arrays[quantity][:, :, k, m, :] = found[quantity].reshape(len(widths), len(lengths_um), len(axis))
        for raw in Path(run_folder).glob("*.raw"):
            raw.unlink()
    arrays.update(w=np.array(widths, float), l=np.array(lengths_um, float), vsb=np.array(vsb, float),
                  vds=np.array(vds, float), vgs=axis)
    return arrays


def kit_mismatch(root=None):
    """Mismatch coefficients of both devices from the kit's mismatch section.

    The kit draws, for each instance, delvto with a sigma of delvto_mm / sqrt(W L) and factuo (the
    mobility factor) with factuo_mm / sqrt(W L), W L in um2, and the drawn width and length with
    sigmas of dw_mm and dl_mm, whatever the size. Each form is found in the model file before its
    coefficient is trusted."""
    if root is None:
        root, kit = runner.kit_root()
    else:
        kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder = Path(kit) / "models"
    texts = {}
    for name in KIT_MISMATCH:
        path = folder / name
        if not path.is_file():
            raise GmidError(f"the kit's mismatch file {path} is missing")
        texts[name] = path.read_text()
    parameters = {key: value for key, value in PARAMETER.findall(texts[KIT_MISMATCH[0]])}
    found = {}
    for model in MODELS:
        stem = model.replace("sg13_", "sg13g2_")
        entry = {}
        forms = (
            ("delvto", "a_vth_mv_um", 1000.0, "delvto='agauss(0, {name}/sqrt(m*l*w*1e12)"),
            ("factuo", "a_beta_pct_um", 100.0, "factuo='agauss(1, {name}/sqrt(m*l*w*1e12)"),
            ("dw", "sigma_dw_nm", 1e9, "w='agauss(w, {name},"),
            ("dl", "sigma_dl_nm", 1e9, "l='agauss(l, {name},"),
        )
        for parameter, key, scale, form in forms:
            name = f"{stem}_{parameter}_mm"
            form = form.format(name=name)
            if form not in texts[KIT_MISMATCH[1]]:
                raise GmidError(f"{KIT_MISMATCH[1]} does not draw {parameter} of {model} as {form}")
            if name not in parameters:
                raise GmidError(f"{KIT_MISMATCH[0]} has no parameter {name}")
            try:
                value = float(parameters[name])
            except ValueError:
                raise GmidError(f"{KIT_MISMATCH[0]}: {name} = {parameters[name]} is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise GmidError(f"{KIT_MISMATCH[0]}: {name} = {value} must be positive")
            entry[key] = round(value * scale, 9)
        entry["source"] = f"{KIT_MISMATCH[0]} and {KIT_MISMATCH[1]} of the kit"
        found[model] = entry
    return found


def build(folder=DEFAULT_FOLDER, corners=None, workers=None, models=tuple(MODELS), **grid):
    """Writes a table for each device and corner, the mismatch coefficients and an index.

    Every sweep of every table runs in one pool, each in its own folder with one thread."""
    from dampix import render

    corners = corners or render.corners()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    plan = [(model, corner, sweep_jobs(model, corner, folder / "runs", **grid))
            for model in models for corner in corners.values()]
    runner.run_many([job for _, _, jobs in plan for job in jobs], workers)
    written = []
    for model, corner, jobs in plan:
        arrays = assemble(model, corner, jobs, **grid)
        meta = {"model": model, "corner": corner.name, "process": corner.process, "temp": corner.temp,
                "vdd": corner.vdd, "generator": "dampix.gmid.build"}
        path = folder / f"{table_name(model, corner.name)}.npz"
        np.savez(path, meta=json.dumps(meta), **arrays)
        written.append(path)
    mismatch = folder / "mismatch.json"
    mismatch.write_text(json.dumps(kit_mismatch(), indent=1) + "\n")
    index = folder / "index.json"
    index.write_text(json.dumps({
        "generator": "dampix.gmid.build",
        "tables": [path.name for path in written],
        "corners": sorted(corners),
        "seconds": round(time.monotonic() - started, 1),
        "workers": workers or os.cpu_count(),
    }, indent=1) + "\n")
    return written + [mismatch, index]


# LOOKUP
class Table:
    """One device at one corner. Lookups interpolate linearly in log W and log L and in the three
    voltages, on the logarithm of currents, conductances and capacitances."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise GmidError(f"no table {path}; run make tables")
        try:
            data = np.load(path)
            self.meta = json.loads(str(data["meta"]))
            self.axes = {name: np.asarray(data[name], float) for name in ("w", "l", "vsb", "vds", "vgs")}
            self.data = {quantity: np.asarray(data[quantity], float) for quantity in STORED}
        except (KeyError, ValueError, OSError) as error:
            raise GmidError(f"{path} is not a gm/ID table: {error}") from None
        shape = tuple(len(self.axes[name]) for name in ("w", "l", "vsb", "vds", "vgs"))
        for quantity, array in self.data.items():
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise GmidError(f"{path}: {quantity} has shape {array.shape} or values that are not finite")
        self.model = self.meta["model"]
        self.corner = self.meta["corner"]
        self._interpolators = {}

    def _interpolator(self, quantity):
        if quantity not in self._interpolators:
            values_ = self.data[quantity]
            if quantity in LOGARITHMIC:
                values_ = np.log(np.maximum(values_, FLOOR))
            grid = (np.log(self.axes["w"]), np.log(self.axes["l"]), self.axes["vsb"], self.axes["vds"],
                    self.axes["vgs"])
            self._interpolators[quantity] = RegularGridInterpolator(grid, values_, method="linear")
        return self._interpolators[quantity]

    def _point(self, w, l, vgs, vds, vsb):
        point = {}
        for name, value in (("w", w), ("l", l), ("vsb", vsb), ("vds", vds), ("vgs", vgs)):
            value = values.real(name, value, GmidError)
            axis = self.axes[name]
            if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
                raise GmidError(
                    f"{name} = {value:g} is outside the table of {self.model} at {self.corner}"
                    f" ({axis[0]:g} to {axis[-1]:g})")
            point[name] = min(max(value, axis[0]), axis[-1])
        return [math.log(point["w"]), math.log(point["l"]), point["vsb"], point["vds"], point["vgs"]]

    def _base(self, quantity, point):
        value = float(self._interpolator(quantity)([point])[0])
        return math.exp(value) if quantity in LOGARITHMIC else value

    def at(self, quantity, w, l, vgs, vds, vsb=0.0):
        """A stored quantity (id, gm, gds, gmb, cgg, vth) or a ratio (gm_id, id_w, gm_gds, cgg_w)
        of a finger of width w and length l, in um, at the given voltage magnitudes."""
        point = self._point(w, l, vgs, vds, vsb)
        if quantity in STORED:
            return self._base(quantity, point)
        if quantity in DERIVED:
            top, bottom = DERIVED[quantity]
            value = self._base(top, point)
            return value / (self._base(bottom, point) if bottom else w * 1e-6)
        raise GmidError(f"unknown quantity {quantity}; known: {', '.join(STORED + tuple(DERIVED))}")

    def _corners(self, w, l, vds, vsb):
        """The grid points around (w, l, vsb, vds) with their multilinear weights, log w and log l."""
        point = self._point(w, l, self.axes["vgs"][0], vds, vsb)
        brackets = []
        for name, value in zip(("w", "l", "vsb", "vds"), point[:4]):
            axis = np.log(self.axes[name]) if name in ("w", "l") else self.axes[name]
            j = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
            t = (value - axis[j]) / (axis[j + 1] - axis[j])
            brackets.append(((j, 1.0 - t), (j + 1, t)))
        for (i, a), (j, b), (k, c), (m, d) in itertools.product(*brackets):
            weight = a * b * c * d
            if weight > 1e-12:
                yield (i, j, k, m), weight

    def at_current(self, quantity, current, w, l, vds, vsb=0.0):
        """A quantity of a finger that carries the current (A), or "vgs" for its gate voltage.

        On each grid line around the point the gate voltage that gives the same current per width
        is found first, and the quantity is read there; the values are then interpolated in log W,
        log L, vsb and vds. Devices at one current density resemble each other far more than at one
        gate voltage, so this reads within about 1 % where the fixed-voltage lookup misses by 10 %."""
        current = values.real("current", current, GmidError)
        if current <= 0:
            raise GmidError(f"current must be positive, got {current}")
        if quantity != "vgs" and quantity not in STORED and quantity not in DERIVED:
            raise GmidError(f"unknown quantity {quantity}; known: vgs, {', '.join(STORED + tuple(DERIVED))}")
        axis = self.axes["vgs"]
        total = 0.0
        for (i, j, k, m), weight in self._corners(w, l, vds, vsb):
            target = math.log(current * self.axes["w"][i] / w)
            line = np.maximum.accumulate(np.log(np.maximum(self.data["id"][i, j, k, m], FLOOR)))
            if not line[0] <= target <= line[-1]:
                raise GmidError(
                    f"{self.model} w={w:g} l={l:g} at {self.corner} carries {current:.3g} A at no gate voltage"
                    f" up to {axis[-1]:g} V")
            vgs = float(np.interp(target, line, axis))
            if quantity == "vgs":
                value = vgs
            else:
                value = self._line(quantity, (i, j, k, m), vgs, w)
            total += weight * (math.log(value) if quantity in LOGARITHMIC or quantity in DERIVED else value)
        return math.exp(total) if quantity in LOGARITHMIC or quantity in DERIVED else total

    def _line(self, quantity, index, vgs, w):
        axis = self.axes["vgs"]
        if quantity in DERIVED:
            top, bottom = DERIVED[quantity]
            value = self._line(top, index, vgs, w)
            if bottom:
                return value / self._line(bottom, index, vgs, w)
            # per width: the grid line's own width, because its current was scaled to it
            return value / (self.axes["w"][index[0]] * 1e-6)
        line = self.data[quantity][index]
        if quantity in LOGARITHMIC:
            return math.exp(float(np.interp(vgs, axis, np.log(np.maximum(line, FLOOR)))))
        return float(np.interp(vgs, axis, line))

    def vgs_for_current(self, current, w, l, vds, vsb=0.0):
        """The gate voltage at which a finger carries the current (A)."""
        return self.at_current("vgs", current, w, l, vds, vsb)

    def diode_vgs(self, current, w, l, vsb=0.0):
        """The voltage of a diode-connected finger (gate on drain) that carries the current (A)."""
        low_v = max(self.axes["vds"][0], self.axes["vgs"][0])
        high_v = min(self.axes["vds"][-1], self.axes["vgs"][-1])

        def excess(v):
            # where no gate voltage of the table carries the current, it needs more than v
            try:
                return self.at_current("vgs", current, w, l, v, vsb) - v
            except GmidError:
                return self.axes["vgs"][-1] - v + 1.0

        if excess(high_v) > 0:
            raise GmidError(f"a {self.model} diode w={w:g} l={l:g} at {self.corner} carries {current:.3g} A"
                            f" at no voltage up to {high_v:g} V")
        if excess(low_v) < 0:
            raise GmidError(f"a {self.model} diode w={w:g} l={l:g} at {self.corner} carries more than"
                            f" {current:.3g} A at {low_v:g} V")
        return brentq(excess, low_v, high_v, xtol=1e-6)


class Tables:
    """The tables of a folder, by model and corner, with the kit's mismatch coefficients."""

    def __init__(self, folder=DEFAULT_FOLDER):
        self.folder = Path(folder)
        index = self.folder / "index.json"
        if not index.is_file():
            raise GmidError(f"no gm/ID tables in {self.folder}; run make tables")
        try:
            self.index = json.loads(index.read_text())
            self.mismatch = json.loads((self.folder / "mismatch.json").read_text())
        except (OSError, ValueError) as error:
            raise GmidError(f"unreadable index or mismatch file in {self.folder}: {error}") from None
        for model in MODELS:
            for key in ("a_vth_mv_um", "a_beta_pct_um", "sigma_dw_nm", "sigma_dl_nm"):
                value = self.mismatch.get(model, {}).get(key)
                if not isinstance(value, (int, float)) or value <= 0:
                    raise GmidError(f"{self.folder / 'mismatch.json'} lacks {key} of {model}")
        self._tables = {}

    def get(self, model, corner):
        key = (model, corner)
        if key not in self._tables:
            self._tables[key] = Table(self.folder / f"{table_name(model, corner)}.npz")
        return self._tables[key]


# DIRECT CHECK
def operating_point(model, corner, w, l, vgs, vds, vsb, folder):
    """The table's quantities from one .op of a single device, for a check against the table."""
    if model not in MODELS:
        raise GmidError(f"no table for the model {model}")
    sign = MODELS[model]["sign"]
    name = f"@n.xm.n{model}"
    deck = "\n".join([
        f"direct operating point of {model} at {corner.name}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp}",
        f"Vg g 0 {sign * vgs:g}",
        f"Vd d 0 {sign * vds:g}",
        f"Vb b 0 {-sign * vsb:g}",
        f"XM d g 0 b {model} w={w:g}u l={l:g}u ng=1 m=1",
        ".control",
        "set num_threads=1",
        "op",
        *(f"let q_{quantity} = abs({name}[{quantity}])" for quantity in SAVED),
        *(f"print q_{quantity}" for quantity in SAVED),
        ".endc",
        ".end",
        "",
    ])
    figures = runner.run(deck, folder, "point")
    missing = [quantity for quantity in SAVED if f"q_{quantity}" not in figures]
    if missing:
        raise GmidError(f"the direct operating point printed no {', '.join(missing)}")
    found = {quantity: figures[f"q_{quantity}"] for quantity in SAVED}
    found["id"] = found["ids"]
    found["cgg"] = found["cgg"] + found["cgsol"] + found["cgdol"]
    found["gm_id"] = found["gm"] / found["id"]
    found["id_w"] = found["id"] / (w * 1e-6)
    found["gm_gds"] = found["gm"] / found["gds"]
    found["cgg_w"] = found["cgg"] / (w * 1e-6)
    return found
