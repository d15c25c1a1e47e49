from . import ring_continuity

CHECKS = {"rings": ring_continuity}
