"""Figures of the sequencer's logic bench and flow."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class ReportError(ValueError):
    pass


def figures(text, names, kind=int):
    """Each named figure, printed exactly once as 'name = value'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ReportError(f"{name} is printed twice")
        try:
            number = kind(value)
        except ValueError:
            raise ReportError(f"{name}: cannot read {value!r}") from None
        if not math.isfinite(number):
            raise ReportError(f"{name}: {value!r} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"no line for {', '.join(missing)}")
    return found


def counts(text, names):
    """Named counts, none of them negative."""
    found = figures(text, names, int)
    for name, number in found.items():
        if number < 0:
            raise ReportError(f"{name} = {number} is negative")
    return found


def route_violations(metrics, drc_report):
    """Detailed-route DRC and antenna violations, with the DRC count checked against its report."""
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    found = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics: {key} is {value!r}, not a count")
        found[key] = value
    listed = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    if listed != found[keys[0]]:
        raise ReportError(f"the DRC report lists {listed} violations, the route metrics {found[keys[0]]}")
    return found[keys[0]] + found[keys[1]]


def worst_slack(text, name):
    """One slack figure printed by a timing run, refused when the timer found no constrained path."""
    value = figures(text, [name], float)[name]
    if abs(value) > 1e6:
        raise ReportError(f"{name} = {value}: no constrained path")
    return value
