import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "doc" / "characteristics.tcl"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")


def generate(values, cwd=ROOT):
    return subprocess.run(["tclsh", str(SCRIPT), str(values), "0123abc"], cwd=cwd, capture_output=True, text=True)


def table(text):
    """Row name -> (the five corner cells, unit, source), read by the columns of the rule line."""
    lines = text.splitlines()
    rule = next(line for line in lines if line.startswith("===") and " " in line)
    spans = [match.span() for match in re.finditer("=+", rule)]
    rows = {}
    body = lines[lines.index(rule) + 3:]
    for line in body[:body.index(rule)]:
        cells = [line[start:end + 1].strip() for start, end in spans[:-1]] + [line[spans[-1][0]:].strip()]
        rows[cells[0]] = (cells[2:7], cells[7], cells[8])
    return rows


def spec_rows():
    rows = {}
    for name in ("biesd2.limits.toml", "biesd2.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            rows[row["name"]] = row["figure"].split(".")[0]
    return rows


def deck_blocks(path):
    """Blocks instantiated by a deck and the bench files it includes."""
    text = path.read_text()
    blocks = {line.split()[-1] for line in text.splitlines() if line[:1].lower() == "x"}
    for include in re.findall(r"^\.include \$ROOT/(benches/\S+)", text, re.MULTILINE):
        blocks |= deck_blocks(ROOT / include)
    return blocks


def expected_source(bench):
    if "no_corners" in bench:
        return "logic"
    if bench["name"] == "model":
        return "model"
    blocks = deck_blocks(ROOT / bench["deck"]) if "deck" in bench else set(bench["cell"])
    if "modulator" in blocks:
        blocks |= {"ota1", "sc1"}
    drawn = [cell for cell in ("ota1", "sc1") if cell in blocks]
    return "extracted " + " and ".join(drawn) if drawn else "schematic"


def test_every_row_says_where_its_figure_comes_from():
    out = generate(CASES / "characteristics_values.csv")
    assert out.returncode == 0, out.stderr
    rows = table(out.stdout)
    assert set(rows) == set(spec_rows())
    assert rows["sndr"][2] == "model"
    assert rows["settling"][2] == "extracted ota1 and sc1"
    assert rows["phase_margin"][2] == "extracted ota1 and sc1"
    assert rows["startup"][2] == "extracted ota1"
    assert rows["comparator_decision"][2] == "schematic"
    assert rows["clock_gap"][2] == "schematic"
    assert rows["decimator_bench"][2] == "logic"


def test_sources_follow_the_bench_decks():
    benches = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff" / "biesd2.toml").read_text())["bench"]}
    rows = table(generate(CASES / "characteristics_values.csv").stdout)
    for row, bench in spec_rows().items():
        assert rows[row][2] == expected_source(benches[bench]), row


def test_worst_over_samples_and_inputs():
    rows = table(generate(CASES / "characteristics_values.csv").stdout)
    assert rows["sndr_mismatch"][0] == ["80.89", "-", "-", "-", "-"]
    assert rows["settling"][0] == ["100.5", "140.5", "126.9", "79.55", "73.47"]
    assert rows["settling"][1] == "ns"


def test_row_missing_from_the_run_is_not_run():
    rows = table(generate(CASES / "characteristics_values.csv").stdout)
    assert rows["flow_violations"] == (["not run"] * 5, "", "logic")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value\nsndr,tt,81.7\n")
    out = generate(path)
    assert out.returncode != 0
    assert "unexpected header" in out.stderr


def test_bench_without_a_source_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name in ("biesd2.limits.toml", "biesd2.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    with open(tmp_path / "signoff" / "biesd2.toml", "a") as handle:
        handle.write('\n[[spec]]\nname = "ripple"\nfigure = "ripple.ripple_mv"\nmax = 1\n')
    out = generate(CASES / "characteristics_values.csv", cwd=tmp_path)
    assert out.returncode != 0
    assert "no source is known for bench ripple" in out.stderr
