from . import diff_pair, switch

FAMILIES = {
    "switch": (switch, switch.SwitchParams),
    "diff_pair": (diff_pair, diff_pair.DiffPairParams),
}
