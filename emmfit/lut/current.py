"""Tables of the present kit and code."""

from emmfit.lut.sweep import DEVICES, current_record, differences, table_path
from emmfit.lut.table import TableError, load_table

NAMED = ("device", "process", "temp", "finger_width", "format", "ngspice")
OTHERS = {"models": "the kit's model files differ", "sweep": "the sweep's code differs", "axes": "the axes differ"}


def shown(value):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return f"{value:g}"
    return repr(value)


def checked_table(root, device_name, corner, version=None):
    """The table of the device at the corner, refused unless its record is that of the present kit and code."""
    device = DEVICES[device_name]
    path = table_path(root, device, corner)
    table = load_table(path)
    expected = current_record(device, corner, version)
    changed = differences(table.record, expected)
    if changed:
        told = [f"{key} {shown(table.record.get(key))} where {shown(expected[key])} is expected" if key in NAMED
                else OTHERS[key] for key in changed]
        raise TableError(f"{path}: not the table of {device.name} at {corner.name} on the present kit and code "
                         f"({'; '.join(told)}); sweep it with make tables")
    return table
