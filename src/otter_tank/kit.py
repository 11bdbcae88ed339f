# ==============================================================================
# kit.py            Layers and rules read from the IHP SG13G2 PDK
# ==============================================================================

import functools
import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

KNOWN_KITS = ("ihp-sg13g2",)

TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
DRC_RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Lengths written with an SI suffix are metres, returned in um
SUFFIX_UM = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
SI_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root)


@functools.lru_cache(maxsize=None)
def _json_table(path, key, what):
    try:
        with open(path) as handle:
            table = json.load(handle)[key]
    except FileNotFoundError:
        raise ValueError(f"kit {what} not found: {path}") from None
    except (json.JSONDecodeError, KeyError) as error:
        raise ValueError(f"kit {what} unreadable: {path}: {error}") from None
    return table


@functools.lru_cache(maxsize=None)
def _layer_table(path):
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise ValueError(f"kit layer table not found: {path}") from None
    except ElementTree.ParseError as error:
        raise ValueError(f"kit layer table unreadable: {path}: {error}") from None

    layers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        try:
            number, datatype = source.split("@")[0].split("/")
            layers[name] = (int(number), int(datatype))
        except ValueError:
            raise ValueError(
                f"kit layer table {path}: layer {name} has source {source!r}, "
                f"not a layer/datatype pair") from None
    if not layers:
        raise ValueError(f"kit layer table holds no layers: {path}")
    return layers


@dataclass(frozen=True)
class Kit:
    """One process kit under $PDK_ROOT, with its layers and rules."""

    name: str = "ihp-sg13g2"

    def __post_init__(self):
        if self.name not in KNOWN_KITS:
            raise ValueError(
                f"kit: {self.name!r} is not a kit this library draws for "
                f"(known: {', '.join(KNOWN_KITS)})")
        if not self.path.is_dir():
            raise ValueError(f"kit: {self.name} is not installed at {self.path}")

    @property
    def path(self):
        return pdk_root() / self.name

    def layer(self, name):
        """GDS (layer, datatype) of a kit layer named like 'Metal1.drawing'."""
        table = _layer_table(str(self.path / LAYER_PROPERTIES))
        if name not in table:
            raise ValueError(f"kit {self.name} has no layer {name!r}")
        return table[name]

    def rule(self, name):
        """A numeric rule or limit such as 'Cnt_a' (um) or 'npn13G2_maxNX'."""
        params = _json_table(str(self.path / TECH_JSON), "techParams", "rules")
        if name not in params:
            raise ValueError(f"kit {self.name} has no rule {name!r}")
        value = params[name]
        if isinstance(value, str):
            text = value.strip()
            scale = SUFFIX_UM.get(text[-1:], None)
            if scale is not None:
                text = text[:-1]
            try:
                return float(text) * (1.0 if scale is None else scale)
            except ValueError:
                raise ValueError(
                    f"kit {self.name} rule {name!r} is not a number: {value!r}") from None
        return float(value)

    def drc_rule(self, name):
        """A value of the KLayout DRC deck's rule table, such as 'Slt_c' (um)."""
        rules = _json_table(str(self.path / DRC_RULES), "drc_rules", "DRC rule table")
        if name not in rules:
            raise ValueError(f"kit {self.name} DRC deck has no rule {name!r}")
        value = rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"kit {self.name} DRC rule {name!r} is not a number: {value!r}")
        return float(value)

    def quantity(self, name):
        """A technology parameter in SI units (F, F/m2, F/m, m), such as 'cmim_maxC'.

        rule() reads every suffix as a length in um, so '8p' there is 8e-6.
        """
        params = _json_table(str(self.path / TECH_JSON), "techParams", "rules")
        if name not in params:
            raise ValueError(f"kit {self.name} has no parameter {name!r}")
        return si_number(name, params[name])

    @property
    def grid(self):
        return self.rule("grid")


def si_number(name, value):
    """A number written plain or with one SI suffix (1.5m, 40p, 8p)."""
    if isinstance(value, bool):
        raise ValueError(f"kit parameter {name!r} is not a number: {value!r}")
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        match = re.fullmatch(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)\s*",
                             str(value))
        if not match:
            raise ValueError(f"kit parameter {name!r} is not a number: {value!r}")
        number = float(match.group(1)) * SI_SUFFIX.get(match.group(2), 1.0)
    if not math.isfinite(number):
        raise ValueError(f"kit parameter {name!r} is not finite: {value!r}")
    return number


def nm(value_um):
    """Microns to integer nanometres, the database unit of every drawing here."""
    return int(round(value_um * 1000))


def on_grid(value_um, grid_um):
    return abs(value_um / grid_um - round(value_um / grid_um)) < 1e-6
