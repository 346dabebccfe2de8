"""Cells of the library and their logic."""

from dataclasses import dataclass, field

from hustle import template


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    supply: str
    max_capacitance: float = 0.0


@dataclass(frozen=True)
class Cell:
    name: str
    sites: int
    kind: str
    pins: tuple = ()
    functions: dict = field(default_factory=dict)
    level_shifter: bool = False
    isolation_enable: str = ""
    about: str = ""

    @property
    def width(self):
        return template.width(self.sites)

    @property
    def area(self):
        return round(self.width * template.HEIGHT, 4)

    @property
    def isolation(self):
        """Whether the cell clamps its output while its enable pin is asserted."""
        return bool(self.isolation_enable)

    @property
    def ports(self):
        """Port order of the schematic, LEF and extracted netlist."""
        return [pin.name for pin in self.pins] + ["VDD", "VDDH", "VSS"]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")


SUPPLIES = {"VDD": "vdd", "VDDH": "vddh", "VSS": "vss"}

# Functions are a pin name, ("not", f), ("and", f, g) or ("or", f, g)
SYMBOLS = {
    "liberty": {"not": "!", "and": "&", "or": "|"},
    "verilog": {"not": "~", "and": "&", "or": "|"},
}


def expression(function, language, outer=True):
    """The function as Liberty or Verilog writes it."""
    symbols = SYMBOLS[language]
    if isinstance(function, str):
        return function
    if function[0] == "not":
        return symbols["not"] + expression(function[1], language, outer=False)
    text = f" {symbols[function[0]]} ".join(expression(part, language, outer=False) for part in function[1:])
    return text if outer else f"({text})"


def evaluate(function, values):
    if isinstance(function, str):
        return values[function]
    if function[0] == "not":
        return 1 - evaluate(function[1], values)
    left, right = (evaluate(part, values) for part in function[1:])
    return left & right if function[0] == "and" else left | right


def operators(function):
    if isinstance(function, str):
        return 0
    return 1 + sum(operators(part) for part in function[1:])


def function_pins(function):
    if isinstance(function, str):
        return {function}
    return set().union(*(function_pins(part) for part in function[1:]))

CELLS = [
    Cell("INV_LV_X1", 3, "logic",
         (Pin("A", "input", "VDD"), Pin("Y", "output", "VDD", 0.2)),
         {"Y": ("not", "A")}, about="inverter on the 1.2 V supply"),
    Cell("LS_DCVSL_X1", 20, "logic",
         (Pin("A", "input", "VDD"), Pin("X", "output", "VDDH", 0.05)),
         {"X": "A"}, level_shifter=True, about="1.2 V to 3.3 V shifter with a cross-coupled load"),
    Cell("LS_CM_X1", 16, "logic",
         (Pin("A", "input", "VDD"), Pin("X", "output", "VDDH", 0.05)),
         {"X": "A"}, level_shifter=True,
         about="1.2 V to 3.3 V shifter with a current mirror whose reference branch is cut once X has switched"),
    Cell("LS_BOOST_X1", 20, "logic",
         (Pin("A", "input", "VDD"), Pin("X", "output", "VDDH", 0.05)),
         {"X": "A"}, level_shifter=True,
         about="1.2 V to 3.3 V shifter with a cross-coupled load and MIM capacitors that kick each latch node"),
    Cell("ISO_AND_X1", 10, "logic",
         (Pin("A", "input", "VDDH"), Pin("ISO", "input", "VDDH"), Pin("X", "output", "VDDH", 0.1)),
         {"X": ("and", "A", ("not", "ISO"))}, isolation_enable="ISO",
         about="isolation on the 3.3 V supply that holds X low while ISO is high"),
    Cell("BUF_HV_X1", 7, "logic",
         (Pin("A", "input", "VDDH"), Pin("X", "output", "VDDH", 0.2)),
         {"X": "A"}, about="buffer on the 3.3 V supply for a 10 fF load"),
    Cell("TAP", 4, "tap", about="substrate and NWell ties, clean alone at a row end"),
    Cell("FILL", 2, "fill", about="continues rails, wells, implants and ties"),
    Cell("FILL3", 3, "fill", about="fills an odd gap together with FILL"),
]


def get(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    raise KeyError(f"no cell {name} in the library")
