import os
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from lerpot.benches.column import ROOT, environment

CONFIG = "signoff/lerpot.toml"
DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


class AntennaError(RuntimeError):
    pass


def settings(config):
    """A configuration with its included files, [[cell]] entries added up."""
    path = ROOT / config
    try:
        with open(path, "rb") as file:
            found = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AntennaError(f"{config} cannot be read: {error}") from None
    included = found.pop("include", [])
    for other in [included] if isinstance(included, str) else included:
        below = settings(other)
        found["cell"] = below.get("cell", []) + found.get("cell", [])
        found["library"] = below.get("library", {}) | found.get("library", {})
    return found


def drawn_cells(config):
    """(cell, GDS) for every cell that the configuration gives a layout, in its order."""
    found = settings(config)
    library = found.get("library", {})
    entries = {name: {} for name in library.get("cells", [])}
    for entry in found.get("cell", []):
        entries.setdefault(entry.get("name", ""), {}).update(entry)
    drawn = []
    for name, entry in entries.items():
        layout = (library | entry).get("layout")
        if layout:
            drawn.append((name, ROOT / layout.replace("{cell}", name)))
    if not drawn:
        raise AntennaError(f"{config} gives no cell a layout")
    return drawn


def violations(report, cell):
    """Markers in the deck's report database, which must be the named cell's."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"{report} cannot be read: {error}") from None
    top = root.findtext("top-cell")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise AntennaError(f"{report} is no KLayout report database")
    if top != cell:
        raise AntennaError(f"{report} reports on {top}, not {cell}")
    return [item.findtext("category", "").strip("'") for item in items.findall("item")]


def check(cell, gds, folder):
    if not gds.is_file():
        raise AntennaError(f"{cell} has no GDS at {gds}")
    folder.mkdir(parents=True)
    log = folder / "deck.log"

    # The deck sets KLayout's threads from --density_thr, every core by default.
    command = [sys.executable, str(Path(environment("PDK_ROOT")) / DECK), f"--path={gds}",
               f"--topcell={cell}", "--antenna_only", "--mp=1", "--density_thr=1",
               f"--run_dir={folder}"]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)

    # The deck exits with 1 when it finds violations as well as when it fails, so a
    # non-zero exit stands only with a report that lists some.
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"the deck wrote {len(reports)} reports for {cell} (exit {done.returncode}); see {log}")
    found = violations(reports[0], cell)
    if done.returncode != 0 and not found:
        raise AntennaError(f"the deck exited with {done.returncode} on {cell} and reported nothing; see {log}")
    return found


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else CONFIG
    folder = Path(environment("SIGNOFF_DIR")) / "antenna"
    for cell, gds in drawn_cells(config):
        found = check(cell, gds, folder / cell)
        print(f"{cell} ({os.path.relpath(gds, ROOT)})", flush=True)
        for rule in sorted(set(found)):
            print(f"  {rule}: {found.count(rule)}")
        print(f"violations = {len(found)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except AntennaError as error:
        print(f"antenna bench failed: {error}", file=sys.stderr)
        sys.exit(1)
