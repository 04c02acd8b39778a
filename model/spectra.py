# Device noise spectra of a block run, read from ngspice's ascii raw file of a .noise spectrum plot

import re
from pathlib import Path

import numpy as np

from tools.ormex.noise import device_path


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
    """Device path of a per-device output noise vector of a spectrum plot, or None (noise.device_path)."""
    return device_path(name, "onoise")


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
