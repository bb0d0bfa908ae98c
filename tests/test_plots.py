from pathlib import Path

import pytest

from lerpot import plots

PARAMETERS = Path(__file__).parent / "cases" / "model_tt.json"


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big"), len(data)


def write(path, text):
    path.write_text(text)
    return str(path)


def row_cycle(tmp_path):
    lines = ["time_s,out_v"]
    for step in range(1251):
        time = step * 10e-9
        lines.append(f"{time:.9e},{[0.85, 2.05, 1.45, 2.25][int(time / 1.5625e-6) % 4]}")
    return write(tmp_path / "row.csv", "\n".join(lines) + "\n")


# PLOTS
@pytest.mark.parametrize("command", [
    ["response", str(PARAMETERS)],
    ["noise", str(PARAMETERS)],
    ["trim", str(PARAMETERS)],
])
def test_model_plots_are_small(tmp_path, command):
    out = tmp_path / "plot.png"
    plots.main(command + [str(out)])
    width, height, size = png_size(out)
    assert width <= 640 and height <= 480 and size < 100e3


def test_trim_plot_with_a_sweep(tmp_path):
    rows = "".join(f"{code},{753e3 + code * 15625}\n" for code in range(32))
    sweep = write(tmp_path / "sweep.csv", "code,ohms_1m\n" + rows)
    out = tmp_path / "trim.png"
    plots.main(["trim", str(PARAMETERS), str(out), "--sweep", sweep, "--source", "schematic",
                "--corner", "tt"])
    assert png_size(out)[2] < 100e3


def test_row_plot(tmp_path):
    out = tmp_path / "row.png"
    plots.main(["row", row_cycle(tmp_path), str(out), "--source", "extracted layout",
                "--corner", "ss"])
    width, height, size = png_size(out)
    assert width <= 640 and height <= 480 and size < 100e3


def test_labels_come_from_the_arguments(tmp_path):
    channel = plots.Channel(plots.load(PARAMETERS))
    assert plots.model_label(channel) == "model, tt parameters"
    assert plots.run_label("extracted layout", "ff") == "extracted layout, ff"
    assert plots.gain_name(1e6) == "1 M" and plots.gain_name(200e3) == "200 k"


# BROKEN INPUTS
def test_missing_table_fails(tmp_path):
    out = tmp_path / "row.png"
    with pytest.raises(SystemExit, match="cannot read .*absent.csv"):
        plots.main(["row", str(tmp_path / "absent.csv"), str(out), "--source", "schematic",
                    "--corner", "tt"])
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    ("time_s,out_v\n", "holds no rows"),
    ("time_s,volts\n0,1.6\n1e-6,1.7\n", "no column out_v"),
    ("time_s,out_v\n0,1.6\n1e-6,high\n", "row 2: out_v is not a number"),
    ("time_s,out_v\n0,1.6\n1e-6,nan\n", "row 2: out_v is not a number"),
    ("time_s,out_v\n1e-6,1.6\n0,1.7\n", "must rise"),
])
def test_broken_row_table_fails(tmp_path, text, message):
    out = tmp_path / "row.png"
    with pytest.raises(SystemExit, match=message):
        plots.main(["row", write(tmp_path / "row.csv", text), str(out), "--source", "schematic",
                    "--corner", "tt"])
    assert not out.exists()


def test_sweep_code_outside_the_range_fails(tmp_path):
    sweep = write(tmp_path / "sweep.csv", "code,ohms_1m\n0,753000\n32,1250000\n")
    with pytest.raises(SystemExit, match="outside 0 to 31"):
        plots.main(["trim", str(PARAMETERS), str(tmp_path / "trim.png"), "--sweep", sweep,
                    "--source", "schematic", "--corner", "tt"])


def test_missing_parameter_file_fails(tmp_path):
    out = tmp_path / "response.png"
    with pytest.raises(SystemExit, match="cannot read the model's parameters"):
        plots.main(["response", str(tmp_path / "absent.json"), str(out)])
    assert not out.exists()


@pytest.mark.parametrize("extra", [
    ["--sweep", "sweep.csv"],
    ["--source", "schematic", "--corner", "tt"],
])
def test_sweep_without_its_source_fails(tmp_path, extra, capsys):
    with pytest.raises(SystemExit):
        plots.main(["trim", str(PARAMETERS), str(tmp_path / "trim.png")] + extra)
    assert "go together" in capsys.readouterr().err


def test_row_plot_needs_its_source(tmp_path, capsys):
    with pytest.raises(SystemExit):
        plots.main(["row", row_cycle(tmp_path), str(tmp_path / "row.png"), "--corner", "tt"])
    assert "--source" in capsys.readouterr().err
