#!/usr/bin/env python3
"""Which cells of a configuration are simulated from their extracted layout and which from their schematic."""
import pathlib
import sys
import tomllib


def views(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    cells = config.get("library", {}).get("cells")
    if not cells:
        raise ValueError(f"{path} lists no cells")
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    unknown = drawn - set(cells)
    if unknown:
        raise ValueError(f"{path} draws cells that it does not list: {', '.join(sorted(unknown))}")
    return [cell for cell in cells if cell in drawn], [cell for cell in cells if cell not in drawn]


def main(argv):
    path = pathlib.Path(argv[1] if len(argv) > 1 else "signoff/puck_fold.toml")
    try:
        extracted, schematic = views(path)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    print(f"extracted layout (capacitance only): {', '.join(extracted) or 'none'}")
    print(f"schematic with the top's wire estimates: {', '.join(schematic) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
