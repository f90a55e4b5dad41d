import klayout.db as db

from ..kit import load_pcells

# LAYERS (SG13G2 GDS numbers)
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "MIM": (36, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
               ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4",
               ("Metal5", "TopMetal1"): "TopVia1"}

# VIA RULES in nm: size, pitch, enclosure by the metal on either side
VIA_RULES = {
    "Via1": (190, 480, 60), "Via2": (190, 480, 60), "Via3": (190, 480, 60),
    "Via4": (190, 480, 60), "TopVia1": (420, 840, 420),
}

GRID = 5


def nm(metres):
    """Metres to whole nm on the 5 nm grid."""
    return int(round(metres * 1e9 / GRID)) * GRID


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Canvas:
    def __init__(self, name):
        self.library = load_pcells()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.texts = {key: self.layout.layer(*value) for key, value in TEXT.items()}
        self.variants = {}

    # SHAPES
    def rect(self, layer, shape):
        self.top.shapes(self.layers[layer]).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.top.shapes(self.texts[layer]).insert(db.Text(text, db.Trans(x, y)))

    def vias(self, via, area):
        size, pitch, enclosure = VIA_RULES[via]
        inner = area.enlarged(-enclosure, -enclosure)
        if inner.width() < size or inner.height() < size:
            raise ValueError(f"{via} does not fit in {area}")
        columns = (inner.width() - size) // pitch + 1
        rows = (inner.height() - size) // pitch + 1
        x0 = inner.left + (inner.width() - (columns - 1) * pitch - size) // 2
        y0 = inner.bottom + (inner.height() - (rows - 1) * pitch - size) // 2
        x0 -= x0 % GRID
        y0 -= y0 % GRID
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.rect(via, db.Box(x, y, x + size, y + size))

    def stack(self, area, low, high):
        """Metal on every layer from low to high over area, joined by via arrays."""
        first = METALS.index(low)
        last = METALS.index(high)
        for index in range(first, last + 1):
            self.rect(METALS[index], area)
        for index in range(first, last):
            self.vias(VIA_BETWEEN[(METALS[index], METALS[index + 1])], area)

    # PCELLS
    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            values = {name: str(value) for name, value in parameters.items()}
            cell = self.layout.create_cell(name, "SG13_dev", values)
            if cell is None:
                raise ValueError(f"SG13_dev has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, trans):
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer, datatype=0):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return []
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return [polygon.bbox() for polygon in region.each()]

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.gds2_write_timestamps = False

        # KLayout reports a failed write as RuntimeError, and a path it cannot
        # encode as UnicodeEncodeError, where Python would raise OSError.
        try:
            self.layout.write(path, options)
        except (RuntimeError, UnicodeError) as error:
            raise OSError(0, " ".join(str(error).split()), path) from None
