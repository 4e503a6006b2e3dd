import struct
import subprocess
import sys
from pathlib import Path

import pytest

from furdrv import plots

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "plots" / "run"
NAMES = ["settling", "thd_spectrum", "bode", "offset_histogram", "model_spectrum", "wakeup"]
PNG = b"\x89PNG\r\n\x1a\n"


def stage(folder):
    """Copy the recorded run without the provenance lines, as signoff would leave it."""
    run = folder / "run"
    for source in CASE.rglob("*"):
        if source.is_file():
            text = source.read_text()
            assert text.startswith("# written by"), f"{source} lacks its provenance line"
            target = run / source.relative_to(CASE)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(text.split("\n", 1)[1])
    return run


def test_good_run_writes_every_plot(tmp_path):
    run, output = stage(tmp_path), tmp_path / "doc"
    done = subprocess.run([sys.executable, "-m", "furdrv.plots", str(run), str(output)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "settling at slow_hot" in done.stdout
    for name in NAMES:
        data = (output / f"{name}.png").read_bytes()
        assert data.startswith(PNG)
        assert struct.unpack(">II", data[16:24]) == (640, 400)


def replace(old, new):
    def edit(path):
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return edit


def drop_last_rows(count):
    def edit(path):
        path.write_text("\n".join(path.read_text().splitlines()[:-count]) + "\n")
    return edit


def check_fails(run, output, capsys, message):
    assert plots.main([str(run), str(output)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("plots: ") and message in error
    assert not output.exists()


@pytest.mark.parametrize("name", [
    "report.json",
    "spec/values.csv",
    "spec/settle/slow_hot/settle.txt",
    "spec/thd/tt/thd.txt",
    "spec/stb_cm/tt/stb.txt",
    "spec/trim/tt_sample_3/command.log",
    "spec/model/tt/record.txt",
    "spec/wakeup/slow_hot/wake.txt",
])
def test_missing_file_fails(tmp_path, capsys, name):
    run = stage(tmp_path)
    (run / name).unlink()
    check_fails(run, tmp_path / "doc", capsys, str(run / name))


@pytest.mark.parametrize("name, edit, message", [
    ("report.json", replace('"name"', "name"), "not JSON"),
    ("spec/values.csv", replace("30.5", "n/a"), "not a number"),
    ("spec/settle/slow_hot/settle.txt", drop_last_rows(3), "before t0"),
    ("spec/thd/tt/thd.txt", replace(" 8.250000e-06", " 8.25e-06x"), "not a number"),
    ("spec/stb_dm/tt/stb.txt", replace("t_i ", ""), "has the columns"),
    ("spec/trim/tt_sample_2/command.log", replace("offset_untrimmed_uv", "offset_raw_uv"), "offset_untrimmed_uv"),
    ("spec/model/tt/record.txt", drop_last_rows(1), "rows, not 4096"),
    ("spec/model/tt/record.txt", replace("\n2", "\n5000", ), "not a 12-bit code"),
    ("spec/wakeup/tt/wake.txt", replace("ena", "enable"), "has the columns"),
])
def test_garbled_file_fails(tmp_path, capsys, name, edit, message):
    run = stage(tmp_path)
    edit(run / name)
    check_fails(run, tmp_path / "doc", capsys, message)


def test_no_run_folder_fails(tmp_path, capsys):
    check_fails(tmp_path / "nothing", tmp_path / "doc", capsys, "is not a folder")
