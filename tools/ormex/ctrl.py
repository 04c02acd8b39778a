import re
from dataclasses import dataclass

_SUMMARY = re.compile(r"summary checks=(\d+) failures=(\d+) unknown_outputs=(\d+)")
_GROUP = re.compile(r"group (\w+) checks=(\d+) failures=(\d+) unknown_outputs=(\d+)")


class CtrlBenchError(ValueError):
    pass


@dataclass
class BenchSummary:
    checks: int
    failures: int
    unknown_outputs: int
    groups: dict


def read_summary(text):
    """Figures of the configuration logic's testbench output.

    Every `group` line and the single `summary` line must be whole, and the summary must equal
    the sum of the groups, so a truncated or interleaved log cannot pass as a clean run.
    """
    summaries, groups = [], {}
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("timeout"):
            raise CtrlBenchError(f"the testbench timed out: {line}")
        if line.startswith("summary"):
            match = _SUMMARY.fullmatch(line)
            if not match:
                raise CtrlBenchError(f"garbled summary line: {line!r}")
            summaries.append(tuple(int(x) for x in match.groups()))
        elif line.startswith("group"):
            match = _GROUP.fullmatch(line)
            if not match:
                raise CtrlBenchError(f"garbled group line: {line!r}")
            name = match.group(1)
            if name in groups:
                raise CtrlBenchError(f"group {name} reported twice")
            groups[name] = tuple(int(x) for x in match.groups()[1:])

    if not summaries:
        raise CtrlBenchError("no summary line: the testbench did not finish")
    if len(summaries) > 1:
        raise CtrlBenchError(f"{len(summaries)} summary lines, expected one")
    if not groups:
        raise CtrlBenchError("no group lines before the summary")

    checks, failures, unknown = summaries[0]
    totals = tuple(sum(g[i] for g in groups.values()) for i in range(3))
    if totals != (checks, failures, unknown):
        raise CtrlBenchError(
            f"summary {checks, failures, unknown} differs from the sum of its groups {totals}")
    if checks == 0 or any(g[0] == 0 for g in groups.values()):
        raise CtrlBenchError("a group made no checks")
    return BenchSummary(checks, failures, unknown, groups)
