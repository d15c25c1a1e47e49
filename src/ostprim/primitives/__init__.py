from . import cap_array, diff_pair, guard_ring, logic, mirror, switch

FAMILIES = {
    "cap_array": (cap_array, cap_array.CapArrayParams),
    "switch": (switch, switch.SwitchParams),
    "diff_pair": (diff_pair, diff_pair.DiffPairParams),
    "current_mirror": (mirror, mirror.MirrorParams),
    "logic": (logic, logic.LogicParams),
    "guard_ring": (guard_ring, guard_ring.GuardRingParams),
}
