"""Design rule values read from the kit."""

import json
import re

from hustle import kit


PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RuleError(Exception):
    pass


class Rules:
    """Rule values by their layout-rule names, such as 'NW.b1' or 'Act.d'."""

    def __init__(self, values, source):
        self._values = values
        self.source = source

    def __getitem__(self, name):
        key = name.replace(".", "_")
        if key not in self._values:
            raise RuleError(f"rule {name} is not in {self.source}")
        value = self._values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} in {self.source} is not a number: {value!r}")
        return float(value)

    def __contains__(self, name):
        return name.replace(".", "_") in self._values

    def quantity(self, key):
        """An entry that the kit gives with an SI prefix, such as cmim_caspec's '1.5m' (F/m2), in base units."""
        if key not in self._values:
            raise RuleError(f"{key} is not in {self.source}")
        text = str(self._values[key]).strip()
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([munpf]?)", text)
        if not match:
            raise RuleError(f"{key} in {self.source} is not a number: {text!r}")
        return float(match[1]) * PREFIXES.get(match[2], 1.0)

    def size(self, key):
        """A device size such as 'pmosHV_minW', which the kit gives with its unit ('0.30u'), in um."""
        if key not in self._values:
            raise RuleError(f"{key} is not in {self.source}")
        text = str(self._values[key]).strip()
        scale = {"u": 1.0, "n": 1e-3}.get(text[-1:])
        try:
            return round(float(text[:-1]) * scale, 6) if scale else float(text) * 1e6
        except ValueError:
            raise RuleError(f"{key} in {self.source} is not a size: {text!r}") from None


def load(kit_name=kit.KIT, path=None):
    """Read techParams from the kit's tech JSON, or from path when given."""
    if path is None:
        try:
            path = kit.tech_json(kit_name)
        except kit.KitError as error:
            raise RuleError(str(error)) from error
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as error:
        raise RuleError(f"cannot read rule table {path}: {error.strerror}") from error
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"rule table {path} is not valid JSON: {error}") from error
    if not isinstance(document, dict) or not isinstance(document.get("techParams"), dict):
        raise RuleError(f"rule table {path} has no techParams section")
    return Rules(document["techParams"], path)


_cache = {}


def get():
    """Return the kit's rules, read once per process."""
    if "rules" not in _cache:
        _cache["rules"] = load()
    return _cache["rules"]
