import math
from dataclasses import dataclass


@dataclass(frozen=True)
class MimKit:
    name: str
    device: str
    area_f_per_um2: float
    perimeter_f_per_um: float
    growth_um: float  # added to the drawn W and L by the model
    matching_um: float  # relative sigma of one unit times the root of its area
    gap_um: float = None  # MIM edge to MIM edge, units on plates of two nets
    gap_rules: str = ""
    least_unit_um: float = None
    least_unit_rules: str = ""
    grid_um: float = 0.005

    def capacitance(self, width, length):
        """Nominal capacitance in F of one unit drawn width by length um."""
        w, l = width + self.growth_um, length + self.growth_um
        return self.area_f_per_um2 * w * l + self.perimeter_f_per_um * 2 * (w + l)

    def unit_sigma(self, width, length):
        """Relative sigma of one unit's capacitance."""
        return self.matching_um / math.sqrt((width + self.growth_um) * (length + self.growth_um))

    def ratio_sigma(self, width, length, units=1):
        """Relative sigma of the ratio of two capacitors of the given number of units each."""
        return math.sqrt(2.0 / units) * self.unit_sigma(width, length)

    def snap_down(self, value):
        return math.floor(value / self.grid_um + 1e-9) * self.grid_um


# KIT FIGURES
# SKY130, from the combined model library: sw_cap_mim_ca and sw_cap_mim_dw at the
# nominal corner, and sw_mm_cmim. Layout rules from the SkyWater SKY130 PDK design
# rules, capm section.
SKY130 = MimKit(
    name="sky130",
    device="sky130_fd_pr__cap_mim_m3_1",
    area_f_per_um2=2.0e-15,
    perimeter_f_per_um=0.0,
    growth_um=0.15,
    matching_um=4.7e-3,
    gap_um=0.14 + 1.2 + 0.14,
    gap_rules="capm.3 + capm.2b + capm.3",
    least_unit_um=1.0,
    least_unit_rules="capm.1",
)

# SG13G2, from the cap_cmim model: CJ (cap_carea) and CJSW of cmim_core at the typical
# corner, and the spread of cap_carea_mm in the mismatch library. Layout rules from the
# SG13G2 Layout Rules, sections 5.17, 5.22 and 6.11.
SG13G2 = MimKit(
    name="sg13g2",
    device="cap_cmim",
    area_f_per_um2=1.5e-15,
    perimeter_f_per_um=40e-18,
    growth_um=0.0,
    matching_um=0.01,
    gap_um=0.60 + 0.24 + 0.60,
    gap_rules="MIM.c + Mn.e + MIM.c",
    least_unit_um=1.64,
    least_unit_rules="TM1.a (MIM.a is 1.14)",
)

# SKY130 in the kit's original ngspice library, for comparison only: camimc, cpmimc and
# m3_dw at the typical corner, and the factor 0.01 * 2.8 of the mismatch term in czero.
SKY130_ORIGINAL = MimKit(
    name="sky130_original",
    device="sky130_fd_pr__cap_mim_m3_1",
    area_f_per_um2=2.0e-15,
    perimeter_f_per_um=0.19e-15,
    growth_um=-0.025,
    matching_um=0.028,
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}
MODELS = {kit.name: kit for kit in (SKY130, SG13G2, SKY130_ORIGINAL)}
