import json
from pathlib import Path

import pytest

from dael import datasheet
from dael.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"

LIMITS = [
    {"name": "eye_height", "about": "Inner eye height at the slicer input, both ends sending (transistors)"},
    {"name": "model_agreement", "about": "Model eye height against the transistor lane, |model - transistors| / "
                                         "transistors (model against transistors)"},
    {"name": "offset", "about": "Largest slicer-referred offset after trim, either slicer, over the seeds "
                                "(transistors, mismatch)"},
    {"name": "return_loss", "about": "Worst return loss at the pad from 0.1 to 8 GHz after calibration (transistors)"},
    {"name": "logic_failures", "about": "Failed checks of the self-checking logic bench (logic)"},
    {"name": "offset_sigma", "about": "Threshold sigma drawn for every transistor in the offset bench"},
]


def report():
    return {"verdict": "FAIL", "version": "1.6c",
            "figures": {"spec.eye_height": 170.02, "spec.model_agreement": 11.2, "spec.offset": 127.39,
                        "spec.logic_failures": 2.0, "spec.offset_sigma": 12.0},
            "checks": {"spec": {"items": [
                {"name": "offset", "status": "fail", "text": "127.39 mV (at most 12) at ss", "pending": "three attempts"},
                {"name": "return_loss", "status": "error", "text": "1 of 3 runs gave no value"}],
                "notes": ["stretch row model_agreement, met on the schematic: 11.2 % (at most 20) at tt"]}}}


def joined():
    table = datasheet.read_spec_table(CASES / "datasheet_table.md")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    return datasheet.spec_rows(table, values, LIMITS, report())


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# SIGN-OFF TABLE AND VALUES

def test_the_spec_table_reads_to_its_known_rows():
    table = datasheet.read_spec_table(CASES / "datasheet_table.md")
    assert len(table) == 6
    agreement = table[1]
    assert "|model - transistors|" in agreement["about"]
    assert (agreement["worst"], agreement["where"], agreement["least"], agreement["greatest"]) == (11.2, "tt", 0.83, 11.2)
    assert agreement["limit"] == "at most 20" and agreement["unit"] == "%"
    assert table[2]["worst"] == 127.39 and table[2]["status"] == "missed on the schematic"
    assert table[3]["worst"] is None and table[3]["where"] == "" and table[3]["status"] == "not measured"


def test_the_values_read_to_each_row_and_corner():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["offset"] == {"tt": (5.57, "mV", "schematic"), "ss": (127.39, "mV", "schematic"),
                                "ff": (16.02, "mV", "schematic")}
    assert values["logic_failures"]["tt"] == (2.0, "checks", "configured")
    assert "return_loss" not in values


def test_rows_are_joined_to_their_names_values_and_sources():
    rows = joined()
    assert [row["name"] for row in rows] == [limit["name"] for limit in LIMITS]
    by_name = {row["name"]: row for row in rows}
    assert [by_name[name]["source"] for name in ("eye_height", "model_agreement", "offset", "logic_failures")] == \
        ["transistors", "model against transistors", "transistors, mismatch", "logic"]
    assert by_name["offset_sigma"]["source"] is None and by_name["offset_sigma"]["netlists"] == ["schematic"]
    assert by_name["eye_height"]["what"] == "Inner eye height at the slicer input, both ends sending"
    assert by_name["offset"]["values"] == {"tt": 5.57, "ss": 127.39, "ff": 16.02}
    assert by_name["offset"]["pending"] == "three attempts"
    assert by_name["return_loss"]["text"] == "1 of 3 runs gave no value" and by_name["return_loss"]["values"] == {}
    assert by_name["model_agreement"]["text"] == "11.2 % (at most 20) at tt"


@pytest.mark.parametrize("worst, where", [(16.02, "ss"), (5.57, "ff"), (127.39, "tt")])
def test_a_worst_that_values_csv_does_not_hold_at_its_corner_fails(worst, where):
    table = datasheet.read_spec_table(CASES / "datasheet_table.md")
    table[2].update(worst=worst, where=where)
    with pytest.raises(DatasheetError, match="offset"):
        datasheet.spec_rows(table, datasheet.read_values(CASES / "datasheet_values.csv"), LIMITS, report())


def test_a_worst_that_the_report_does_not_hold_fails():
    figures = report()
    figures["figures"]["spec.offset"] = 2 * 127.39
    table = datasheet.read_spec_table(CASES / "datasheet_table.md")
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.spec_rows(table, datasheet.read_values(CASES / "datasheet_values.csv"), LIMITS, figures)
    del figures["figures"]["spec.offset"]
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.spec_rows(table, datasheet.read_values(CASES / "datasheet_values.csv"), LIMITS, figures)


def test_a_row_that_the_limits_lack_or_the_table_lacks_fails():
    table = datasheet.read_spec_table(CASES / "datasheet_table.md")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(DatasheetError, match="no row of the limits"):
        datasheet.spec_rows(table, values, LIMITS[1:], report())
    with pytest.raises(DatasheetError, match="no row for return_loss"):
        datasheet.spec_rows([entry for entry in table if entry["worst"] is not None], values, LIMITS, report())


def test_missing_inputs_fail(tmp_path):
    for reader in (datasheet.read_spec_table, datasheet.read_values, datasheet.read_report, datasheet.bench_figures,
                   datasheet.read_pending):
        with pytest.raises(DatasheetError, match="missing"):
            reader(tmp_path / "absent")


@pytest.mark.parametrize("row", [
    "| Row text (transistors) | at least 40 | 170.02 | mV | ss | 170.02 | met on the schematic |",
    "| Row text (transistors) | at least 40 | 1x7 | mV | ss | 170.02 | 170.02 | met on the schematic |",
    "| Row text (transistors) | at least 40 | 170.02 | mV |  | 170.02 | 170.02 | met on the schematic |",
    "| Row text (transistors) | at least 40 |  | mV | ss |  |  | not measured |",
    "| Row text (transistors) | at least 40 | 170.02 | mV | ss | 170.02 | 170.02 |  |",
    "| Row text (transistors) | at least 40 | nan | mV | ss | 170.02 | 170.02 | met on the schematic |",
])
def test_a_garbled_table_row_fails(tmp_path, row):
    text = (CASES / "datasheet_table.md").read_text().splitlines()
    path = written(tmp_path, "table.md", "\n".join(text[:2] + [row] + text[2:]) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_spec_table(path)


def test_a_table_with_another_header_or_none_fails(tmp_path):
    text = (CASES / "datasheet_table.md").read_text()
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_spec_table(written(tmp_path, "a.md", text.replace("| Worst |", "| Value |")))
    with pytest.raises(DatasheetError, match="no table"):
        datasheet.read_spec_table(written(tmp_path, "b.md", "no table here\n"))


@pytest.mark.parametrize("line", ["offset,ss,abc,mV,schematic", "offset,ss,1.0,mV", "offset,tt,5.57,mV,schematic",
                                  ",tt,1.0,mV,schematic"])
def test_a_garbled_values_row_fails(tmp_path, line):
    path = written(tmp_path, "values.csv", (CASES / "datasheet_values.csv").read_text() + line + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_values_with_another_header_fail(tmp_path):
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(written(tmp_path, "values.csv", "row,corner,value\neye_height,ss,170\n"))


def test_a_report_without_its_fields_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_report(written(tmp_path, "a.json", "{"))
    with pytest.raises(DatasheetError, match="verdict"):
        datasheet.read_report(written(tmp_path, "b.json", json.dumps({"figures": {}, "checks": {}})))
    with pytest.raises(DatasheetError, match="items"):
        datasheet.read_report(written(tmp_path, "c.json", json.dumps({"verdict": "FAIL", "figures": {}, "checks": {}})))


# BENCH FOLDERS AND LOGS

def test_bench_figures_read_only_the_name_value_lines(tmp_path):
    log = written(tmp_path, "command.log", "case a: pass (6 checks)\nerrors = 0\nbits = 260\n"
                                             "eye_height_mv = 211.51\n  padded  =  1.0\n")
    assert datasheet.bench_figures(log) == {"errors": 0.0, "bits": 260.0, "eye_height_mv": 211.51}
    with pytest.raises(DatasheetError, match="no eye_width_ui"):
        datasheet.figure(datasheet.bench_figures(log), "eye_width_ui", log)
    with pytest.raises(DatasheetError, match="no figures"):
        datasheet.bench_figures(written(tmp_path, "empty.log", ""))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.bench_figures(written(tmp_path, "bad.log", "errors = none\n"))


def test_a_missing_bench_folder_fails(tmp_path):
    config = {"bench": [{"name": "lane"}, {"name": "logic", "no_corners": "cycle simulation"}]}
    for folder in ("lane/tt", "lane/ss", "lane/ff", "logic/tt"):
        (tmp_path / "spec" / folder).mkdir(parents=True)
    datasheet.bench_folders(tmp_path, config, ["tt", "ss", "ff"])
    (tmp_path / "spec/lane/ss").rmdir()
    with pytest.raises(DatasheetError, match="lane/ss"):
        datasheet.bench_folders(tmp_path, config, ["tt", "ss", "ff"])


def test_the_trace_is_cut_at_ready(tmp_path):
    trace = {"leader": {"ready_cycle": 30, "codes": [{"eg": 16}], "code_trace": [[1, []], [20, []], [40, []]],
                        "states": [[0, "IDLE"], [12, "ZCAL"], [30, "READY"], [35, "SYNC"]]},
             "follower": {"ready_cycle": 28}}
    leader, ready, follower = datasheet.trimmed_trace(written(tmp_path, "a.json", json.dumps(trace)))
    assert (ready, follower) == (30, 28)
    assert [entry[0] for entry in leader["code_trace"]] == [1, 20]
    assert leader["states"][-1] == [30, "READY"]
    trace["leader"]["states"][2] = [30, "FAIL"]
    with pytest.raises(DatasheetError, match="READY"):
        datasheet.trimmed_trace(written(tmp_path, "b.json", json.dumps(trace)))
    del trace["leader"]["ready_cycle"]
    with pytest.raises(DatasheetError, match="ready_cycle"):
        datasheet.trimmed_trace(written(tmp_path, "c.json", json.dumps(trace)))


def test_the_pending_list_reads_to_its_groups():
    groups = datasheet.read_pending(CASES / "datasheet_pending")
    assert groups == [
        ("Rows of the specification not met",
         [("dael:spec:offset", "three attempts recorded; best figure 36.28 mV at ss against 12")]),
        ("Stretch rows (printed, gating nothing) not met",
         [("stretch_echo_rejection", "20.17 dB at ff against 22"), ("budget_lane_cpu", "about 4 CPU-s a bit against 3")]),
    ]


def test_a_pending_item_without_its_reason_fails(tmp_path):
    path = written(tmp_path, "pending", (CASES / "datasheet_pending").read_text() + "make_targets\n")
    with pytest.raises(DatasheetError, match="make_targets"):
        datasheet.read_pending(path)


# DOCUMENTS

DOCUMENT = """# Block

## Results

Text.

| figure | tt | ss |
|---|---|---|
| power (mW) | 2.78 | 2.44 |
| gains a / b | 0.81 / 0.71 | 0.57 / 0.52 |

### Detail

| code | name |
|---|---|
| 1 | ONE |

## Other

| code | name |
|---|---|
| 2 | TWO |
"""


def document(text=DOCUMENT):
    return {"path": "block.md", "text": text, "title": "Block"}


def test_sections_and_their_tables():
    assert "### Detail" in datasheet.section(DOCUMENT, "## Results", "block.md")
    assert "## Other" not in datasheet.section(DOCUMENT, "## Results", "block.md")
    assert datasheet.table_under(document(), "## Results", "code") == (["code", "name"], [["1", "ONE"]])
    assert datasheet.table_under(document(), "## Other", "code") == (["code", "name"], [["2", "TWO"]])
    assert datasheet.table_cell(document(), "## Results", "power (mW)", "ss") == "2.44"
    assert datasheet.table_cell(document(), "## Results", "gains a / b", "tt") == "0.81 / 0.71"
    assert datasheet.cited(document(), "## Results") == "*Block*, section Results"


def test_a_missing_section_table_or_row_fails():
    with pytest.raises(DatasheetError, match="no section '## Power'"):
        datasheet.section(DOCUMENT, "## Power", "block.md")
    with pytest.raises(DatasheetError, match="no table headed 'port'"):
        datasheet.table_under(document(), "## Results", "port")
    with pytest.raises(DatasheetError, match="no row 'energy'"):
        datasheet.table_cell(document(), "## Results", "energy", "tt")
    with pytest.raises(DatasheetError, match="no row 'power \\(mW\\)' with a column 'ff'"):
        datasheet.table_cell(document(), "## Results", "power (mW)", "ff")


def test_a_garbled_document_row_fails():
    garbled = DOCUMENT.replace("| 1 | ONE |", "| 1 | ONE | extra |").replace("| power (mW) | 2.78 | 2.44 |", "| power (mW) | 2.78 |")
    with pytest.raises(DatasheetError, match="cells"):
        datasheet.table_under(document(garbled), "## Results", "code")
    with pytest.raises(DatasheetError, match="cells"):
        datasheet.table_cell(document(garbled), "## Results", "power (mW)", "tt")


def test_a_markdown_table_escapes_its_bars():
    assert datasheet.markdown_table(["a", "b"], [["|x|", 1]]) == ["| a | b |", "|---|---|", "| \\|x\\| | 1 |"]
    assert datasheet.cells("| \\|x\\| | 1 |") == ["|x|", "1"]


# CODES

def test_lane_ports_group_buses_and_keep_numbered_pins():
    text = ".subckt lane d0 d1 ck ckb\n+ zu4 zu3 zu2 zu1 zu0 mid rc2 rc1 rc0 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 ofs_s\n" \
           "+ pad q0 q0b q1 q1b vdd vss\n.ends lane\n"
    assert datasheet.lane_ports(text) == [("d0", 1), ("d1", 1), ("ck", 1), ("ckb", 1), ("zu", 5), ("mid", 1), ("rc", 3),
                                          ("ofs", 6), ("ofs_s", 1), ("pad", 1), ("q0", 1), ("q0b", 1), ("q1", 1),
                                          ("q1b", 1), ("vdd", 1), ("vss", 1)]
    assert datasheet.lane_ports(".subckt lane a2 a1 vdd\n")[:2] == [("a2", 1), ("a1", 1)]
    with pytest.raises(DatasheetError):
        datasheet.lane_ports(".subckt tx d0 d1\n")


def test_code_ranges():
    assert datasheet.code_range("rc", 3) == "0 to 7"
    assert datasheet.code_range("ofs", 6) == "-63 to +63 (ofs with ofs_s)"
    assert datasheet.code_range("trim_even", 5) == "-15 to +15"


def sweep(codes):
    return {"code": codes, "z_up_ohm": [1200.0 / code for code in codes], "z_down_ohm": [1000.0 / code for code in codes]}


@pytest.mark.parametrize("codes", [list(range(1, 32)), list(range(31, 0, -1))])
def test_the_impedance_step_is_taken_at_the_code_nearest_50_ohm(codes):
    nearest, ohms, percent = datasheet.impedance_step(sweep(codes), "up")
    assert (nearest, ohms) == (24, 50.0)
    assert percent == pytest.approx(100 * (1200 / 23 - 1200 / 25) / 2 / 50, rel=1e-9)
    nearest, ohms, _ = datasheet.impedance_step(sweep(codes), "down")
    assert (nearest, ohms) == (20, 50.0)


def test_the_phase_step_is_the_slope_of_delay_against_code():
    assert datasheet.phase_step({"ph": [0, 21, 42, 63], "delay_ps": [100 + 1.5 * code for code in (0, 21, 42, 63)]}) \
        == pytest.approx(1.5)
    assert datasheet.phase_step({"ph": [63, 0], "delay_ps": [100 - 63, 100]}) == pytest.approx(-1.0)
    with pytest.raises(DatasheetError):
        datasheet.phase_step({"ph": [0, 21], "delay_ps": [100.0]})


def test_characterised_steps_read_to_their_texts():
    params = {"zcal": sweep(list(range(1, 32))), "ofsdac_step_v": -0.00972, "trim_step_v": -0.00418,
              "clock": {"ph": [0, 63], "delay_ps": [232.1, 317.6], "ckofs_skew_ps_per_code": -1.443}}
    steps = datasheet.characterised_steps(params)
    assert steps["ofs"].startswith("9.72 mV") and steps["trim_odd"].startswith("4.18 mV")
    assert steps["ph"] == "1.357 ps of delay" and steps["ckofs"].startswith("1.443 ps")
    assert "code 24 (50.0 ohm)" in steps["zu"]
    del params["trim_step_v"]
    with pytest.raises(DatasheetError, match="trim_step_v"):
        datasheet.characterised_steps(params)


# THE COMMAND

def test_the_command_fails_plainly_without_a_run(tmp_path, capsys):
    assert datasheet.main(["--build", str(tmp_path / "nothing"), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert "make test" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_the_command_fails_plainly_on_a_run_without_its_table(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "spec").mkdir(parents=True)
    (build / "report.json").write_text(json.dumps(report()))
    assert datasheet.main(["--build", str(build), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert "table.md is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


# RUN IDENTITY

def test_the_run_must_have_run_in_the_tree_that_holds_it(tmp_path):
    import subprocess
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    build = tmp_path / "build/signoff/dael"
    command = build / "spec/lane/tt/command.log.cmd"
    command.parent.mkdir(parents=True)
    command.write_text(f"cd {tmp_path} && bash -e -o pipefail -c 'python3 -m dael.lane'\n")
    assert datasheet.run_tree(build) == tmp_path.resolve()
    command.write_text("cd /elsewhere/main && bash -e -o pipefail -c 'python3 -m dael.lane'\n")
    with pytest.raises(DatasheetError, match="/elsewhere/main"):
        datasheet.run_tree(build)
    command.write_text("python3 -m dael.lane\n")
    with pytest.raises(DatasheetError, match="does not name"):
        datasheet.run_tree(build)


def test_inputs_are_checked_against_the_hashes_of_the_report(tmp_path):
    import hashlib
    (tmp_path / "kept.spice").write_text("kept\n")
    (tmp_path / "edited.spice").write_text("edited\n")
    digest = {name: hashlib.sha256(f"{name.split('.')[0]}\n".encode()).hexdigest() for name in ("kept.spice", "gone.spice")}
    inputs = {"kept.spice": digest["kept.spice"], "edited.spice": digest["kept.spice"], "gone.spice": digest["gone.spice"]}
    assert datasheet.inputs_changed(tmp_path, {"inputs": inputs}) == (["gone.spice"], ["edited.spice"])


LENGTHS = """# Package lengths

## Result

`make lengths` in a tree at commit abc1234, with two files changed.

| length | tt height | tt width |
|---|---|---|
| 16 mm | 90.0 mV | 0.600 UI |
| 20 mm | 80.0 mV | 0.550 UI |
"""


def lengths_run(tmp_path, text=LENGTHS, plot=True):
    (tmp_path / "doc/plots").mkdir(parents=True)
    if plot:
        (tmp_path / "doc/plots/lengths_margin.png").write_bytes(b"png")
    return {"tree": tmp_path, "documents": {"lengths.md": {"path": "lengths.md", "text": text, "title": "Package lengths"}}}


def test_the_length_scan_reads_its_table_run_and_plot(tmp_path):
    lines = datasheet.lengths_text(lengths_run(tmp_path))
    assert "*Package lengths*, section Result. Its run: `make lengths` in a tree at commit abc1234, with two files changed." in lines[1]
    assert "| 20 mm | 80.0 mV | 0.550 UI |" in lines
    assert "![Margin over package length](plots/lengths_margin.png)" in lines


def test_a_length_scan_without_its_plot_table_or_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="lengths_margin.png is missing"):
        datasheet.lengths_text(lengths_run(tmp_path / "a", plot=False))
    with pytest.raises(DatasheetError, match="no table headed 'length'"):
        datasheet.lengths_text(lengths_run(tmp_path / "b", LENGTHS.replace("| length |", "| mm |")))
    with pytest.raises(DatasheetError, match="names the run"):
        datasheet.lengths_text(lengths_run(tmp_path / "c", LENGTHS.replace("`make lengths` in a tree at commit abc1234, with two files changed.\n", "")))
