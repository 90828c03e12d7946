import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_main_command_settings_stay_out_of_the_tools(tmp_path):
    # iverilog takes TEMP as its temporary folder, so TEMP=-40 must never reach it
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    result = subprocess.run(["make", "rtl", "CORNER=slow", "TEMP=-40", "VDD=3.0", "RANGE=wide"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "rtl" / "sequencer.vvp").is_file()
