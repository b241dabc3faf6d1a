"""Files under build/ that one bench of a signoff configuration reads."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
ROOT_PATH = re.compile(r"\$ROOT/(build/[^\s\"'\]]+)")


def load(root, config):
    """The configuration with its included files merged, lists joined."""
    merged = {}
    data = tomllib.loads((root / config).read_text())
    for name in [data.pop("include")] if "include" in data else []:
        for key, value in load(root, name).items():
            merged.setdefault(key, value)
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def cell_files(settings):
    """Layouts and netlists that the configuration names for its cells."""
    library = settings.get("library", {})
    files = set()
    for key in ("layout", "netlist", "schematic"):
        if key in library:
            files.update(library[key].replace("{cell}", cell) for cell in library.get("cells", []))
    for cell in settings.get("cell", []):
        files.update(cell[key].replace("{cell}", cell["name"]) for key in ("layout", "netlist", "schematic") if key in cell)
    return files


def deck_files(root, deck, seen=None):
    """build/ paths that a deck and the decks it includes read, relative to the root."""
    seen = set() if seen is None else seen
    deck = deck.resolve()
    if deck in seen:
        return set()
    seen.add(deck)
    text = deck.read_text()
    files = set(ROOT_PATH.findall(text))
    for name in INCLUDE.findall(text):
        path = (deck.parent / name.strip("\"'")).resolve()
        relative = path.relative_to(root.resolve())
        if relative.parts[0] == "build":
            files.add(relative.as_posix())
        else:
            files |= deck_files(root, path, seen)
    return files


def needed(root, config, bench):
    root = Path(root)
    settings = load(root, config)
    decks = [entry["deck"] for entry in settings.get("bench", []) if entry["name"] == bench and "deck" in entry]
    if not decks:
        raise KeyError(f"no deck for bench {bench} in {config}")
    files = {path for path in cell_files(settings) if path.startswith("build/")}
    return sorted(files | deck_files(root, root / decks[0]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--root", default=".")
    parser.add_argument("--check", action="store_true", help="exit 1 when a listed file is missing")
    arguments = parser.parse_args()
    missing = 0
    for path in needed(arguments.root, arguments.config, arguments.bench):
        present = (Path(arguments.root) / path).is_file()
        missing += not present
        print(f"{path} {'present' if present else 'missing'}")
    return 1 if arguments.check and missing else 0


if __name__ == "__main__":
    sys.exit(main())
