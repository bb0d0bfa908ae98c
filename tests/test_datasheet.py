import pytest

from lerpot.datasheet import DatasheetError, characteristics, printed, run_table, values

ROW = {"name": "gain", "figure": "trim.error_1m_pct", "min": -1.5, "max": 1.5, "unit": "%",
       "about": "Gain error"}
HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return values(path)


def worst(lines, tmp_path, row=ROW):
    line = characteristics([row], table(tmp_path, lines))[2]
    return line.split(" | ")[3:5]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_its_limit_in_either_order(tmp_path, order):
    lines = ["gain,tt,0.2,%,schematic", "gain,ss,-1.2,%,schematic", "gain,ff,1.1,%,schematic"]
    assert worst(lines[::order], tmp_path) == ["-1.2", "ss"]


def test_typical_is_the_median_at_tt(tmp_path):
    lines = ["gain,tt temp=27 sample 1,0.1,%,schematic", "gain,tt temp=27 sample 2,0.3,%,schematic",
             "gain,tt temp=27 sample 3,0.9,%,schematic", "gain,ss,1.4,%,schematic"]
    line = characteristics([ROW], table(tmp_path, lines))[2]
    assert line.split(" | ")[2] == "0.3"


def test_unmeasured_row_says_so(tmp_path):
    line = characteristics([ROW], table(tmp_path, ["gain,,,%,"]))[2]
    assert "not measured" in line


def test_garbled_value_fails(tmp_path):
    with pytest.raises(DatasheetError, match="line 2"):
        table(tmp_path, ["gain,tt,high,%,schematic"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        values(tmp_path / "none.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_given_for_each_temperature(tmp_path, order):
    lines = ["gain,tt temp=0,-0.5,%,extracted", "gain,tt temp=70,0.9,%,extracted",
             "gain,ss temp=70,1.2,%,extracted"]
    line = characteristics([ROW], table(tmp_path, lines[::order]))[2]
    assert line.split(" | ")[2] == "-0.5 (temp=0), 0.9 (temp=70)"


def test_printed_figure_is_read_once(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_noise_pa = 31.1\nchannel_noise_pa = 30.5\nnoise_diff_pct = 2.0\n")
    assert printed(log, "model_noise_pa") == 31.1
    assert printed(log, "channel_noise_pa") == 30.5


@pytest.mark.parametrize("text", ["model_noise_pa = 31.1\nmodel_noise_pa = 30.5\n", "other = 1\n", ""])
def test_printed_figure_missing_or_twice_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(DatasheetError, match="model_noise_pa printed"):
        printed(log, "model_noise_pa")


def test_printed_figure_without_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        printed(tmp_path / "none.log", "model_noise_pa")


def test_printed_figure_garbled_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_noise_pa = nan-ish\n")
    with pytest.raises(DatasheetError, match="no number"):
        printed(log, "model_noise_pa")


def test_run_table_gives_one_line_a_run_and_ranges(tmp_path):
    for run, values in (("tt_temp_0", (-0.5, -0.7, -0.2)), ("tt_temp_70", (0.9, 1.3, 0.7))):
        folder = tmp_path / "spec" / "drift" / run
        folder.mkdir(parents=True)
        error, low, high = values
        (folder / "command.log").write_text(
            f"error_1m_pct = {error}\nonce_1m_pct = {low}\nonce_1m_pct = {high}\n")
    columns = [("Error", "error_1m_pct", False), ("Once", "once_1m_pct", True)]
    lines = run_table(tmp_path, "drift", "command.log",
                      [("tt, 0 C", "tt_temp_0"), ("tt, 70 C", "tt_temp_70")], columns)
    assert lines[2] == "| tt, 0 C | -0.5 | -0.7 to -0.2 |"
    assert lines[3] == "| tt, 70 C | 0.9 | 0.7 to 1.3 |"


def test_run_table_without_its_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "drift" / "tt_temp_0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code = 16\n")
    with pytest.raises(DatasheetError, match="once_1m_pct printed 0 times"):
        run_table(tmp_path, "drift", "command.log", [("tt", "tt_temp_0")],
                  [("Once", "once_1m_pct", True)])
