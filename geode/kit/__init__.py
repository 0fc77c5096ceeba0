"""Process kits"""

import importlib
import math

import klayout.db as db

KITS = {"sky130": "geode.kit.sky130", "sg13g2": "geode.kit.sg13g2"}


# Layer roles that a kit must fill before the tiler draws a family of cells
DRAWN = {"mos": ("diffusion", "tap", "gate", "contact", "well", "p_implant", "boundary"),
         "mim": ("mim", "boundary")}


class KitError(ValueError):
    pass


class Kit:
    def __init__(self, module):
        self.name = module.NAME
        self.pdk = module.PDK
        self.signoff = module.SIGNOFF
        self.supply = module.SUPPLY
        self.layers = dict(module.LAYERS)
        self.layer_roles = dict(module.LAYER_ROLES)
        self.under_mim = tuple(module.UNDER_MIM)
        self.labels = dict(module.LABELS)
        self.pins = dict(module.PINS)
        self.rules = dict(module.RULES)
        self.roles = dict(module.ROLES)
        self.devices = dict(module.DEVICES)
        self.strap = module.STRAP
        self.drop = module.DROP
        self.cut = module.CUT
        self.operating_point = dict(module.OPERATING_POINT)
        self.grid = round(self.rules["grid"] * 1000)

    def nm(self, rule):
        """A rule, or a length in um, in whole nm on the manufacturing grid (rounded up)."""
        value = self.rules[rule] if isinstance(rule, str) else rule
        return self.grid * math.ceil(round(value * 1000, 3) / self.grid)

    def snap(self, nm):
        """A length in nm rounded down to the grid."""
        return self.grid * math.floor(nm / self.grid)

    def to_layout(self, layout):
        """The transformation from nm to the database unit of layout, which must hold the grid exactly."""
        steps = self.grid / (layout.dbu * 1000)
        if steps < 1 - 1e-9 or abs(steps - round(steps)) > 1e-9:
            raise KitError(f"a layout with a database unit of {layout.dbu:g} um cannot hold the {self.grid} nm grid "
                           f"of kit {self.name}")
        return db.ICplxTrans(0.001 / layout.dbu)

    def role(self, name, kind=None):
        """The value in um of the rule that plays a drawing role, for a device kind where it has its own."""
        rule = self.rule_of(name, kind)
        if rule not in self.rules:
            raise KitError(f"kit {self.name} gives the role '{name}' the rule '{rule}', which it does not have")
        return self.rules[rule]

    def rule_of(self, name, kind=None):
        """The name of the rule that plays a drawing role."""
        own = self.device(kind).get("roles", {}) if kind is not None else {}
        if name in own:
            return own[name]
        if name not in self.roles:
            raise KitError(f"kit {self.name} names no rule for the role '{name}'")
        return self.roles[name]

    def draws(self, family):
        """Whether the kit has every layer that the tiler needs for a family of cells ("mos" or "mim")."""
        return all(role in self.layer_roles for role in DRAWN[family])

    def has(self, role):
        """Whether a layer plays that role; a kit leaves out the layers that it does not need."""
        return role in self.layer_roles

    def layer_name(self, role):
        """The name of the layer that plays a role."""
        self.layer(role)
        return self.layer_roles[role]

    def layer(self, role):
        """The (layer, datatype) of the layer that plays a role."""
        if role not in self.layer_roles:
            raise KitError(f"kit {self.name} names no layer for the role '{role}'")
        if self.layer_roles[role] not in self.layers:
            raise KitError(f"kit {self.name} gives the role '{role}' the layer '{self.layer_roles[role]}', "
                           "which it does not have")
        return self.layers[self.layer_roles[role]]

    def role_nm(self, name, kind=None):
        """The rule that plays a drawing role, in nm on the grid."""
        return self.nm(self.role(name, kind))

    def device(self, kind):
        if kind not in self.devices:
            raise KitError(f"kit {self.name} has no device kind '{kind}'; it has {', '.join(sorted(self.devices))}")
        return self.devices[kind]


def load(name):
    """The kit of that name, or a KitError that names the kits there are."""
    if not isinstance(name, str) or name not in KITS:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(sorted(KITS))}")
    return Kit(importlib.import_module(KITS[name]))
