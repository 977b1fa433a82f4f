# ------------------------------------------------------------------------
# views.py   Drawn nets and LEF text read back for tests
# ------------------------------------------------------------------------

import klayout.db as db


def pieces(shapes):
    """Metal1 and Metal2 polygons of one net, joined where a via meets both."""
    polygons = [("Metal1", polygon) for polygon in shapes["Metal1"].each()]
    if "Metal2" in shapes:
        polygons += [("Metal2", polygon) for polygon in shapes["Metal2"].each()]
    group = list(range(len(polygons)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for cut in shapes.get("Via1", db.Region()).each():
        touched = [index for index, (_, polygon) in enumerate(polygons)
                   if not (db.Region(polygon) & db.Region(cut)).is_empty()]
        for index in touched[1:]:
            group[root(index)] = root(touched[0])
    return len({root(index) for index in range(len(polygons))})


def lef_rects(lines):
    """Rectangles in nm of every PIN and of OBS in LEF lines, by section and layer."""
    found, section, layer = {}, None, None
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"]:
            section = words[1]
        elif words[:1] == ["OBS"]:
            section = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            rect = tuple(round(float(word) * 1000) for word in words[1:5])
            found.setdefault(section, {}).setdefault(layer, []).append(rect)
    return found
