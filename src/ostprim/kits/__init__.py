from .base import KitError, ParameterError

KITS = ("sky130",)


def load(name):
    if name == "sky130":
        from .sky130 import Sky130
        return Sky130()
    raise KitError(f"unknown kit {name!r}; the kits are {', '.join(KITS)}")
