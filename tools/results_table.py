import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
EXTRACTED_CORE = "schematic, CSA core extracted"
ORIGINS = {
    "model_agreement": "model against the same transistors",
    "csa_pm_drawn": "extracted layout",
    "ctrl_bench": "RTL in Icarus",
    "ctrl_reset": "RTL in Icarus",
    "ctrl_setup": "routed layout, OpenSTA",
    "ctrl_hold": "routed layout, OpenSTA",
    "ctrl_route": "routed layout",
    "ctrl_routed_bench": "routed netlist in Icarus",
    "ctrl_routed_reset": "routed netlist in Icarus",
    "model_spread": "model against the same transistors",
}


class TableError(ValueError):
    pass


def limits(config):
    """Each [[spec]] row of a configuration and of the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    for include in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(limits(ROOT / include))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table (row, where, value, unit)")
        values = {}
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {record['row']} at {record['where']} is not a number") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def margin(spec, values):
    """Least distance to a bound over the values, in the row's unit; negative when one is missed."""
    gaps = []
    for value in values:
        if "min" in spec:
            gaps.append(value - spec["min"])
        if "max" in spec:
            gaps.append(spec["max"] - value)
    if not gaps:
        return None
    return min(gaps)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return "reported"


def number(value, count=False):
    if count and value == int(value):
        return str(int(value))
    text = f"{value:.4g}"
    return text if "." in text or "e" in text else f"{text}.0"


def table(specs, values, runs):
    lines = ["| Row | Figure | Limit | tt | ss_cold | ff_hot | Least margin | Origin | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        found = values.get(name)
        if not found:
            continue
        cells = []
        count = not spec.get("unit")
        for corner in CORNERS:
            wheres = [where for where, _, _ in found if where.split()[0] == corner]
            at = [value for where, value, _ in found if where.split()[0] == corner]
            if not at:
                cells.append("")
            elif len(at) == 1:
                cells.append(number(at[0], count))
            else:
                # several values at a corner are mismatch samples or a row's points of `at`
                samples = {where.split("sample")[-1] for where in wheres if "sample" in where}
                points = {word for where in wheres for word in where.split() if "=" in word}
                what = [f"{len(samples)} samples"] * bool(samples) + [f"{len(points)} points"] * bool(points)
                cells.append(f"{number(min(at))} to {number(max(at))} ({', '.join(what) or f'{len(at)} values'})")
        least = None if spec.get("stretch") else margin(spec, [value for _, value, _ in found])
        least_text = "" if least is None else f"{number(least, count)} {spec.get('unit', '')}".strip()
        origin = ORIGINS.get(name, EXTRACTED_CORE)
        lines.append(f"| {name} | {spec['figure']} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {least_text} | {origin} | {runs[name]} |")
    return "\n".join(lines)


def main(paths):
    if not paths:
        raise SystemExit("give one or more values.csv files of sign-off runs")
    specs = {}
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if not config.name.endswith(".limits.toml"):
            specs.update(limits(config))
    values, runs = {}, {}
    for path in paths:
        found = read_values(path)
        values.update(found)
        config = Path(path).resolve().parents[1].name
        runs.update({name: f"signoff run signoff/{config}.toml" for name in found})
    print(table(specs, values, runs))


if __name__ == "__main__":
    main(sys.argv[1:])
