"""Stands in for the kit's run_drc.py: copies ANTENNA_REPORT into the run folder and exits with ANTENNA_EXIT."""

import os
import shutil
import sys
from pathlib import Path

options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
folder = Path(options["run_dir"])
(folder / "command.txt").write_text("\n".join(sys.argv[1:]) + "\n")
if os.environ.get("ANTENNA_REPORT"):
    shutil.copy(os.environ["ANTENNA_REPORT"], folder / "cell_cell_antenna.lyrdb")
sys.exit(int(os.environ.get("ANTENNA_EXIT", "0")))
