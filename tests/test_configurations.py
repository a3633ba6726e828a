# Sign-off configurations

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = sorted((ROOT / "signoff").glob("*.toml"))


def test_every_configuration_is_run_by_make():
    listed = re.search(r"(?m)^CONFIGS :=(.*)$", (ROOT / "Makefile").read_text())[1].split()
    print("run by make test:", listed)
    assert sorted(listed) == sorted(str(path.relative_to(ROOT)) for path in CONFIGURATIONS)


def test_no_configuration_widens_a_bound():
    for path in CONFIGURATIONS:
        settings = tomllib.loads(path.read_text())
        print(f"{path.name}: models settings {settings.get('models', {})}")
        assert "wider" not in settings.get("models", {}), f"{path.name} sets models.wider"
        assert "limits" not in settings or all(key not in settings["limits"] for key in ("arc_error_pct", "arc_error_ps"))


def test_pending_rows_have_reasons():
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            assert key.count(":") >= 1 and len(reason.split()) >= 3, line
