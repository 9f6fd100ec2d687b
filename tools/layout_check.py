#!/usr/bin/env python3
"""Draws every listed block afresh and fails when its committed picture or well-diode cell differs."""

import argparse
import difflib
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class LayoutError(Exception):
    pass


def committed_files(block, wells):
    """Script option and committed path of each file that a block's script writes for the repository."""
    files = {"--png": Path("doc") / f"{block}.png"}
    if wells:
        files["--wells"] = Path("circuits") / f"{block}_wells.spice"
    return files


def draw(block, wells, gds, out):
    """Run the block's layout script: its GDS into gds, its picture and well cell into out."""
    script = ROOT / "layout" / f"{block}.py"
    if not script.is_file():
        raise LayoutError(f"layout/{block}.py does not exist")
    command = [sys.executable, str(script), "--gds", str(gds / f"{block}.gds")]
    for option, path in committed_files(block, wells).items():
        command += [option, str(out / path.name)]
    if subprocess.run(command).returncode:
        raise LayoutError(f"layout/{block}.py failed")


def picture_difference(committed, drawn):
    import matplotlib.image
    import numpy as np

    try:
        old, new = matplotlib.image.imread(committed), matplotlib.image.imread(drawn)
    except (OSError, SyntaxError, ValueError) as error:
        return f"cannot be read as a picture ({error})"
    if old.shape != new.shape:
        return f"is {old.shape[1]} by {old.shape[0]} pixels against {new.shape[1]} by {new.shape[0]} drawn now"
    pixels = int(np.any(old != new, axis=-1).sum()) if old.ndim == 3 else int((old != new).sum())
    if pixels:
        return f"differs in {pixels} pixel{'s' if pixels > 1 else ''}"
    return "has the same pixels but other bytes (metadata or compression)"


def text_difference(committed, drawn):
    lines = difflib.unified_diff(committed.read_text().splitlines(), drawn.read_text().splitlines(),
                                 "committed", "drawn now", lineterm="", n=0)
    return "differs:\n" + "\n".join(list(lines)[:12])


def difference(committed, drawn):
    """None when both files hold the same bytes, otherwise how the committed file differs."""
    if not committed.is_file():
        return "is missing"
    if not drawn.is_file():
        return "was not written by the script"
    if committed.read_bytes() == drawn.read_bytes():
        return None
    if committed.suffix == ".png":
        return picture_difference(committed, drawn)
    return text_difference(committed, drawn)


def check(blocks, wells, gds, out, root=ROOT):
    """Every stale or missing committed file, as one message each."""
    unknown = sorted(set(wells) - set(blocks))
    if unknown:
        raise LayoutError(f"well cells asked for blocks that are not drawn: {', '.join(unknown)}")
    gds.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    problems = []
    for block in blocks:
        files = committed_files(block, block in wells)
        for path in files.values():
            (out / path.name).unlink(missing_ok=True)
        draw(block, block in wells, gds, out)
        for option, path in files.items():
            found = difference(root / path, out / path.name)
            if found:
                remedy = "make picture" if option == "--png" else "make layout"
                problems.append(f"{path} {found}\n  (it must be what layout/{block}.py draws now: run {remedy} and commit it)")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="+", help="drawn blocks, each with its script layout/BLOCK.py")
    parser.add_argument("--wells", nargs="*", default=[], help="blocks whose script writes a well-diode cell")
    parser.add_argument("--gds", type=Path, required=True, help="folder for the GDS")
    parser.add_argument("--out", type=Path, required=True, help="folder for the fresh pictures and well cells")
    parser.add_argument("--root", type=Path, default=ROOT, help="where the committed files are")
    args = parser.parse_args(argv)

    try:
        problems = check(args.blocks, args.wells, args.gds, args.out, args.root)
    except LayoutError as error:
        print(f"layout-check: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"layout-check: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"layout-check: committed pictures and well cells match a fresh drawing of {', '.join(args.blocks)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
