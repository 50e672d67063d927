import os
import sys

import klayout.db as db


def read(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    return layout, tops[0]


def content(layout, top, layer, datatype):
    """The merged shapes and the texts on one layer, flattened."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region(), set()
    texts = set()
    for text in db.Texts(top.begin_shapes_rec(index)).each():
        texts.add((text.string, text.x, text.y))
    return db.Region(top.begin_shapes_rec(index)), texts


def compare(before_path, after_path):
    """Differing shapes and texts per layer, as {(layer, datatype): count}."""
    before, before_top = read(before_path)
    after, after_top = read(after_path)
    if before_top.name != after_top.name:
        raise ValueError(f"top cell {before_top.name} became {after_top.name}")

    # shapes are compared in database units, so both files must share them
    if abs(before.dbu - after.dbu) > 1e-12:
        raise ValueError(f"database unit {before.dbu} became {after.dbu}")

    layers = {(info.layer, info.datatype) for layout in (before, after) for info in layout.layer_infos()}
    if not layers:
        raise ValueError(f"{before_path} and {after_path} hold no layers")
    counts = {}
    for layer in sorted(layers):
        old_shapes, old_texts = content(before, before_top, *layer)
        new_shapes, new_texts = content(after, after_top, *layer)
        counts[layer] = (old_shapes ^ new_shapes).count() + len(old_texts ^ new_texts)
    return counts


def main(before_dir, after_dir, blocks):
    failed = False
    for block in blocks:
        paths = [os.path.join(folder, block + ".gds") for folder in (before_dir, after_dir)]
        try:
            counts = compare(*paths)
        except ValueError as error:
            print(f"{block}  error  {error}")
            failed = True
            continue
        differing = sum(counts.values())
        failed = failed or differing > 0
        status = "differs" if differing else "clean"
        layers = "  ".join(f"{layer}/{datatype} {count}" for (layer, datatype), count in counts.items())
        print(f"{block}  {status}  {differing} shapes  {layers}")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: xor.py BEFORE_DIR AFTER_DIR BLOCK...")
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
