"""Post scripts of the datasheet benches: python3 tools/datasheet_post.py KIND [options].

    fhp_code   high-pass corner of each fhp_codeN.dat that benches/fhp_code.sp writes
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pemlin import measure  # noqa: E402
from pemlin.wrdata import read_wrdata  # noqa: E402

CODES = range(8)


def fhp_code(options):
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = []
    for code in CODES:
        freq, columns = read_wrdata(directory / f"fhp_code{code}.dat", complex_names={"vout"}, scale="frequency")
        corners = measure.corner_frequencies(freq, columns["vout"], options.ref)
        figures.append((f"fhp_code{code}_hz", corners.low_hz))
    return figures


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet_post.py")
    kinds = parser.add_subparsers(dest="kind", required=True)
    corners = kinds.add_parser("fhp_code", help="high-pass corner at each code")
    corners.add_argument("--ref", type=float, default=10.0)
    corners.set_defaults(run=fhp_code)
    options = parser.parse_args()
    try:
        figures = options.run(options)
    except ValueError as error:
        print(f"datasheet_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"datasheet_post: {name} is not finite ({value})", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
