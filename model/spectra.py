# Device noise spectra of a block run, read from ngspice's ascii raw file of a .noise spectrum plot

import re
from pathlib import Path

import numpy as np

MOS_PARTS = {"id", "1overf", "igs", "igd", "igb", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RES_HALVES = ("rbody", "rhead")


class SpectrumError(ValueError):
    """The raw file or a spectrum in it cannot be used."""


def read_raw(path):
    """({vector name: values}) of the first plot of an ascii raw file with real values."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SpectrumError(f"{path} is not an ascii raw file: {error}") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and len(numbers) % count == 0:
            words = words[1:]
        if len(words) != 1:
            raise SpectrumError(f"{path}: value line {line!r} is not one number")
        try:
            numbers.append(float(words[0].split(",")[0]))
        except ValueError:
            raise SpectrumError(f"{path}: value line {line!r} is not a number") from None
    if len(numbers) != count * points or len(names) != count:
        raise SpectrumError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def device_of(name):
    """Device path of a per-device output noise vector, or None for a part, a half's split or a total.

    ngspice 45 names a BSIM4 device onoise.m.PATH.MODEL (its parts add .id, .1overf, ...), a kit
    resistor's halves onoise_r.PATH.rbody and .rhead, a diode onoise_d.PATH, a plain resistor onoise_rNAME.
    """
    if name.startswith("onoise.m."):
        parts = name[len("onoise.m."):].split(".")
        if len(parts) < 2 or parts[-1] in MOS_PARTS:
            return None
        return ".".join(parts[:-1])
    if name.startswith("onoise_r."):
        path, _, half = name[len("onoise_r."):].rpartition(".")
        return path if half in RES_HALVES and path else None
    if name.startswith("onoise_d."):
        device = name[len("onoise_d."):]
        return None if "_" in device.rpartition(".")[2] else device
    if name.startswith("onoise_r") and not name.endswith(("_1overf", "_thermal")) and name != "onoise_r":
        return name[len("onoise_"):]
    return None


def device_power(vectors):
    """{device path: output noise power density in V^2/Hz} of the raw file's per-device vectors."""
    power = {}
    for name, values in vectors.items():
        device = device_of(name)
        if device is None:
            continue
        if not (np.all(np.isfinite(values)) and np.all(values >= 0)):
            raise SpectrumError(f"{name} holds a value that is not a noise density")
        power[device] = power.get(device, 0.0) + values * values
    if not power:
        raise SpectrumError("the raw file names no device")
    return power


def group_power(power, pattern, rename=lambda device: device):
    """Sum of the power spectra of the devices whose renamed path matches pattern in full. None matching is an error."""
    found = [values for device, values in power.items() if re.fullmatch(pattern, rename(device))]
    if not found:
        raise SpectrumError(f"no device of the block matches {pattern!r}")
    return np.sum(found, axis=0)
