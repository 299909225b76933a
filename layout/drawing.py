import pya

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
}


class Canvas:
    """A top cell on the kit's technology, drawn in um. With a grid, every rectangle snaps to it."""

    def __init__(self, name, grid=None):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer_index = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}
        self.grid = grid

    def snap(self, value):
        return round(value / self.grid) * self.grid if self.grid else value

    def rect(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (self.snap(value) for value in (x1, y1, x2, y2))
        self.top.shapes(self.layer_index[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer_index[layer + ".label"]).insert(pya.DText(text, x, y))

    def pcell(self, name, parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None or cell.bbox().empty():
            raise RuntimeError(f"PCell {name} {parameters} drew nothing")
        return cell

    def place(self, cell, x, y, quarter_turns=0):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(quarter_turns, False, x, y)))

    def via_array(self, layer, x1, y1, x2, y2, size, space, margin):
        """As many vias as fit in the box, each margin inside it."""
        columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
        start_x = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        start_y = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * (size + space)
                y = start_y + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)
