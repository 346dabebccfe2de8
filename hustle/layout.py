"""Cell layouts as rectangles on named kit layers."""

from dataclasses import dataclass, field

import gdstk

from hustle import layers

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")


@dataclass
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass
class Layout:
    name: str
    width: float
    height: float
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        rect = Rect(layer, snap(x0), snap(y0), snap(x1), snap(y1), net)
        self.rects.append(rect)
        return rect

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, snap(x), snap(y)))

    def port(self, metal, net, *boxes):
        """Draw a port's metal and pin shapes, with its label on the pin and text purposes."""
        for x0, y0, x1, y1 in boxes:
            self.add(metal, x0, y0, x1, y1, net)
            self.add(metal + ".pin", x0, y0, x1, y1, net)
        x0, y0, x1, y1 = boxes[0]
        for purpose in ("pin", "text"):
            self.label(f"{metal}.{purpose}", net, (x0 + x1) / 2, (y0 + y1) / 2)

    def on(self, layer):
        return [rect for rect in self.rects if rect.layer == layer]

    def to_gdstk(self):
        layer_map = layers.get()
        cell = gdstk.Cell(self.name)
        for rect in self.rects:
            number, datatype = layer_map[rect.layer]
            cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=number, datatype=datatype))
        for label in self.labels:
            number, datatype = layer_map[label.layer]
            cell.add(gdstk.Label(label.text, (label.x, label.y), layer=number, texttype=datatype))
        return cell

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.to_gdstk())
        library.write_gds(str(path))
