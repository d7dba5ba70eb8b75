"""Tests of the datasheet generator"""
import json
import shutil
import struct
import sys
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


def copy_case(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(CASE, target)
    return target


def build(case, partial=False, plots=None):
    plot_folder = plots or case / "plots"
    plot_folder.mkdir(exist_ok=True)
    return datasheet.build(case / "run", case / "pll.toml", case / "pending", case / "spice", case / "blocks",
                           plot_folder, partial, root=case, revision="0000000")


def results_of(case):
    config = datasheet.load_config(case / "pll.toml", case)
    rows = datasheet.spec_rows(config)
    values = datasheet.read_values(case / "run/spec/values.csv", rows)
    statuses = datasheet.read_table(case / "run/spec/table.md")
    report = datasheet.read_report(case / "run/report.json")
    pending = datasheet.read_pending(case / "pending")
    return {one.row.name: one for one in datasheet.build_results(config, values, statuses, report, pending)}


def line_of(text, row):
    """The line of a row in its bench's table, which carries the row's about text."""
    found = [line for line in text.splitlines() if line.startswith(f"| `{row}` ") and line[len(row) + 5] != "|"]
    assert len(found) == 1, f"{row} is on {len(found)} lines"
    return found[0]


def png(chunks):
    """A one-pixel PNG with the given text chunks."""
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + b"".join(chunk(kind, body) for kind, body in chunks)
            + chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b""))


# Known margins and verdicts
def test_margin_and_verdict_of_a_max_row():
    results = results_of(CASE)
    fmin = results["fmin"]
    assert fmin.figures["tt"].margin == pytest.approx(0.6, abs=1e-12)
    assert fmin.figures["fast"].margin == pytest.approx(0.12, abs=1e-12)
    assert fmin.row.share(1.7) == pytest.approx(100 * 0.6 / 2.3)
    assert fmin.verdict == "met"
    assert fmin.missed == []


def test_margin_and_verdict_of_a_min_row_that_misses():
    fmax = results_of(CASE)["fmax"]
    assert fmax.figures["slow"].margin == pytest.approx(-0.05, abs=1e-12)
    assert fmax.figures["tt"].margin == pytest.approx(1.26, abs=1e-12)
    assert fmax.verdict == "missed at slow"
    assert fmax.open_reason == "unmet at slow: the top band compresses at 125 C"


def test_negative_limit_and_no_share_in_decibels():
    spur = results_of(CASE)["ref_spur"]
    assert spur.figures["slow"].margin == pytest.approx(22.8, abs=1e-12)
    assert spur.row.share(-54.8) is None
    assert spur.worst.corner == "slow"


def test_margin_of_a_two_sided_row():
    row = datasheet.Row("window", "bench.vctrl_v", min=0.95, max=1.55, unit="V")
    assert row.margin(1.5) == pytest.approx(0.05)
    assert row.margin(0.9) == pytest.approx(-0.05)
    assert row.share(1.5) == pytest.approx(100 * 0.05 / 1.55)
    assert row.limit_text() == "0.95 to 1.55 V"


def test_stretch_and_reported_rows():
    results = results_of(CASE)
    assert results["random_jitter_stretch"].verdict == "missed at slow (stretch)"
    assert results["ring_swing"].verdict == "reported (stretch)"
    assert results["ring_swing"].figures["tt"].margin is None


# Worst over samples and corners, in both orders
@pytest.mark.parametrize("samples", [[2.1, 2.6, 1.4], [1.4, 2.6, 2.1]])
def test_worst_sample_of_a_max_row(samples):
    row = datasheet.Row("phase_spacing", "spacing.spacing_err_ps", max=3, unit="ps", samples=3)
    assert datasheet.worst_sample(row, samples) == 2.6


@pytest.mark.parametrize("samples", [[3.4, 3.9], [3.9, 3.4]])
def test_worst_sample_of_a_min_row(samples):
    row = datasheet.Row("fmax", "ring.fmax_ghz", min=3.3, unit="GHz")
    assert datasheet.worst_sample(row, samples) == 3.4


@pytest.mark.parametrize("margins", [[0.5, -0.2, 0.1], [0.1, -0.2, 0.5]])
def test_worst_corner_in_either_order(margins):
    figures = [datasheet.Figure(corner, 0.0, [0.0], margin) for corner, margin in zip(("tt", "slow", "fast"), margins)]
    worst = datasheet.worst_corner(figures)
    assert worst.margin == -0.2
    assert worst.corner == ["tt", "slow", "fast"][margins.index(-0.2)]


def test_samples_give_the_worst_and_the_count():
    spacing = results_of(CASE)["phase_spacing"]
    figure = spacing.figures["tt"]
    assert figure.value == 2.6 and figure.count == 3
    assert figure.margin == pytest.approx(0.4, abs=1e-12)
    assert datasheet.cell_text(spacing, "tt") == "2.6, worst of 3 samples (+0.4, +13.3%)"
    assert datasheet.cell_text(spacing, "slow") == "not judged"


# The document from the fixture
def test_document_from_the_fixture(tmp_path):
    text = build(copy_case(tmp_path))
    assert text.startswith("# Ten-phase ring PLL datasheet\n\nThis file is generated by `benches/datasheet.py`")
    assert "verdict SIGNOFF OPEN" in text
    assert "The ring and replica are drawn, and the benches that use them simulate their extracted netlists." in text
    fmin = line_of(text, "fmin")
    assert "| at most 2.3 GHz | 1.7 (+0.6, +26.1%) | 1.323 (+0.977, +42.5%) | 2.18 (+0.12, +5.22%) | met |" in fmin
    assert fmin.endswith("| ring bench, extracted ring and replica |")
    fmax = line_of(text, "fmax")
    assert "3.25 (-0.05, -1.52%)" in fmax and "missed at slow (open item)" in fmax
    assert "| 52.8 (+7.2, +12%) | not judged | not judged |" in line_of(text, "power")
    assert "loop bench, ten reference cycles on transistors, extracted ring and replica, the rest schematic" \
        in line_of(text, "power")
    assert ("loop bench, settling run, behavioural oscillator and dividers fitted to decks of the ring (extracted "
            "ring), replica, pfd, cp and lf on transistors (extracted replica, the rest schematic)") \
        in line_of(text, "ref_spur")
    assert "model bench, jitter budget, an estimate" in line_of(text, "random_jitter_stretch")
    assert "not run: not built yet: the duty bench |" in line_of(text, "duty_trimmed")
    assert "not run: not built yet: the duty bench |" in line_of(text, "duty_untrimmed")
    assert "| 272 | 204 | 259 | reported (stretch) |" in line_of(text, "ring_swing")
    assert "| `layout_review` | not run: the layout review |" in text
    assert "| fb | input | divided clock | pfd (fb) |" in text
    assert "| op0, op1, on0, on1 | output | ring nodes | ring (op0..op1, on0..on1) |" in text
    assert "| `fmax` | slow | 3.25 | at least 3.3 GHz | -0.05 | yes |" in text


def test_schematic_run_without_layout_keys(tmp_path):
    case = copy_case(tmp_path)
    config = (case / "pll.toml").read_text()
    (case / "pll.toml").write_text(config.replace('layout = "build/gds/ring.gds"\n', "")
                                   .replace('layout = "build/gds/replica.gds"\n', ""))
    text = build(case)
    assert line_of(text, "fmin").endswith("| met | ring bench, schematic |")
    assert "No block is drawn yet" in text


def test_plot_caption_names_the_run_it_records(tmp_path):
    case = copy_case(tmp_path)
    plots = tmp_path / "plots"
    plots.mkdir()
    (plots / "lock_transient.png").write_bytes(png([(b"tEXt", b"Title\0Lock transient, tt: settling run")]))
    text = build(case, plots=plots)
    assert "\n\nLock transient, tt: settling run (`make lock-plot`).\n" in text
    assert "](plots/lock_transient.png)" in text


def test_layout_plot_names_the_drawn_files(tmp_path):
    case = copy_case(tmp_path)
    plots = tmp_path / "plots"
    plots.mkdir()
    (plots / "ring_layout.png").write_bytes(png([]))
    text = build(case, plots=plots)
    assert ("Layout of the ring. The benches simulate the extraction of `build/gds/ring.gds`, "
            "`build/gds/replica.gds`.") in text


# Missing and garbled inputs
def test_missing_values_fail(tmp_path):
    case = copy_case(tmp_path)
    (case / "run/spec/values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        build(case)


def test_garbled_value_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "run/spec/values.csv"
    path.write_text(path.read_text().replace("fmin,slow,1.323,", "fmin,slow,1.3x3,"))
    with pytest.raises(DatasheetError, match="no number"):
        build(case)


def test_missing_corner_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "run/spec/values.csv"
    path.write_text(path.read_text().replace("fmin,fast,2.18,GHz,schematic\n", ""))
    with pytest.raises(DatasheetError, match="fmin has no value at fast"):
        build(case)


def test_missing_sample_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "run/spec/values.csv"
    path.write_text(path.read_text().replace("phase_spacing,tt sample 3,1.4,ps,schematic\n", ""))
    with pytest.raises(DatasheetError, match="2 samples, not 3"):
        build(case)


def test_wrong_header_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "run/spec/values.csv"
    path.write_text(path.read_text().replace("row,where,value,unit,netlist", "row,where,value"))
    with pytest.raises(DatasheetError, match="header"):
        build(case)


def test_cut_report_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "run/report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(DatasheetError, match="report.json"):
        build(case)


def test_unknown_status_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "run/spec/table.md"
    path.write_text(path.read_text().replace("| met on the schematic |\n", "| fine |\n", 1))
    with pytest.raises(DatasheetError, match="unknown status"):
        build(case)


def test_row_without_value_or_open_item_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "pending"
    path.write_text(path.read_text().replace("pll:spec:duty_trimmed     not built yet: the duty bench\n", ""))
    report = case / "run/report.json"
    report.write_text(report.read_text().replace('"pending": "not built yet: the duty bench"',
                                                 '"extra": "none"'))
    with pytest.raises(DatasheetError, match="duty_trimmed has no value and no open item says why"):
        build(case)
    text = build(case, partial=True)
    assert "not run: not in this run: there is no [[bench]] named duty yet" in line_of(text, "duty_trimmed")


def test_status_against_margins_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "run/spec/values.csv"
    path.write_text(path.read_text().replace("fmin,fast,2.18,", "fmin,fast,2.38,"))
    with pytest.raises(DatasheetError, match="fmin: sign-off says 'met on the schematic'"):
        build(case)


def test_changed_netlist_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "spice/pfd.spice"
    path.write_text(path.read_text() + "* changed\n")
    with pytest.raises(DatasheetError, match="other versions of spice/pfd.spice"):
        build(case)


def test_unknown_bench_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "pll.toml"
    path.write_text(path.read_text().replace('figure = "ring.swing_3g2_mv"', 'figure = "nobench.swing_mv"'))
    with pytest.raises(DatasheetError, match="no description of the bench nobench"):
        build(case)


def test_undescribed_port_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "blocks/pfd.md"
    path.write_text(path.read_text().replace("| fb | input | divided clock |\n", ""))
    with pytest.raises(DatasheetError, match="does not describe its port fb"):
        build(case)


def test_garbled_plot_fails(tmp_path):
    plots = tmp_path / "plots"
    plots.mkdir()
    (plots / "tuning_tt.png").write_bytes(b"not a picture")
    with pytest.raises(DatasheetError, match="not a PNG"):
        datasheet.plots(plots, {})


# The project's own configuration
def test_every_row_of_the_configuration_names_its_run():
    config = datasheet.load_config(ROOT / "signoff/pll.toml")
    benches, drawn = datasheet.benches_of(config), datasheet.layout_cells(config)
    rows = datasheet.spec_rows(config)
    assert len(rows) > 40
    for row in rows:
        run = datasheet.run_of(row, config, benches, drawn)
        assert run.startswith(tuple(one.label for one in datasheet.BENCH_RUNS.values())
                              + tuple(one.label for one in datasheet.FIGURE_RUNS.values())), run


# Ports of the real top level
def test_every_top_level_port_is_described():
    ports = datasheet.top_ports(ROOT / "spice", ROOT / "doc" / "blocks")
    named = " ".join(port for port, _, _, _ in ports)
    for port in ("vdda", "vddl", "vss", "ref", "fb", "hold", "dec", "tkj (k = 0 to 9, j = 0 to 3)",
                 "outkp, outkn (k = 0 to 9)"):
        assert port in named
    assert {direction for _, direction, _, _ in ports} <= {"supply", "input", "output"}


# Number formats
@pytest.mark.parametrize("value, text", [(1.7, "1.7"), (4.5600001, "4.56"), (2030.0, "2030"), (0.015, "0.015"),
                                         (-57.93, "-57.93"), (1.2599999999999998, "1.26"), (0.000123, "0.000123")])
def test_number(value, text):
    assert datasheet.number(value) == text


def test_number_refuses_nan():
    with pytest.raises(DatasheetError):
        datasheet.number(float("nan"))


# Drawn blocks
def drawn_case(tmp_path):
    case = tmp_path / "drawn"
    shutil.copytree(CASE / "drawn", case)
    return case


def test_drawn_blocks_give_checks_rows_and_faults(tmp_path):
    case = drawn_case(tmp_path)
    text = "\n".join(datasheet.drawn_blocks(case, case / "ring.toml", root=case))
    assert "SIGNOFF FAIL" in text
    assert "| ring | LVS against the schematic | pass: 211 devices and 20 ports match |" in text
    # 3.1 GHz lies 1.1 inside the lower bound, 4.3 GHz 0.1 outside the upper one
    assert "| 3.1 (+1.1) | 4.3 (-0.1) | missed | freerun bench, extracted ring and replica |" in text
    assert "- `wrap`: pass, caught by lvs:ring" in text


def test_drawn_blocks_without_an_lvs_check_fail(tmp_path):
    case = drawn_case(tmp_path)
    report = json.loads((case / "report.json").read_text())
    del report["checks"]["lvs"]
    (case / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no lvs check"):
        datasheet.drawn_blocks(case, case / "ring.toml", root=case)


def test_drawn_row_missing_a_corner_fails(tmp_path):
    case = drawn_case(tmp_path)
    (case / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfreerun,tt,3.1,GHz,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="not at"):
        datasheet.drawn_blocks(case, case / "ring.toml", root=case)
