#!/usr/bin/env python3
"""Plot of the R-2R ladder core."""

from pathlib import Path

import gdstk
from PIL import Image, ImageDraw

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "layout" / "r2r_ladder.gds"
OUTPUT = ROOT / "doc" / "r2r_ladder_layout.png"
SIZE = 900

# drawing order, bottom first
LAYERS = [
    ((65, 20), (40, 160, 40, 160)),
    ((65, 44), (120, 200, 60, 160)),
    ((66, 20), (200, 40, 40, 150)),
    ((66, 13), (240, 140, 40, 120)),
    ((67, 20), (150, 100, 200, 90)),
    ((68, 20), (40, 90, 220, 110)),
    ((69, 20), (200, 60, 200, 110)),
    ((70, 20), (60, 200, 220, 110)),
]


def main():
    print(f"reading {SOURCE.relative_to(ROOT)}")
    cell = gdstk.read_gds(SOURCE).top_level()[0]
    (x_min, y_min), (x_max, y_max) = cell.bounding_box()
    margin = 10
    scale = (SIZE - 2 * margin) / max(x_max - x_min, y_max - y_min)
    width = round((x_max - x_min) * scale) + 2 * margin + 30
    height = round((y_max - y_min) * scale) + 2 * margin + 10
    image = Image.new("RGBA", (width, height), (255, 255, 255, 255))

    # paint each layer on its own sheet, then blend
    for (layer, datatype), colour in LAYERS:
        sheet = Image.new("RGBA", image.size, (0, 0, 0, 0))
        draw = ImageDraw.Draw(sheet)
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            points = [(margin + (x - x_min) * scale, height - margin - 10 - (y - y_min) * scale) for x, y in polygon.points]
            draw.polygon(points, fill=colour)
        image = Image.alpha_composite(image, sheet)

    # port names
    draw = ImageDraw.Draw(image)
    for label in cell.labels:
        x, y = label.origin
        draw.text((margin + (x - x_min) * scale, height - margin - 10 - (y - y_min) * scale), label.text, fill=(0, 0, 0, 255))

    image.convert("RGB").save(OUTPUT, optimize=True)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {width} x {height} px")


if __name__ == "__main__":
    main()
