"""Tables of the present kit and code."""

from emmfit.lut.sweep import DEVICES, current_record, differences, table_path
from emmfit.lut.table import TableError, load_planes, load_table, read_record

NAMED = ("device", "process", "temp", "finger_width", "format", "ngspice")
OTHERS = {"models": "the kit's model files differ", "sweep": "the sweep's code differs", "axes": "the axes differ"}


def shown(value):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return f"{value:g}"
    return repr(value)


def check_record(path, record, device, corner, version):
    """Stop unless the record is that of the device at the corner on the present kit and code."""
    expected = current_record(device, corner, version)
    changed = differences(record, expected)
    if changed:
        told = [f"{key} {shown(record.get(key))} where {shown(expected[key])} is expected" if key in NAMED
                else OTHERS[key] for key in changed]
        raise TableError(f"{path}: not the table of {device.name} at {corner.name} on the present kit and code "
                         f"({'; '.join(told)}); sweep it with make tables")


def checked_table(root, device_name, corner, version=None):
    """The table of the device at the corner, refused unless its record is that of the present kit and code."""
    device = DEVICES[device_name]
    path = table_path(root, device, corner)
    table = load_table(path)
    check_record(path, table.record, device, corner, version)
    return table


def checked_planes(root, device_name, corner, figures, vds, vsb, version=None):
    """The planes of the figures around one VDS and VSB, from a table whose record is checked first."""
    device = DEVICES[device_name]
    path = table_path(root, device, corner)
    check_record(path, read_record(path), device, corner, version)
    return load_planes(path, figures, vds, vsb)
