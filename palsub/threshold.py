"""Constant-current thresholds and the supply points built on them."""

import json

from . import kit, spice

# Drain bias and current criterion of the specification
VDS = 0.05
CURRENT_PER_SQUARE = 100e-9
SWEEP_END = 1.5
SWEEP_STEP = 0.001

# Geometry of each device class as the cells use it
GEOMETRY = {
    "nfet_01v8": (0.42, 0.15),
    "pfet_01v8": (0.42, 0.15),
    "pfet_01v8_hvt": (0.42, 0.15),
    "special_nfet_01v8": (0.36, 0.15),
}
REFERENCE = ("nfet_01v8", "pfet_01v8")


def corner_name(process, temp, vdd):
    temperature = f"n{abs(int(temp)):02d}" if temp < 0 else f"{int(temp):03d}"
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"{process}_{temperature}C_{volts}"


def criterion(device):
    width, length = GEOMETRY[device]
    return CURRENT_PER_SQUARE * width / length


def deck(models, process, temp, device):
    width, length = GEOMETRY[device]
    polarity = kit.DEVICES[device]
    sign = 1 if polarity == "n" else -1
    return spice.render("threshold.sp", {
        "models": models, "section": kit.SECTIONS[process][0], "temp": temp, "device": device,
        "w": width, "l": length, "vds": sign * VDS, "sweep_end": sign * SWEEP_END,
        "sweep_step": sign * SWEEP_STEP, "polarity": -1 if polarity == "n" else 1,
        "criterion": criterion(device)})


def jobs(models, corners):
    found = []
    for process, temp in corners:
        for device in GEOMETRY:
            name = f"threshold_{process}_{temp}_{device}".replace("-", "n")
            found.append((process, temp, device, spice.Job(name, deck(models, process, temp, device))))
    return found


def measure(models, corners, root, workers):
    """Threshold of every device class at each (process, temperature)."""
    planned = jobs(models, corners)
    results = spice.run_all([job for *_, job in planned], root, workers)
    table, misses = {}, []
    for (process, temp, device, _), result in zip(planned, results):
        key = f"{process}_{temp}"
        entry = table.setdefault(key, {"process": process, "temp": temp, "devices": {}})
        value = result.get("threshold")
        if result.errors or value is None:
            misses.append({"what": f"threshold {device} at {key}", "reason": "; ".join(result.errors) or
                           f"current {result.get('current_end')} A at |VGS| = {SWEEP_END} V never met "
                           f"{criterion(device):.3e} A", "folder": result.folder})
            continue
        entry["devices"][device] = round(abs(value), 4)
    for entry in table.values():
        known = [entry["devices"][name] for name in REFERENCE if name in entry["devices"]]
        entry["vt_ref"] = max(known) if len(known) == len(REFERENCE) else None
    return table, misses


def supplies(table, corners):
    """Supply points: a fixed vdd, or k times V_T,ref rounded to 10 mV."""
    points = []
    for corner in corners:
        reference = table[f"{corner['process']}_{corner['temp']}"]["vt_ref"]
        if "vdd" in corner:
            vdd, k = corner["vdd"], None
        else:
            if reference is None:
                raise kit.KitError(f"corner {corner['process']} {corner['temp']} C: no V_T,ref, so k has no supply")
            k = corner["k"]
            vdd = round(k * reference, 2)
        points.append({"corner": corner_name(corner["process"], corner["temp"], vdd),
                       "process": corner["process"], "temp": corner["temp"], "k": k, "vdd": vdd,
                       "vt_ref": reference})
    return points


def write(path, table, points, misses, unseen=()):
    with open(path, "w") as handle:
        json.dump({"corners": table, "supplies": points, "misses": misses, "unseen": list(unseen)}, handle, indent=1)
