# ======================================================================
#  test_netlists.py  generated netlists, schematics and sizing records
# ======================================================================

import json
import re
import subprocess

import pytest

from nave_sizer.block_cells import BLOCK, CAPBANK

from conftest import ROOT

KITS = ("sky130", "ihp-sg13g2")


def drawn(kit):
    folder = ROOT / "design" / kit
    return sorted(folder.rglob("*.spice")) + sorted(folder.rglob("*.sch"))


# ---------------------------------------------------------------------- netlists
@pytest.mark.parametrize("kit", KITS)
def test_netlist_defines_subckt(kit):
    netlists = sorted((ROOT / "design" / kit / "netlist").glob("*.spice"))
    record = json.loads((ROOT / "design" / kit / "sizing.json").read_text())
    expected = [*record["cells"], *record["amplifier_cells"], CAPBANK, BLOCK]
    assert sorted(path.stem for path in netlists) == sorted(expected)
    for path in netlists:
        text = path.read_text()
        assert re.search(rf"^\.subckt {path.stem} ", text, re.MULTILINE), path
        assert re.search(r"^\.ends\b", text, re.MULTILINE), path
        assert not re.search(r"^\*+\s*\.subckt", text, re.MULTILINE), path


@pytest.mark.parametrize("kit", KITS)
def test_netlist_ports_follow_kind(kit):
    record = json.loads((ROOT / "design" / kit / "sizing.json").read_text())
    for name, cell in record["cells"].items():
        text = (ROOT / "design" / kit / "netlist" / f"{name}.spice").read_text()
        line = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE).group(1)
        assert line.split() == cell["ports"]


@pytest.mark.parametrize("kit", KITS)
def test_no_own_subcircuit_multiplier(kit):
    for path in (ROOT / "design" / kit / "netlist").glob("*.spice"):
        for line in path.read_text().splitlines():
            if line[:1] in "xX" and re.search(r"\snave_\w+", line):
                assert not re.search(r"\bm\s*=", line), line


# ---------------------------------------------------------------------- generated files
@pytest.mark.parametrize("kit", KITS)
def test_generated_files_name_their_command(kit):
    for path in drawn(kit):
        first = path.read_text().splitlines()[0]
        assert f"nave-sizer design --kit {kit}" in first, path
    for name in ("sizing.json", "sizing.md"):
        first = (ROOT / "design" / kit / name).read_text().splitlines()[0]
        assert f"nave-sizer size --kit {kit}" in first, name


@pytest.mark.parametrize("kit", KITS)
def test_committed_design_is_current(kit, tmp_path, home, run_sizer):
    """A fresh run gives the committed files byte for byte."""
    result = run_sizer("design", "--kit", kit, "--out", str(tmp_path), env=home)
    assert result.returncode == 0, result.stderr
    fresh = sorted(p.relative_to(tmp_path) for p in (tmp_path / kit).rglob("*") if p.is_file())
    listed = subprocess.run(["git", "ls-files", f"design/{kit}"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.split()
    assert sorted(str(p) for p in fresh) == sorted(p[len("design/"):] for p in listed)
    for relative in fresh:
        committed = subprocess.run(["git", "show", f"HEAD:design/{relative}"], cwd=ROOT,
                                   capture_output=True, text=True, check=True).stdout
        assert (tmp_path / relative).read_text() == committed, relative
