import dataclasses

from ..kits.base import ParameterError
from . import cap_array, diff_pair, guard_ring, logic, mirror, switch

FAMILIES = {
    "cap_array": (cap_array, cap_array.CapArrayParams),
    "switch": (switch, switch.SwitchParams),
    "diff_pair": (diff_pair, diff_pair.DiffPairParams),
    "current_mirror": (mirror, mirror.MirrorParams),
    "logic": (logic, logic.LogicParams),
    "guard_ring": (guard_ring, guard_ring.GuardRingParams),
}

COLUMN_PITCH_UM = 10.0
OPTIONAL = ("pitch_um",)  # every other parameter is given in the file


def params_of(family, values, where, pitch_um=COLUMN_PITCH_UM, families=None):
    """Module and parameters of one primitive given as a table of a file, with `where`
    (a cell or instance) leading every refusal.

    The dataclass defaults are not used here, so that a parameter left out of a file
    is refused rather than drawn at a value that no file names."""
    families = list(families or FAMILIES)
    if family not in families:
        raise ParameterError(f"{where}: family {family!r} is not one of {', '.join(families)}")
    module, params_class = FAMILIES[family]
    fields = [field.name for field in dataclasses.fields(params_class)]
    unknown = sorted(set(values) - set(fields))
    if unknown:
        raise ParameterError(f"{where}: unknown parameters {', '.join(unknown)} of {family}; "
                             f"its parameters are {', '.join(fields)}")
    missing = [name for name in fields if name not in values and name not in OPTIONAL]
    if missing:
        raise ParameterError(f"{where}: parameters {', '.join(missing)} of {family} are not given; "
                             f"only pitch_um may be left out, for the column pitch of {pitch_um:g} um")
    return module, params_class(**{"pitch_um": pitch_um, **values})
