# Per-corner report

from pathlib import Path

from .characterise import STEPS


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


def corner_text(corner, results):
    lines = [f"# {corner.kit} {corner.name}", "",
             f"Process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C"
             + (", extrapolated beyond the kit's shipped range." if corner.extrapolated else "."), ""]

    # benchmark
    lines += ["## CPU time", "", "CPU seconds of the ngspice runs that made each cell's tables (a cached run counts the seconds it took when it ran).", "",
              "| cell | " + " | ".join(STEPS) + " | total | transients |", "|---|" + "---|" * (len(STEPS) + 2)]
    for result in results:
        seconds = [result.cpu.get(step, 0.0) for step in STEPS]
        lines.append(f"| {result.cell.name} | " + " | ".join(f"{value:.1f}" for value in seconds)
                     + f" | {sum(seconds):.1f} | {sum(result.transients.values())} |")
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

    # searches
    searched = [record for result in results for record in result.searches]
    if searched:
        widest = max(record["bracket"] for record in searched)
        lines += ["## Setup and hold searches", "",
                  f"{len(searched)} searches by bisection to a 10 % push-out of clock-to-Q over its value with the data edge "
                  f"well away. The widest final bracket is {widest * 1e12:.3g} ps, and the value written is its passing end.", ""]
    return "\n".join(lines)
