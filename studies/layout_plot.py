"""Small PNG of the routed controller from the flow's own picture of its final routing."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

PIXELS = 480
COLOURS = 48


def shrink(image, pixels):
    """Average blocks of the picture down to at most pixels on its longer side."""
    if image.ndim != 3 or image.shape[2] < 3:
        raise ValueError("expected an RGB or RGBA picture")
    factor = max(1, -(-max(image.shape[:2]) // pixels))
    rows = image.shape[0] // factor * factor
    columns = image.shape[1] // factor * factor
    cut = image[:rows, :columns, :3]
    return cut.reshape(rows // factor, factor, columns // factor, factor, 3).mean(axis=(1, 3))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("picture", help="final_routing picture from the flow's reports")
    parser.add_argument("output")
    parser.add_argument("--title", default="itadel_ctrl routed on asap7 (make flow)")
    args = parser.parse_args(argv)
    source = Path(args.picture)
    if not source.is_file():
        print(f"layout_plot: {source} is missing; run make flow first", file=sys.stderr)
        return 1
    image = shrink(plt.imread(source), PIXELS)
    figure, axes = plt.subplots(figsize=(PIXELS / 100, PIXELS / 100 + 0.3), dpi=100)
    axes.imshow(image, interpolation="nearest")
    axes.set_axis_off()
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout(pad=0.2)
    figure.savefig(args.output)
    plt.close(figure)

    # a palette keeps the committed picture small
    Image.open(args.output).convert("RGB").quantize(colors=COLOURS).save(args.output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
