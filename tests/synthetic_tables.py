"""Small tables of made-up figures for the reader's tests."""

import json

import numpy as np

LENGTHS = (0.15, 0.18, 0.185, 0.35, 1.0)
MODELS = ("card.1", "card.1", "card.2", "card.2", "card.2")
VGS = (0.0, 0.5, 1.0, 1.5, 2.0)
VDS = (0.0, 0.005, 0.5, 1.0, 2.0)
VSB = (0.0, 0.9, 1.8)
FINGER_WIDTH = 2.0


def record(**changes):
    entry = {
        "format": 1,
        "device": "nfet_01v8",
        "process": "tt",
        "temp": 27,
        "finger_width": FINGER_WIDTH,
        "ngspice": "45",
        "models": {"models_fet.spice": "0" * 64},
        "axes": {"l": list(LENGTHS), "vgs": list(VGS), "vds": list(VDS), "vsb": list(VSB)},
        "sweep": "0" * 64,
        "models_of_l": list(MODELS),
        "rs": [34.0] * len(LENGTHS),
        "rd": [34.0] * len(LENGTHS),
        "steps": [],
        "seconds": 1.0,
    }
    entry.update(changes)
    return entry


def arrays(entry):
    """Figures that follow power laws in L, so that interpolation in log L is exact."""
    axes = entry["axes"]
    length, vsb, vds, vgs = np.meshgrid(*(np.array(axes[name], dtype=float) for name in ("l", "vsb", "vds", "vgs")), indexing="ij")
    overdrive = np.log1p(np.exp((vgs - 0.5 - 0.1 * vsb) / 0.1)) * 0.1
    current = 1e-4 * overdrive ** 2 / length * np.tanh(5 * vds) + 1e-12 * (vds > 0)
    values = {
        "id": current,
        "gm": 2e-4 * overdrive / length * np.tanh(5 * vds) + 1e-11 * (vds > 0) + 1e-12,
        "gds": 1e-6 / length ** 2 + 1e-9 * vgs,
        "gmb": 1e-5 / length + 1e-9 * vgs,
        "cgg": 1e-14 * length,
        "cgs": 0.6e-14 * length,
        "cgd": 0.1e-14 * length,
        "cdd": 1e-15 * (1 + length),
        "vth": 0.5 + 0.1 * vsb + 0.01 * length,
        "qg": 1e-14 * length * (vgs - 0.3),
    }
    values["ron"] = 1e3 * length[:, :, 0, :] * (1 + vsb[:, :, 0, :]) / (0.1 + vgs[:, :, 0, :])
    return values


def write_table(path, entry=None, values=None, raw_record=None):
    entry = entry or record()
    values = values if values is not None else arrays(entry)
    text = raw_record if raw_record is not None else json.dumps(entry)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, record=np.array(text), **values)
    return path
