"""Draw the pemlin channel: every leaf cell and the top cell pemlin_channel, into one GDS.

    $PYTHON_EXE layout/pemlin_layout.py [build/layout/pemlin.gds]
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bias  # noqa: E402
import caps  # noqa: E402
import channel  # noqa: E402
import cmfb  # noqa: E402
import ota  # noqa: E402
import pr  # noqa: E402
from common import Drawing  # noqa: E402


def main(path):
    drawing = Drawing()
    leaves = {
        "pemlin_bias": bias.draw(drawing),
        "pemlin_ota": ota.draw(drawing),
        "pemlin_cmfb": cmfb.draw(drawing),
        "pemlin_caps": caps.draw(drawing),
        "pemlin_pr": pr.draw(drawing),
    }
    channel.draw(drawing, leaves)
    drawing.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pemlin.gds")
