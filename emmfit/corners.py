"""Model headers for one corner."""

from emmfit.kit import kit_folder

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("low", "nom", "high")


class CornerError(Exception):
    """A corner that names no model set of the kit."""


def header(process, vdd, temp, res="nom", cap="nom"):
    """The lines that load the kit's models at one corner, without mismatch."""
    if process not in PROCESSES:
        raise CornerError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    for name, level in (("res", res), ("cap", cap)):
        if level not in LEVELS:
            raise CornerError(f"{name} {level!r} is not one of {', '.join(LEVELS)}")
    folder = kit_folder("libs.tech/combined/continuous")
    files = [
        f"parameters_fet_{process}.spice",
        f"parameters_res_{res}.spice",
        f"parameters_cap_{cap}.spice",
        "models_global.spice",
        "models_fet.spice",
        "models_capacitors.spice",
    ]
    lines = [f"* {process}, {vdd:g} V, {temp:g} C, res {res}, cap {cap}"]
    lines.append(".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1")
    for name in files:
        path = folder / name
        if not path.is_file():
            raise CornerError(f"{path}: model file missing")
        lines.append(f".include {path}")
    lines.append(f".temp {temp:g}")
    lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"
