from .base import KitError, ParameterError

KITS = ("sky130", "sg13g2")


def load(name, pdk_root=None):
    """A kit by name. SG13G2 loads its PCells from pdk_root, else from $PDK_ROOT."""
    if name == "sky130":
        from .sky130 import Sky130
        return Sky130()
    if name == "sg13g2":
        from .sg13g2 import Sg13g2
        return Sg13g2(pdk_root)
    raise KitError(f"unknown kit {name!r}; the kits are {', '.join(KITS)}")
