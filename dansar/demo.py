"""A few conversions of the schematic converter at the typical corner, without signoff."""

from __future__ import annotations

import os
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dansar import measure  # noqa: E402
from dansar.converter import Converter  # noqa: E402

CODES = (100, 512, 900)
MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def header(kit: Path) -> str:
    lines = ["* typical corner, 1.8 V, 27 C"]
    lines += [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                              "process_mc_factor=1", "mismatch_factor=1")]
    for model in MODELS:
        path = kit / model
        if not path.is_file():
            raise FileNotFoundError(f"missing kit model {path}")
        lines.append(f".include {path}")
    lines += [".temp 27", ".param vdd=1.8", ".param vref=1.0"]
    return "\n".join(lines) + "\n"


def cells() -> str:
    """The schematics of the cells that the sign-off configuration lists."""
    config = tomllib.loads((ROOT / "signoff" / "dansar.toml").read_text())
    pattern = config["library"]["schematic"]
    return "".join((ROOT / pattern.format(cell=cell)).read_text() for cell in config["library"]["cells"])


def main() -> int:
    if not os.environ.get("PDK_ROOT"):
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    work = ROOT / "build" / "demo"
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(header(kit))
    (work / "cells.spice").write_text(cells())

    began = time.monotonic()
    converter = Converter(work, str(work / "header.spice"), str(work / "cells.spice"), ROOT, 1.8, 1.0)
    try:
        inputs = [measure.code_centre(code, 1.0) for code in CODES]
        codes, _ = converter.convert(inputs)
    finally:
        converter.close()
    print(f"{'input (mV)':>11} {'code':>6} {'ideal':>6}")
    for vdiff, code in zip(inputs, codes):
        print(f"{vdiff * 1e3:11.2f} {code:6d} {measure.ideal_code(vdiff, 1.0):6d}")
    print(f"three conversions with all trim counts at zero, schematic, typical corner, "
          f"{(time.monotonic() - began) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
