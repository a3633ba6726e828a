# Cost and failures of a cell from made-up pool results

from pathlib import Path

import pytest

from overt import pool, report
from overt.characterise import characterise, context_of, decks_of
from overt.measure import settle
from overt.corner import Corner
from overt.errors import SpiceError

ROOT = Path(__file__).resolve().parents[1]
IHP = Corner("typ_1p20V_25C", "ihp-sg13g2", "tt", 1.20, 25)
ASAP7 = Corner("tt_0p70V_25C", "asap7", "tt", 0.70, 25)


class FakePool:
    """pool.run in place: every deck finishes with made-up cost and no values, except the named ones, which fail.

    A failed deck keeps a cost of its own, unless its reason is given as (reason, 0.0, 0), as for a run that never started."""

    def __init__(self, failing):
        self.failing = failing
        self.calls = []
        self.costs = {}
        self.texts = {}

    def __call__(self, decks, build, jobs=1, progress=print, keep_going=False, scheduler=None):
        decks = list(decks)
        self.calls.append([deck.name for deck in decks])
        results = []
        for deck in decks:
            self.texts[deck.name] = deck.text
            step = deck.name.rsplit("/", 1)[1]
            # Give each deck its own cost, so that a sum over the wrong decks cannot match
            seconds, transients = 1.5 + 0.25 * len(self.costs), 2 + len(self.costs) % 5
            if step in self.failing:
                reason = self.failing[step]
                if isinstance(reason, tuple):
                    reason, seconds, transients = reason
                self.costs[deck.name] = seconds, transients
                results.append(SpiceError(f"{deck.name}: {reason} (log build/runs/failed/{step}.log)", seconds, transients))
                continue
            self.costs[deck.name] = seconds, transients
            results.append(pool.Result(deck.name, {}, "", seconds, transients, False))
        return results

    def spent(self, result, group):
        """CPU seconds and transients of every run of one group of a cell, the failed ones too."""
        finished = [self.costs[name] for name in result.decks.get(group, []) if name in self.costs]
        return sum(seconds for seconds, _ in finished), sum(transients for _, transients in finished)


def run(monkeypatch, tmp_path, corner, name, failing):
    fake = FakePool(failing)
    monkeypatch.setattr(pool, "run", fake)

    # The made-up settling run gives no values, so its parse is replaced by a settled figure of 1 ns
    monkeypatch.setattr(settle, "parse", lambda context, result: (1e-9, 1.0))
    lines = []
    results = characterise([corner], {corner.kit: [name]}, ROOT, progress=lines.append, build=tmp_path)
    for line in lines:
        print(line)
    assert len(results) == 1
    print(f"error: {results[0].error}")
    print("\n".join(report.cost_table(results)))
    return fake, results[0]


def row(result):
    line = report.cost_table([result])[2]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    return dict(zip(report.STEPS + ("total",), cells[2:]))


def test_failed_decks_in_two_steps_keep_the_cost_of_every_run(monkeypatch, tmp_path):
    failing = {"clear-corners-1": 'ngspice printed "timestep too small"', "setup-hold-2": "measure hold_r0 failed"}
    fake, result = run(monkeypatch, tmp_path, IHP, "sg13g2_dfrbp_1", failing)

    # The inner clear decks wait for both corner decks, so the second pool call has nothing to run
    assert fake.calls[2] == []
    assert result.status == {"settle": "done", "clock-to-q": "done", "clear": "failed", "clear-inner": "not run", "pins": "done",
                             "leakage": "done", "setup-hold": "failed"}
    for group in ("settle", "clock-to-q", "clear", "pins", "leakage", "setup-hold"):
        seconds, transients = fake.spent(result, group)
        assert seconds > 0 and transients > 0, group
        assert result.cpu[group] == pytest.approx(seconds, abs=0.001), group
        assert result.transients[group] == transients, group
    assert "clear-inner" not in result.cpu
    assert sum(result.cpu.values()) == pytest.approx(sum(seconds for seconds, _ in fake.costs.values()), abs=0.001)

    # Both failed decks and their reasons are in the one-line error
    assert "\n" not in result.error
    assert "sg13g2_dfrbp_1/clear-corners-1: ngspice printed \"timestep too small\"" in result.error
    assert "sg13g2_dfrbp_1/setup-hold-2: measure hold_r0 failed" in result.error
    assert result.error.startswith("2 failures: ")

    cells = row(result)
    clear_seconds, clear_transients = fake.spent(result, "clear")
    hold_seconds, hold_transients = fake.spent(result, "setup-hold")
    assert cells["clear"] == f"failed ({clear_seconds:.1f} s, {clear_transients}), inner arcs not run"
    assert cells["setup-hold"] == f"failed ({hold_seconds:.1f} s, {hold_transients})"

    # The failed decks' own runs are in the cost
    for name in ("clear-corners-1", "setup-hold-2"):
        seconds, transients = next(cost for deck, cost in fake.costs.items() if deck.endswith(name))
        assert seconds > 0 and transients > 0, name
    hold_finished = sum(fake.costs[deck][0] for deck in result.decks["setup-hold"] if not deck.endswith("setup-hold-2"))
    assert result.cpu["setup-hold"] > hold_finished + 1.0
    assert cells["clock-to-q"] == "{:.1f} s, {}".format(*fake.spent(result, "clock-to-q"))
    assert cells["total"].endswith(" (part failed)")
    assert cells["total"].startswith(f"{sum(result.cpu.values()):.1f} s, {sum(result.transients.values())}")


def test_a_step_whose_every_deck_failed_reads_failed_alone(monkeypatch, tmp_path):
    failing = {"leakage": ("cannot start ngspice: No such file or directory", 0.0, 0)}
    fake, result = run(monkeypatch, tmp_path, IHP, "sg13g2_dfrbp_1", failing)
    assert result.status["leakage"] == "failed"
    assert result.cpu["leakage"] == 0 and result.transients["leakage"] == 0
    assert row(result)["leakage"] == "failed"

    # The made-up clear decks print no values, so the clear levels fail as well, after the failed deck
    parts = result.error.removeprefix("2 failures: ").split("; ")
    assert parts[0] == ("ihp-sg13g2/typ_1p20V_25C/sg13g2_dfrbp_1/leakage: cannot start ngspice: No such file or directory "
                        "(log build/runs/failed/leakage.log)")
    assert "clear-corners-0" in parts[1] and "printed no value" in parts[1]


def test_clear_levels_that_cannot_be_read_leave_the_inner_arcs_not_run(monkeypatch, tmp_path):
    # Every deck finishes, but with no values, so the slowest clear levels of the grid corners cannot be chosen
    fake, result = run(monkeypatch, tmp_path, IHP, "sg13g2_dfrbp_1", {})
    assert fake.calls[2] == []
    assert result.status["clear"] == "done" and result.status["clear-inner"] == "not run"
    assert "clear-corners-0" in result.error and "printed no value" in result.error
    cells = row(result)
    assert cells["clear"] == "{:.1f} s, {}, inner arcs not run".format(*fake.spent(result, "clear"))
    assert cells["total"].endswith(" (part not run)")


def test_steps_a_cell_does_not_have_read_none(monkeypatch, tmp_path):
    # The ASAP7 flip-flop has no clear pin, and the kit has no leakage bench
    failing = {"setup-hold-0": "measure setup_r0 failed"}
    fake, result = run(monkeypatch, tmp_path, ASAP7, "DFFHQNx1_ASAP7_75t_R", failing)
    assert result.status["clear"] == result.status["clear-inner"] == result.status["leakage"] == "none"
    cells = row(result)
    assert cells["clear"] == "none" and cells["leakage"] == "none"
    assert cells["pins"] == "{:.1f} s, {}".format(*fake.spent(result, "pins"))
    assert cells["setup-hold"].startswith("failed (")
    assert "setup-hold-0: measure setup_r0 failed" in result.error


def test_a_failed_settling_run_leaves_every_other_step_not_run(monkeypatch, tmp_path):
    failing = {"settle": 'ngspice printed "timestep too small"'}
    fake, result = run(monkeypatch, tmp_path, IHP, "sg13g2_dfrbp_1", failing)
    assert fake.calls[0] == ["ihp-sg13g2/typ_1p20V_25C/sg13g2_dfrbp_1/settle"] and not any(fake.calls[1:])
    assert result.status["settle"] == "failed"
    assert all(state == "not run" for group, state in result.status.items() if group != "settle")
    seconds, transients = fake.spent(result, "settle")
    assert seconds > 0 and result.cpu["settle"] == pytest.approx(seconds, abs=0.001)
    assert result.transients["settle"] == transients
    assert result.error.startswith("ihp-sg13g2/typ_1p20V_25C/sg13g2_dfrbp_1/settle: ngspice printed")
    cells = row(result)
    assert cells["settle"] == f"failed ({seconds:.1f} s, {transients})"
    assert cells["clock-to-q"] == "not run"
    assert cells["total"].endswith(" (part failed)")


def test_an_unsettled_cell_keeps_the_cost_of_its_tries(monkeypatch, tmp_path):
    fake = FakePool({})
    monkeypatch.setattr(pool, "run", fake)
    results = characterise([IHP], {IHP.kit: ["sg13g2_dfrbp_1"]}, ROOT, progress=print, build=tmp_path)
    result = results[0]
    print(result.error)
    assert "try 1 ran no transient" in result.error or "had not settled" in result.error
    assert result.status["settle"] == "failed"
    assert result.cpu["settle"] == pytest.approx(fake.spent(result, "settle")[0], abs=0.001)


# The pace of each cell

def test_every_bench_runs_at_the_pace_of_its_own_cell(monkeypatch, tmp_path):
    fake = FakePool({})
    monkeypatch.setattr(pool, "run", fake)

    # Give the two cells unequal settling times, so that a pace taken from the wrong cell or left at 1 shows
    times = {"sg13g2_dfrbp_1": 9e-9, "sg13g2_dfrbp_2": 6.5e-9}
    monkeypatch.setattr(settle, "parse", lambda context, result: (times[context.cell.name], settle.pace(times[context.cell.name])))
    lines = []
    results = characterise([IHP], {IHP.kit: list(times)}, ROOT, progress=lines.append, build=tmp_path)
    for line in lines:
        print(line)
    assert [result.cell.name for result in results] == list(times)

    for result in results:
        name = result.cell.name
        pace = settle.pace(times[name])
        print(f"{name}: settling time {result.settle * 1e9:g} ns, pace {result.pace:g}")
        assert pace > 1
        assert result.settle * 1e9 == pytest.approx(times[name] * 1e9, abs=1e-9)
        assert result.pace == pace
        assert any(f"{name} (settling time {times[name] * 1e9:.3g} ns, pace {pace:g})" in line for line in lines)

        # Render every step's decks at the cell's pace and at 1, and find the first in the pool
        context = context_of(IHP, name, ROOT)
        context.pace = pace
        slow = decks_of(context)
        context.pace = 1.0
        quick = decks_of(context)
        for step, decks in slow.items():
            for deck, unpaced in zip(decks, quick[step], strict=True):
                assert fake.texts[deck.name] == deck.text != unpaced.text, deck.name
        print(f"{name}: {sum(map(len, slow.values()))} decks ran at pace {pace:g}")


# The cells of one corner

def test_a_corner_with_its_own_cells_runs_only_those(monkeypatch, tmp_path):
    fake = FakePool({})
    monkeypatch.setattr(pool, "run", fake)
    monkeypatch.setattr(settle, "parse", lambda context, result: (1e-9, 1.0))
    own = Corner("typ_1p20V_25C", "ihp-sg13g2", "tt", 1.20, 25, cells=("sg13g2_dfrbp_2",))
    every = Corner("slow_1p08V_125C", "ihp-sg13g2", "ss", 1.08, 125)
    cells = {"ihp-sg13g2": ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"], "sky130": ["sky130_fd_sc_hd__dfxtp_1"]}
    results = characterise([own, every], cells, ROOT, progress=print, build=tmp_path)
    pairs = [(result.corner.name, result.cell.name) for result in results]
    print(pairs)
    assert pairs == [("typ_1p20V_25C", "sg13g2_dfrbp_2"), ("slow_1p08V_125C", "sg13g2_dfrbp_1"), ("slow_1p08V_125C", "sg13g2_dfrbp_2")]
    ran = {name.rsplit("/", 1)[0] for call in fake.calls for name in call}
    assert ran == {"ihp-sg13g2/typ_1p20V_25C/sg13g2_dfrbp_2", "ihp-sg13g2/slow_1p08V_125C/sg13g2_dfrbp_1",
                   "ihp-sg13g2/slow_1p08V_125C/sg13g2_dfrbp_2"}


def test_the_error_section_follows_the_cells_of_a_corner(tmp_path):
    corner = Corner("typ_1p20V_25C", "ihp-sg13g2", "tt", 1.20, 25, cells=("sg13g2_dfrbp_2",))
    path = tmp_path / "report/ihp-sg13g2/typ_1p20V_25C.md"
    path.parent.mkdir(parents=True)
    path.write_text("# ihp-sg13g2 typ_1p20V_25C\n\n" + "\n".join(report.errors_placeholder(corner)) + "\n## CPU time\n")
    report.write_errors(tmp_path / "report", [corner], {"ihp-sg13g2": ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"]}, tmp_path)
    text = path.read_text()
    print(text)
    assert "sg13g2_dfrbp_2 was left out of the library at this corner" in text
    assert "sg13g2_dfrbp_1" not in text
