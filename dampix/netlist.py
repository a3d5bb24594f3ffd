from pathlib import Path

from dampix import gain_stage, noise, render, spec as specification


def write_all(build, spec_path=specification.DEFAULT, sizing_path=None):
    spec = specification.load(spec_path)
    build = Path(build)
    sizing = gain_stage.load(sizing_path or build / "sizing.json")
    (build / "cells").mkdir(parents=True, exist_ok=True)
    (build / "benches").mkdir(parents=True, exist_ok=True)
    tt = render.corners()["tt"]
    texts = {
        build / "cells" / "dampix_gain.spice": render.gain_cell(sizing),
        build / "cells" / "dampix_cell.spice": render.cell_netlist(sizing),
        build / "benches" / "gain.sp": render.gain_bench(spec, sizing, tt, "../cells", own=False),
        build / "benches" / "diffusion.sp": render.diffusion_bench(spec, sizing, tt, "../cells", own=False),
        build / "benches" / "kernel.sp": render.kernel_bench(spec, sizing, tt, "../cells", own=False),
        build / "benches" / "cds.sp": render.cds_bench(spec, sizing, tt, "../cells", own=False),
        build / "benches" / "pixel.sp": render.pixel_bench(spec, sizing, tt, "../cells", own=False),
        build / "benches" / "noise.sp": noise.noise_bench(spec, sizing, tt, "../cells", own=False),
        build / "benches" / "comparator.sp": render.comparator_bench(spec, sizing, tt, "../cells", own=False),
        build / "benches" / "read.sp": render.read_bench(spec, sizing, tt, "../cells", own=False),
    }
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)
