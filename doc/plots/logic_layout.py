#!/usr/bin/env python3
# ==============================================================================
# logic_layout.py   Small picture of the routed control logic
# ==============================================================================
import pathlib
import sys

from PIL import Image

WIDTH = 480
COLOURS = 64


def main(flow_folder, output):
    source = pathlib.Path(flow_folder) / "reports" / "sky130hd" / "whexa_ctrl" / "base" / "final_all.webp.png"
    if not source.is_file():
        raise SystemExit(f"{source}: not found")
    picture = Image.open(source).convert("RGB")
    height = round(picture.height * WIDTH / picture.width)
    picture = picture.resize((WIDTH, height), Image.LANCZOS)
    picture.quantize(COLOURS).save(output, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: logic_layout.py FLOW_RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
