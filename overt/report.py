# Per-corner report

from pathlib import Path

from .characterise import STEPS
from .measure.reset import SIDES
from .measure.constraints import option_error


def write(folder, corners, results):
    """build/report/KIT/CORNER.md for every corner, and report.md that lists them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    index = ["# Characterisation report", "", "| kit | corner | cells written | cells left out | CPU s |", "|---|---|---|---|---|"]
    for corner in corners:
        own = [result for result in results if result.corner == corner]
        path = folder / corner.kit / f"{corner.name}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(corner_text(corner, own))
        total = sum(sum(result.cpu.values()) for result in own)
        written = sum(1 for result in own if not result.error)
        index.append(f"| {corner.kit} | [{corner.name}]({corner.kit}/{corner.name}.md) | {written} | {len(own) - written} | {total:.1f} |")
    target = folder / "report.md"
    target.write_text("\n".join(index) + "\n")
    return target


def cost_table(results):
    """CPU seconds and transients of each step of each cell, as Markdown lines."""
    lines = ["| cell | corner | " + " | ".join(STEPS) + " | total |", "|---|---|" + "---|" * (len(STEPS) + 1)]
    for result in results:
        cells = [f"{result.cpu.get(step, 0.0):.1f} s, {result.transients.get(step, 0)}" for step in STEPS]
        lines.append(f"| {result.cell.name} | {result.corner.name} | " + " | ".join(cells)
                     + f" | {sum(result.cpu.values()):.1f} s, {sum(result.transients.values())} |")
    return lines


def corner_text(corner, results):
    lines = [f"# {corner.kit} {corner.name}", "",
             f"Process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C"
             + (", extrapolated beyond the kit's shipped range." if corner.extrapolated else "."), ""]

    # benchmark
    lines += ["## CPU time", "",
              "CPU seconds and transient analyses of the ngspice runs that made each cell's tables "
              "(a cached run counts what it took when it ran).", ""]
    lines += cost_table(results)
    lines.append("")

    # status
    lines += ["## Cells", ""]
    for result in results:
        if result.error:
            lines.append(f"- {result.cell.name}: left out of the library. {result.error}")
        else:
            lines.append(f"- {result.cell.name}: written on a {len(result.slews)} by {len(result.loads)} grid of slew and load, "
                         f"constraints on {len(result.constraint_slews)} by {len(result.constraint_slews)} slews.")
    lines.append("")

    # clear side states
    for result in results:
        if result.clear_sides:
            names = ", ".join(f"clock {SIDES[side][0]} and data {SIDES[side][1]}" for side in result.clear_sides)
            lines += [f"The clear arcs of {result.cell.name} were simulated in all four clock and data levels at the four "
                      f"corners of the grid, and inside it only in the levels that were slowest at a corner ({names}).", ""]

    # searches
    for result in results:
        if not result.searches:
            continue
        widest = max(record["bracket"] for record in result.searches)
        error = option_error(result.corner.kit)
        steps = [record["steps"] for record in result.searches]
        lines += [f"## Setup and hold of {result.cell.name}", "",
                  f"{len(steps)} searches for a 10 % push-out of clock-to-Q over its value with the data held, each but "
                  f"the first of its kind seeded from the search before it, and closed by regula falsi to a bracket of at "
                  f"most 1 ps. They took "
                  f"{sum(steps)} transients, {min(steps)} to {max(steps)} a search, {sum(steps) / len(steps):.1f} on average. "
                  f"The widest final bracket is {widest * 1e12:.3g} ps, and the simulator options move a value by up to "
                  f"{error * 1e12:.3g} ps against a run at reltol 1e-5, so the resolution is {max(widest, error) * 1e12:.3g} ps. "
                  "The value written is the passing end of each bracket.", "",
                  "| pin | kind | data edge | clock slew | data slew | value | bracket | transients |",
                  "|---|---|---|---|---|---|---|---|"]
        for record in result.searches:
            lines.append(f"| {record['pin']} | {record['kind']} | {record['edge']} | {record['clock_slew'] * 1e12:.4g} ps "
                         f"| {record['data_slew'] * 1e12:.4g} ps | {record['value'] * 1e12:.2f} ps | {record['bracket'] * 1e12:.2f} ps "
                         f"| {record['steps']} |")
        lines.append("")
    return "\n".join(lines)
