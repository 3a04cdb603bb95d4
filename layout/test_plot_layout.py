"""Checks of the layout plot's refusal of a bad GDS."""

import os
import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parent / "plot_layout.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def test_missing_or_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    for gds, message in ((tmp_path / "absent.gds", "no GDS file"), (garbled, "cannot read")):
        png = tmp_path / "out.png"
        run = subprocess.run([PYTHON, str(SCRIPT), str(gds), str(png)], capture_output=True, text=True)
        assert run.returncode != 0
        assert message in run.stderr
        assert not png.exists()
