"""Digests of the built views"""

import argparse
import hashlib
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Builds whose views are held byte for byte: (design, kit, folder under the output)
BUILDS = [("tau_lpf", "sky130", "sky130"), ("library", "sky130", "sky130/library")]


def build(out):
    """Write every held build under out with the tree's own builders."""
    for design, kit, folder in BUILDS:
        command = [sys.executable, str(ROOT / "designs" / design / "build.py"), "--kit", kit, "--out", str(out / folder)]
        subprocess.run(command, check=True, cwd=ROOT, capture_output=True, text=True)


def digests(out):
    """The SHA-256 of each netlist and layout under out, as 'digest  path' lines sorted by path."""
    files = sorted(path for path in out.rglob("*") if path.is_file() and path.suffix in (".spice", ".gds"))
    if not files:
        raise FileNotFoundError(f"no netlist or layout under {out}")
    return [f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {path.relative_to(out).as_posix()}" for path in files]


def read(path):
    """The digest lines of a file written by this tool, without its comments."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line and not line.startswith("#")]
    for line in lines:
        digest, _, name = line.partition("  ")
        if len(digest) != 64 or not name or any(c not in "0123456789abcdef" for c in digest):
            raise ValueError(f"{path}: not a digest line: {line!r}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Build the SKY130 filter and library and write the digests of "
                                                 "their netlists and layouts.")
    parser.add_argument("output", type=pathlib.Path, help="file of digest lines to write")
    parser.add_argument("--note", default="", help="a comment line on the build that the digests come from")
    args = parser.parse_args()

    # build into a fresh folder
    with tempfile.TemporaryDirectory() as folder:
        build(pathlib.Path(folder))
        lines = digests(pathlib.Path(folder))
    header = ["# SHA-256 of every SKY130 netlist and layout of the filter and the library.",
              "# Written by tools/view_digests.py; tests/test_view_digests.py builds them again and compares."]
    if args.note:
        header.append(f"# {args.note}")
    args.output.write_text("\n".join(header + lines) + "\n")
    print(f"view_digests: wrote {len(lines)} digests to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
