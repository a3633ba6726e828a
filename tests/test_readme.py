# The README's example of a corner list of your own

import re
from pathlib import Path

from overt import config
from overt.kits import adapter

ROOT = Path(__file__).resolve().parents[1]


def example_files():
    """{file name: text} of the files that the README's example writes with cat and a here-document."""
    text = (ROOT / "README.md").read_text()
    found = dict(re.findall(r"cat > (\S+) <<'EOF'\n(.*?)\nEOF\n", text, re.S))
    print(sorted(found))
    return found


def test_the_example_lists_load_and_take_the_shipped_neighbour_s_grids(tmp_path):
    files = example_files()
    assert sorted(files) == ["my_cells.toml", "my_corners.toml"]
    for name, text in files.items():
        (tmp_path / name).write_text(text + "\n")
    corners, cells = config.load(ROOT, tmp_path / "my_corners.toml", tmp_path / "my_cells.toml")
    corner = corners[0]
    print(corner, dict(cells))
    kit = adapter(corner.kit)
    assert (corner.name, corner.cells, kit.shipped_match(corner)) == ("ss_125C_1v60", ("sky130_fd_sc_hd__dfxtp_1",), None)
    assert kit.neighbour(corner).name == "ss_100C_1v60"
    assert ".venv/bin/overt run --corners my_corners.toml --cells my_cells.toml" in (ROOT / "README.md").read_text()
