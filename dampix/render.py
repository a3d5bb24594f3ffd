import textwrap
import tomllib
from pathlib import Path

import jinja2

from dampix import cds, cell, comparator, diffusion, gain_stage, spec as specification

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dampix_cell.limits.toml"
TEMPLATES = Path(__file__).resolve().parent / "templates"

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


class Dotted(dict):
    __getattr__ = dict.__getitem__


def dotted(value):
    if isinstance(value, dict):
        return Dotted({key: dotted(item) for key, item in value.items()})
    return value


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = Dotted(corner | {"cap": corner.get("cap", "typ")})
    if "tt" not in found:
        raise ValueError(f"{path} has no tt corner")
    return found


def gain_cell(sizing):
    devices, _ = gain_stage.from_sizing(sizing)
    template = ENVIRONMENT.get_template("cells/dampix_gain.spice.j2")
    return template.render(ports=gain_stage.PORTS, d=dotted(devices))


def gain_bench(spec, sizing, corner, cells, own, probe=()):
    _, bias = gain_stage.from_sizing(sizing)
    template = ENVIRONMENT.get_template("benches/gain.sp.j2")
    return template.render(
        corner=corner,
        cells=cells,
        own=own,
        probe=[dotted(device) for device in probe],
        b=dotted(bias),
        bias_ua=spec["gain_stage"]["bias_ua"],
        load_ff=spec["gain_stage"]["load_ff"],
        c_ff=sizing["capacitors"]["c_ff"],
        cf_ff=sizing["capacitors"]["cf_ff"],
    )


def cell_netlist(sizing):
    """dampix_cell with the gain stage's subcircuit ahead of it, so the file stands alone."""
    for key in ("capacitors", "cell_switches", "autozero_switch", "pixel"):
        if key not in sizing:
            raise gain_stage.SizingFileError(f"the sizing lacks {key}; run dampix size")
    template = ENVIRONMENT.get_template("cells/dampix_cell.spice.j2")
    text = template.render(ports=cell.ports(), pixels=list(cell.PIXELS), links=cell.links(),
                           c=dotted(sizing["capacitors"]["drawn"]), s=dotted(sizing["cell_switches"]),
                           az=dotted(sizing["autozero_switch"]["halves"]), p=dotted(sizing["pixel"]))
    return gain_cell(sizing) + "\n" + text


def instances(rows, cols, lines):
    """[(name, nets in port order)] of an array; lines gives the net of each port that the place
    does not set, as lines(name, port)."""
    found = []
    for row, col, nets in cell.array(rows, cols):
        name = f"{row}_{col}"
        found.append((name, [nets.get(port) or lines(name, port) for port in cell.ports()]))
    return found


def _line(name, port, reference="ref"):
    # Photodiodes held in reset, follower off and C's left plate on a ramp at 0 V
    fixed = {"avss": "0", "vpl": "vpl", "vbp": "vbp", "vcp": "vcp", "vcn": "vcn", "az": "on", "az_b": "0",
             "phi1": "phi1", "phi2": "phi2", "ramp": "0", "vab": "0", "sfb": "0", "cds": "0", "cds_b": "on",
             "rst_b": "0"}
    if port in fixed:
        return fixed[port]
    if port in cell.PHOTODIODES:
        return f"{port}_{name}"
    if port.startswith("sel"):
        return "on" if port.endswith("_b") else "0"
    if port in ("avdd", "vref", "cmp"):
        return f"{port}_{name}"
    if port.startswith("ref"):
        return reference
    if port.startswith("wr"):
        return "on" if port.endswith("_b") else "0"
    if port.startswith("rd"):
        return "0"
    if port.startswith("pl"):
        return "on"
    raise ValueError(f"no bench line for the port {port}")


def _samples(tag, times, rows, cols):
    return [{"index": k, "row": row, "col": col, "net": cell.pixel_net(row, col), "time": round(time, 3)}
            for k, time in enumerate(times) for row in range(rows) for col in range(cols)]


ARRAY = (2, 2)  # cells of the kernel and diffusion benches


def array_bench(spec, sizing, corner, cells, own, found):
    """What the bench decks share: models, periphery and the array."""
    devices, bias = gain_stage.from_sizing(sizing)
    return {"own": own, "corner": corner, "cells": cells, "b": dotted(bias), "stage": dotted(devices),
            "bias_ua": spec["gain_stage"]["bias_ua"], "instances": found, "load_ff": spec["gain_stage"]["load_ff"]}


def _levels(spec):
    return spec["signal"]["vref"], spec["signal"]["vref"] + spec["signal"]["span"]


# TIME STEP, PRINT STEP, TOLERANCE AND WRITE of the diffusion bench, and of its whole deck
DIFFUSION_SETTINGS = {"max_step": 10, "print_step": 10, "options": "chgtol=1e-15", "write_ns": diffusion.DIFFUSION_WRITE_NS}
DIFFUSION_WHOLE = {"max_step": 2, "print_step": 1, "options": "chgtol=1e-15", "write_ns": diffusion.WRITE_NS}
DIFFUSION_SECONDS = 23  # a run at tt on one thread, for the deck's header


def _diffusion_settings(max_step, print_step, options, write_ns):
    tolerance = f"with the option {options}" if options else "at ngspice's default tolerances"
    return (f"* Each cell's reference switches are on for {write_ns:g} ns. The maximum time step is {max_step:g} ns\n"
            f"* and the print step {print_step:g} ns, {tolerance}.")


def diffusion_bench(spec, sizing, corner, cells, own, study=None, **settings):
    """The diffusion bench, or with study "whole" the deck that it is held against: the same
    transient with the earlier write, time step and print step. settings overrides the bench's own
    max_step, print_step, options and write_ns for a study of them."""
    if study is None:
        chosen, title = DIFFUSION_SETTINGS | settings, ""
        note = f"\n* A run takes about {DIFFUSION_SECONDS} s on one thread at tt."
    elif study == "whole":
        chosen, title = DIFFUSION_WHOLE | settings, ", whole"
        note = "\n* This deck is the whole bench that the tests hold the diffusion bench against."
    else:
        raise ValueError(f"no diffusion study {study!r}")
    unknown = set(chosen) - set(DIFFUSION_SETTINGS)
    if unknown:
        raise ValueError(f"no diffusion setting {sorted(unknown)[0]!r}")
    timing = diffusion.Timing.of(spec, chosen["write_ns"])
    schedule = diffusion.diffusion_schedule(timing)
    rows, cols = ARRAY
    low, high = _levels(spec)
    found = instances(rows, cols, _line)
    references = []
    for row, col, _ in cell.array(rows, cols):
        levels = []
        for orientation in diffusion.ORIENTATIONS:
            upper = col >= cols / 2 if orientation == "columns" else row >= rows / 2
            levels.append((schedule[orientation]["start"], high if upper else low))
        references.append((f"{row}_{col}", diffusion.steps(levels)))
    phi1 = [schedule[o]["write_phi1"] for o in diffusion.ORIENTATIONS]
    phi2 = []
    for orientation in diffusion.ORIENTATIONS:
        phi1 += schedule[orientation]["phases"]["phi1"]
        phi2 += schedule[orientation]["phases"]["phi2"]
    orientations = [{"name": o, "begin": schedule[o]["begin"], "end": schedule[o]["end"],
                     "samples": _samples(o, schedule[o]["samples"], 2 * rows, 2 * cols)}
                    for o in diffusion.ORIENTATIONS]
    template = ENVIRONMENT.get_template("benches/diffusion.sp.j2")
    return template.render(
        **array_bench(spec, sizing, corner, cells, own, found), cycles=timing.cycles, cycle_ns=timing.cycle,
        phi1=diffusion.pwl(phi1, "{vdd}"), phi2=diffusion.pwl(phi2, "{vdd}"),
        ref=diffusion.pwl([schedule[o]["reference"] for o in diffusion.ORIENTATIONS], "{vdd}"),
        references=references, stop_ns=schedule[diffusion.ORIENTATIONS[-1]]["end"],
        step_v=round(high - low, 6), orientations=orientations, title=title,
        settings=_diffusion_settings(**chosen) + note, max_step=f"{chosen['max_step']:g}",
        print_step=f"{chosen['print_step']:g}", options=chosen["options"],
    )


IMPULSE_CELL, IMPULSE_PIXEL = "0_0", 4  # pixel (1, 1) of the array, an inner one
IMPULSE_CENTRE = (1, 1)


def kernel_bench(spec, sizing, corner, cells, own):
    schedule = diffusion.kernel_schedule(diffusion.Timing.of(spec))
    rows, cols = ARRAY
    low, high = _levels(spec)

    def lines(name, port):
        if name == IMPULSE_CELL and port == f"ref{IMPULSE_PIXEL}":
            return "ref_impulse"
        return _line(name, port)

    found = instances(rows, cols, lines)
    references = []
    for row, col, _ in cell.array(rows, cols):
        name = f"{row}_{col}"
        levels = [(0.0, low)] + ([(schedule["impulse_line"], high)] if name == IMPULSE_CELL else [])
        references.append((name, diffusion.steps(levels)))
    template = ENVIRONMENT.get_template("benches/kernel.sp.j2")
    return template.render(
        **array_bench(spec, sizing, corner, cells, own, found),
        phi1=diffusion.pwl([schedule["write_phi1"]], "{vdd}"), phi2=diffusion.pwl(schedule["phi2"], "{vdd}"),
        ref=diffusion.pwl([schedule["reference"]], "{vdd}"),
        ref_impulse=diffusion.pwl([schedule["impulse_reference"]], "{vdd}"),
        references=references, stop_ns=schedule["end"], update_from=schedule["begin"],
        samples=_samples("impulse", schedule["samples"], 2 * rows, 2 * cols),
    )


CDS_CELL = "dut"
SWEEP_STEP = 0.01  # V, the follower sweep
SWEEP_FILE = "follower_sweep.txt"
REPLICA_COPIES = 16  # of the follower in each replica of the clamp line


def single_cell_lines(name, port):
    """Nets of a lone cell whose control lines are its own port names."""
    if port in ("avdd", "cmp"):
        return f"{port}_{name}"
    if port == "avss":
        return "0"
    return port


def pixel_periphery(spec, sizing):
    """What the cds and noise benches share beside the array's periphery: the sink's mirror and
    the clamp line. The clamp line comes from a replica clamp carrying the over-range
    photocurrent, whose source an ideal amplifier holds where a replica follower sits
    pixel.clamp_v / CDS gain below a follower with its gate on the supply, so that the clamp
    tracks the follower's gain at every corner."""
    pixel = sizing.get("pixel")
    if not isinstance(pixel, dict):
        raise gain_stage.SizingFileError("the sizing lacks pixel; run dampix size")
    try:
        full_scale_fc = pixel["photodiode"]["predicted"]["full_scale_fc"]
        parts = {role: dotted(pixel[role]) for role in ("sink", "clamp", "follower")}
        bias_ua = pixel["bias_ua"]
    except (KeyError, TypeError) as error:
        raise gain_stage.SizingFileError(f"the sizing's pixel lacks {error}") from None
    exposure_ns = 1000 * spec["pixel"]["exposure_us"]
    full_scale_na = full_scale_fc / exposure_ns * 1e3
    return {
        "sf_bias_ua": bias_ua, **parts, "full_scale_fc": full_scale_fc, "full_scale_na": full_scale_na,
        "exposure_ns": exposure_ns,
        "replica_na": f"{cds.LEVELS[cds.OVERRANGE_PIXEL] * full_scale_na:.6g}",
        "clamp_drop_v": round(spec["pixel"]["clamp_v"] / spec["capacitors"]["cds_gain"], 6),
        "copies": REPLICA_COPIES,
    }


# TIME STEP AND TOLERANCE of the cds and pixel benches
WRITE_STEP_NS = 10
WRITE_OPTIONS = "method=gear"
CDS_SECONDS = 8  # a run at tt on one thread, for the deck's header
PIXEL_SECONDS = 8
WRITE_STUDIES = {
    "whole": (", whole: every pixel written dark and lit, the over-range one at the brightest light, and the "
              "follower sweep",
              "This deck writes as the cds and pixel benches did when they were one: every pixel dark, "
              "then every pixel lit, the over-range pixel 2 lit from the start of each write through t1 "
              "and the dim pixel 3 right after it, then pixel 2 at the brightest light. The tests hold "
              "the cds bench's gain errors and the pixel bench's figures against it."),
}


def _write_comment(description, lit, spec, periphery, max_step, options):
    """The header of a cds or pixel deck, wrapped as comment lines."""
    light = []
    for pixel in lit:
        text = f"pixel {pixel} at {cds.LEVELS[pixel]:g}"
        if pixel == cds.OVERRANGE_PIXEL:
            text += (f" from the start of the write through t1, and at {spec['pixel']['brightest']:g} in its "
                     "brightest write")
        light.append(text)
    tolerance = f"with the options {options}" if options else "with ngspice's default options"
    paragraphs = [
        f"Generated by dampix netlist from the sizing. {description}",
        "A pixel's gain is the step of its node over the step of the follower's drop from t0 to t1, each "
        "against its own dark write, so that the dark write takes out the injection and the dark current "
        f"of that pixel. In a lit write every photodiode that the bench writes is lit for "
        f"{periphery['exposure_ns']:g} ns, in full scales of {periphery['full_scale_fc']:g} fC: "
        f"{', '.join(light)}. The light ends 400 ns before t1, so that the node has settled when it is "
        "sampled.",
        f"The maximum time step and print step are {max_step:g} ns, {tolerance}.",
    ]
    return [line for paragraph in paragraphs for line in textwrap.wrap(paragraph, 98)]


def _write_deck(template, spec, sizing, corner, cells, own, plan, sweep, max_step, options, marks, description,
                **extra):
    periphery = pixel_periphery(spec, sizing)
    found = [(CDS_CELL, nets) for _, nets in instances(1, 1, lambda name, port: single_cell_lines(CDS_CELL, port))]
    timing = cds.schedule(periphery["exposure_ns"], spec["pixel"]["brightest"], plan)
    lines = []
    for name, windows in timing["lines"].items():
        if name == "rst_b":
            continue
        lines.append((name, diffusion.pwl(windows, "{vdd}")))
        if name == "az" or name.startswith(("sel", "wr")):
            lines.append((f"{name}_b", diffusion.pwl(windows, "0", "{vdd}")))
    lines.append(("rst_b", diffusion.pwl(timing["lines"]["rst_b"], "{vdd}")))
    light = [(k, cds.current_pwl(windows, periphery["full_scale_na"])) for k, windows in timing["light"].items()]

    def probe(k, quantity):
        if quantity == "node":
            return cell.pixel_net(*cell.PIXELS[k])
        return f"pd{k}" if quantity.startswith("pd") else f"x{CDS_CELL}.sfo"

    comment = _write_comment(description, cds.lit_pixels(plan), spec, periphery, max_step, options)
    times = sorted({time for _, _, _, time in timing["samples"]}) if marks else []
    marks = "pwl(0n 0 " + " ".join(f"{time:.10g}n 0" for time in times) + ")" if times else None
    return ENVIRONMENT.get_template(template).render(
        **array_bench(spec, sizing, corner, cells, own, found), **periphery,
        vref=spec["signal"]["vref"], lines=lines, light=light, comment=comment, marks=marks,
        samples=[(name, k, quantity, time, probe(k, quantity)) for name, k, quantity, time in timing["samples"]],
        stop_ns=timing["end"], max_step=f"{max_step:g}",
        options=options, sweep_pixel=plan[0][1] if sweep else None,
        sweep_top=round(max(known.vdd for known in corners().values()) + 0.3, 3), sweep_step=SWEEP_STEP,
        sweep_file=SWEEP_FILE, cell=CDS_CELL, **extra)


def cds_bench(spec, sizing, corner, cells, own, study=None, max_step=WRITE_STEP_NS, options=WRITE_OPTIONS, marks=True):
    """The cds bench, or with study "whole" the deck that it and the pixel bench are held against;
    without marks the samples are not time points of their own, as in the earlier bench."""
    if study is None:
        plan, sweep, title = cds.CDS_WRITES, False, ": the gain error's dark and lit writes"
        order = ", ".join(f"{name} {pixel}" for name, pixel in plan)
        description = (f"Pixels {', '.join(map(str, cds.GAIN_PIXELS))}, whose gain error the rows read, are "
                       f"written in the order {order}; the over-range writes and the follower sweep are the "
                       f"pixel bench's. A run takes about {CDS_SECONDS} s on one thread at tt.")
    elif study == "whole":
        plan, sweep = cds.WHOLE_WRITES, True
        title, description = WRITE_STUDIES[study]
    else:
        raise ValueError(f"no cds study {study!r}")
    return _write_deck("benches/cds.sp.j2", spec, sizing, corner, cells, own, plan, sweep, max_step, options, marks,
                       description, title=title)


def pixel_bench(spec, sizing, corner, cells, own, max_step=WRITE_STEP_NS, options=WRITE_OPTIONS, marks=True):
    plan = cds.PIXEL_WRITES
    order = ", ".join(f"{name} {pixel}" for name, pixel in plan)
    description = (f"The writes come in the order {order}: pixel {cds.AFTER_OVERRANGE_PIXEL} is written lit right "
                   f"after the over-range pixel {cds.OVERRANGE_PIXEL}, so that a write that remembers the one "
                   "before shows in its gain error. The follower is swept first, through the photodiode of "
                   "the first write, which a 1 ohm resistor forces. Three corners only; no Monte Carlo row "
                   f"reads this bench. A run takes about {PIXEL_SECONDS} s on one thread at tt.")
    return _write_deck("benches/pixel.sp.j2", spec, sizing, corner, cells, own, plan, True, max_step, options, marks,
                       description)


# TIME STEP AND TOLERANCE of the comparator and read benches, from their spread at tt and ff_cold
READ_STEP_NS = 40
READ_RELTOL = 1e-4
COMPARATOR_SECONDS = 20  # a run at tt on one thread, for the deck's header
READ_SECONDS = 20
STUDY_TITLES = {
    "whole": (", whole: the comparator bench's reads inside the read bench's pattern",
              "This deck holds the comparator bench against the read bench's whole pattern: the "
              "reference conversion, the four writes, each level's window reads followed by its "
              "conversion over the whole ramp, the kick read and the over-range state. Its "
              "offset_mv must agree with the comparator bench's."),
    "slow": (", slow ramps: one level read at ramps down to a 1024th of the conversion slope",
             "This deck measures the lag's growth with the slope: pixel 2 is written at 0.5 V above "
             "vref before each read, and read in a window at the conversion slope over 1 to 1024, "
             "and the zero-slope rule of the comparator bench is held against the trip error that "
             "these slopes extrapolate to."),
}


def _read_lines(timing):
    lines = []
    for name, windows in timing["lines"].items():
        lines.append((name, diffusion.pwl(windows, "{vdd}")))
        if name == "az" or name.startswith("wr"):
            lines.append((f"{name}_b", diffusion.pwl(windows, "0", "{vdd}")))
    return lines


def _read_deck(template, spec, sizing, corner, cells, own, timing, max_step, reltol, **extra):
    found = [(CDS_CELL, nets) for _, nets in instances(1, 1, lambda name, port: single_cell_lines(CDS_CELL, port))]
    measures = comparator.measures(timing, lambda k: cell.pixel_net(*cell.PIXELS[k]), f"x{CDS_CELL}.in",
                                   f"cmp_{CDS_CELL}")
    return ENVIRONMENT.get_template(template).render(
        **array_bench(spec, sizing, corner, cells, own, found), vref=spec["signal"]["vref"],
        lines=_read_lines(timing), ramp=comparator.ramp_pwl(timing["ramp"]), measures=measures,
        stop_ns=round(timing["end"], 3), max_step=f"{max_step:g}", reltol=f"{reltol:g}", cell=CDS_CELL,
        trip_v=spec["gain_stage"]["trip_v"], move=f"{comparator.MOVE_V_PER_NS * 1000:g}", **extra)


def comparator_bench(spec, sizing, corner, cells, own, study=None, max_step=READ_STEP_NS, reltol=READ_RELTOL):
    """The comparator bench, or with study "whole" or "slow" one of the decks that it is held
    against; max_step (ns) and reltol are the bench's own unless a study of them sets others."""
    if study is None:
        operations, title = comparator.offset_operations(), ": the offset line's levels read in windows"
        levels = ", ".join(f"{level:g}" for level in comparator.LEVELS.values())
        description = (f"The levels {levels} V above vref are written on pixels 1 to 3, and each is read in "
                       "turn in windows at a sixteenth and a quarter of the conversion slope. The middle "
                       "level is also read at a 64th, which gives the lag's exponent, and at the conversion "
                       "slope for the trip delay. These are the zero-slope trips of the offset rows; the "
                       "write-and-read pattern is the read bench's.")
    elif study == "whole":
        operations = comparator.pattern_operations(spec["signal"]["span"], spec["pixel"]["overrange_v"], windows=True)
        title, description = STUDY_TITLES[study]
    elif study == "slow":
        operations = comparator.slow_operations()
        title, description = STUDY_TITLES[study]
    else:
        raise ValueError(f"no comparator study {study!r}")
    _, timing = comparator.schedule_of(spec, operations)
    return _read_deck("benches/comparator.sp.j2", spec, sizing, corner, cells, own, timing, max_step, reltol, title=title,
                      description=description, before=f"{comparator.BEFORE_LSB:g}", seconds=COMPARATOR_SECONDS)


def read_bench(spec, sizing, corner, cells, own, max_step=READ_STEP_NS, reltol=READ_RELTOL):
    span, overrange = spec["signal"]["span"], spec["pixel"]["overrange_v"]
    _, timing = comparator.schedule_of(spec, comparator.pattern_operations(span, overrange))
    return _read_deck("benches/read.sp.j2", spec, sizing, corner, cells, own, timing, max_step, reltol,
                      reference=comparator.REFERENCE_PIXEL,
                      levels=", ".join(f"{level:g}" for level in [*comparator.LEVELS.values(), span]),
                      kick_pixel=comparator.KICK_PIXEL, kick_divisor=comparator.KICK_DIVISOR,
                      overrange_pixel=comparator.OVERRANGE_PIXEL, overrange=f"{overrange:g}", seconds=READ_SECONDS)
