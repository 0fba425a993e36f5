#!/usr/bin/env python3
"""plot_layout: the logic's placed and routed layout from the flow's final GDS, metals M1-M7 and cell outlines."""
import argparse
import io
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/try1/results/asap7/clockmult_logic/base/6_final.gds"
METALS = (("M1", 19), ("M2", 20), ("M3", 30), ("M4", 40), ("M5", 50), ("M6", 60), ("M7", 70))
BOUNDARY = 100       # the kit cells' outline layer (datatype 0)
RENDER_PX = 880      # twice the axes' pixels at dpi 90, oversampled 3x by KLayout
LEVELS = 4           # per colour channel, then a palette of
PALETTE = 32         # colours: a PNG under 80 kB
# the kit's metal colours are pastels near white, made for KLayout's black background: on a
# small plot M4 and M5 cannot be told apart, so each metal gets a plain colour of its own
COLOURS = {"M1": 0x4f8fff, "M2": 0xff5050, "M3": 0x40d040, "M4": 0xffa020, "M5": 0xc070ff,
           "M6": 0x30e0e0, "M7": 0xff60c0, "cell outlines": 0x505050}
FILL = ("FILLER", "DECAP", "TAPCELL")
GDS_HEADER = b"\x00\x06\x00\x02"   # HEADER record: length 6, type 0x00, data 0x02


def check_gds(path):
    """The GDS file's path, after checking that it names an existing, non-empty GDSII stream
    (it starts with a HEADER record). ValueError otherwise."""
    path = Path(path)
    if path.suffix.lower() != ".gds":
        raise ValueError(f"{path}: not a .gds file")
    if not path.is_file():
        raise ValueError(f"no GDS file {path}")
    with open(path, "rb") as f:
        head = f.read(4)
    if head != GDS_HEADER:
        raise ValueError(f"{path}: not a GDSII stream (no HEADER record)")
    return path


def lyp_path():
    """The kit's KLayout layer properties, under $FLOW_HOME/platforms/asap7/KLayout/."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise ValueError("FLOW_HOME is not set: the kit's layer properties cannot be found")
    lyp = Path(home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not lyp.is_file():
        raise ValueError(f"no layer properties {lyp}")
    return lyp


def render(gds, lyp, png, info):
    """Under the Python that has the klayout module: draw the shown layers into png and write
    the die's box (um), the top cell, the cell count and each layer's colour into info."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    ly = view.cellview(0).layout()
    top = ly.top_cells()
    if len(top) != 1:
        raise ValueError(f"{gds}: {len(top)} top cells, not 1")
    top = top[0]
    shown = {layer: name for name, layer in METALS}
    shown[BOUNDARY] = "cell outlines"
    colours = {}
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        key = lp.source_layer if lp.source_datatype == 0 else None
        lp.visible = key in shown
        if lp.visible:
            lp.dither_pattern = 1 if key == BOUNDARY else 0       # outlines hollow, metals solid
            lp.frame_color = lp.fill_color = COLOURS[shown[key]]
            lp.transparent = key != BOUNDARY
            colours[shown[key]] = f"#{COLOURS[shown[key]]:06x}"
        view.set_layer_properties(it, lp)
        it.next()
    lost = [name for name in shown.values() if name not in colours]
    if lost:
        raise ValueError(f"{lyp} has no drawing layer for {', '.join(lost)}")
    box = top.dbbox()
    view.zoom_box(box)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(str(png), RENDER_PX, RENDER_PX, 0, 3, 0, box, False)
    bnd = ly.find_layer(BOUNDARY, 0)
    insts = {"logic": 0, "fill": 0}
    for inst in top.each_inst():
        cell = inst.cell
        if bnd is None or cell.bbox_per_layer(bnd).empty():
            continue                       # vias
        kind = "fill" if cell.name.startswith(FILL) else "logic"
        insts[kind] += 1
    counts = {}
    for name, layer in METALS:
        li = ly.find_layer(layer, 0)
        counts[name] = 0 if li is None else sum(1 for _ in top.begin_shapes_rec(li))
    Path(info).write_text(json.dumps({"top": top.name, "box": [box.left, box.bottom, box.right, box.top],
                                      "instances": insts, "colours": colours, "shapes": counts}))


def figure(png, info, out, gds):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    meta = json.loads(Path(info).read_text())
    x0, y0, x1, y1 = meta["box"]
    import numpy as np
    img = plt.imread(png)[:, :, :3]
    h, w = (img.shape[0] // 2) * 2, (img.shape[1] // 2) * 2
    img = img[:h, :w].reshape(h // 2, 2, w // 2, 2, 3).mean(axis=(1, 3))
    img = np.round(img * (LEVELS - 1)) / (LEVELS - 1)
    fig, ax = plt.subplots(figsize=(6.8, 5.9))
    ax.imshow(img, extent=(x0, x1, y0, y1), interpolation="nearest")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    n = meta["instances"]
    ax.set_title(f"The logic ({meta['top']}), routed layout by the stock OpenROAD flow on asap7: die "
                 f"{x1 - x0:.3f} x {y1 - y0:.3f} um,\n{n['logic']} logic cells and {n['fill']} fill, decap "
                 f"and tap cells; from {Path(gds).name}", fontsize=8)
    handles = [Patch(facecolor="none", edgecolor=meta["colours"]["cell outlines"], label="cell outlines")]
    handles += [Patch(color=meta["colours"][name], label=name) for name, _ in METALS if meta["shapes"][name]]
    empty = [name for name, _ in METALS if not meta["shapes"][name]]
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7,
              title=("no shapes: " + ", ".join(empty)) if empty else None, title_fontsize=6)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=90)
    from PIL import Image                  # matplotlib's own PNG writer
    Image.open(buf).convert("RGB").quantize(colors=PALETTE).save(out, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", default=str(ROOT / "doc/flow_layout.png"))
    parser.add_argument("--render", nargs=2, metavar=("PNG", "INFO"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    gds = check_gds(args.gds)
    lyp = lyp_path()
    if args.render:
        render(gds, lyp, *args.render)
        return 0
    python = os.environ.get("PYTHON_EXE")
    if not python or not Path(python).is_file():
        raise ValueError("PYTHON_EXE (the Python with the klayout module) is not set or not a file")
    with tempfile.TemporaryDirectory() as tmp:
        png, info = Path(tmp) / "layout.png", Path(tmp) / "layout.json"
        done = subprocess.run([python, __file__, "--gds", str(gds), "--render", str(png), str(info)],
                              capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or not png.is_file() or not info.is_file():
            raise ValueError(f"the KLayout render failed (exit {done.returncode}): "
                             + (done.stderr or done.stdout).strip()[-800:])
        figure(png, info, args.out, gds)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        sys.exit(1)
