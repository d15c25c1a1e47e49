Offset budget
=============

This note budgets the residual offset of the SKY130 slice at schematic level, stage by stage, and
sets it beside the 40-sample Monte Carlo of the decision bench (Column slice, and Primitive
testbenches, section Column slice). The offset row asks for a sigma of at most 0.6 mV at each of
the four locked corners.

Referring an error to the input
-------------------------------

An error of charge or voltage on the summing node G reaches the input through the capacitor
divider. G carries Cin and Cr (six 3.52 um units each, 161.6 fF each at tt), the gate of the input
device (14.4 fF over its two fingers, from an operating point of the tt deck) and about 2 fF of
switch, 340 fF in all. A voltage on G is therefore 340 / 161.6 = 2.10 times as large at the input.

Stage by stage at tt
--------------------

.. list-table::
   :header-rows: 1

   * - term
     - by hand
     - at the input
   * - charge of the auto-zero switch
     - The n channel (W 0.84 um, L 0.5 um, 3.5 fF of oxide) holds 0.94 fC at 0.27 V of overdrive
       with G at 0.48 V, and about half of it returns to G. The half-size dummy on G, driven by
       AZB, takes the same 0.47 fC back. The p side of the gate and its dummy stay off, because
       G lies below the p threshold. A split of 55 to 45 instead of a half leaves 0.047 fC,
       0.14 mV on G.
     - 0.29 mV, systematic
   * - clock feedthrough
     - The switch's n overlap (about 0.2 fF) couples the 1.5 V fall of AZ, and the dummy's two
       overlaps of half the width couple the rise of AZB. They cancel to the difference of the
       overlaps, which the model draws equal.
     - under 0.05 mV
   * - mismatch of the switch and its dummy
     - A threshold spread of 7.7 mV a device (an nfet of 0.42 um2) moves each channel charge by
       3.5 fF x 7.7 mV / 2 = 0.013 fC, 40 uV on G.
     - 0.084 mV sigma each, 0.12 mV for the two
   * - second stage over the first
     - The first stage gains gm / gds = 18.7 uS / (0.042 + 0.235) uS = 67. The second stage is the
       pair's other side on the other sink, of the same size, so its systematic offset is the
       drain-voltage difference only. Its random offset is about 4.6 mV, 2.8 mV from the pfet of
       4 x 0.8 um and 3.7 mV from the sink referred through its gm, which is 69 uV on G back
       through the gain.
     - 0.145 mV sigma
   * - drift of G
     - Leakage raises G by 0.1 mV over 11 us at tt (a held-node run of the tt deck), linear in
       time, so it enters the slope more than the intercept.
     - under 0.1 mV at tt
   * - capacitor ratio
     - The two capacitors of six units match to 0.074 % sigma (Capacitors, section Band-height
       table). A ratio error tilts the line and leaves its intercept.
     - gain only, 0.074 % sigma
   * - kT/C
     - 110 uV rms on G when auto-zero opens. It is temporal noise and is not in the Monte Carlo.
     - 0.23 mV rms

By hand the random terms add to 0.19 mV sigma, and the systematic charge term is up to about
0.3 mV. The simulated spread is 0.26 mV, and we have not found the 40 % between the two. The
largest candidates are the switch's threshold spread, which we took from a coefficient of 5 mV um
rather than from the kit's mismatch models, and the gain of the first stage, which mismatch of the
sinks moves.

Every corner by hand
--------------------

The same terms at each locked corner, from operating points of the slice in auto-zero with the
corner's models (ngspice, 2026-12-23). The charge term takes the same 55 to 45 split at every
corner, and the random terms take the same threshold coefficient, so only the bias moves them.

.. list-table::
   :header-rows: 1

   * - corner
     - G in auto-zero
     - switch overdrive
     - channel charge
     - charge term at the input
     - first-stage gain
     - random terms by hand
     - Monte Carlo sigma
   * - tt
     - 0.481 V
     - 0.30 V
     - 1.06 fC
     - 0.33 mV
     - 67.5
     - 0.19 mV
     - 0.303 mV
   * - ss
     - 0.467 V
     - 0.29 V
     - 1.02 fC
     - 0.31 mV
     - 67.2
     - 0.19 mV
     - 0.259 mV
   * - ff
     - 0.496 V
     - 0.31 V
     - 1.10 fC
     - 0.34 mV
     - 67.7
     - 0.19 mV
     - 0.284 mV
   * - ss_85c
     - 0.563 V
     - 0.23 V
     - 0.82 fC
     - 0.25 mV
     - 67.3
     - 0.19 mV
     - 0.236 mV

The first stage's gain hardly moves, because its gm and the sinks' gds scale together with the
bias current that the mirror holds. The hand table does not order the corners as the Monte Carlo
does, which we take as a sign that a term we treat as fixed (the threshold spread of the switch
at its own bias) carries the corner dependence.

Monte Carlo at every corner
---------------------------

From ``signoff run signoff/column_slice_sky130.toml`` on 2026-12-23, 40 fixed-seed samples at each
corner, schematic level, with the auto-zero switch on its local phase chain. The nominal offset is
the run without mismatch.

.. list-table::
   :header-rows: 1

   * - corner
     - nominal
     - mean of 40
     - sigma of 40
     - least and largest sample
     - largest spread
     - largest gain error
   * - tt
     - -0.37 mV
     - -0.49 mV
     - 0.303 mV
     - -1.17 to +0.16 mV
     - 3.69 ns
     - 0.19 %
   * - ss
     - -0.35 mV
     - -0.35 mV
     - 0.259 mV
     - -1.04 to +0.10 mV
     - 3.60 ns
     - 0.18 %
   * - ff
     - -0.63 mV
     - -0.61 mV
     - 0.284 mV
     - -1.32 to -0.09 mV
     - 3.56 ns
     - 0.19 %
   * - ss_85c
     - -0.41 mV
     - -0.43 mV
     - 0.236 mV
     - -1.11 to +0.02 mV
     - 3.98 ns
     - 0.19 %

Every sample at every corner passes (|offset| within 2 mV and spread within 10 ns), so the yield
of the three extreme corners is 40 of 40 each. The mean sits 0.35 to 0.61 mV negative at every
corner. Before the auto-zero switch took its phases from a local chain (Design review, section
Review of the column slice, S2), the same run read a mean of +0.09 to +0.14 mV at 27 C and -0.27 mV
at ss_85c with sigmas of 0.235 to 0.286 mV, so the sharper local edge moves the charge that the
switch and its dummy leave on G by about half a millivolt at the input. The charge term of the
hand table is therefore the larger systematic part, and its 55 to 45 split is an estimate.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - prediction by hand
     - 40-sample schematic Monte Carlo
     - caught
   * - comparator input W cut to a quarter (0.5 um)
     - The input device's own mismatch is auto-zeroed. The second stage, the other side of the
       same pair, gets twice the threshold spread, and in moderate inversion the first stage's
       gain falls by up to the square root of four, so the second-stage term grows up to four
       times, 0.145 to 0.58 mV, and the sigma to at most about 0.6 mV, at the limit.
     - 0.501 mV at tt, with a nominal offset of -1.17 mV (``signoff sim`` of a scratch
       configuration with the patched sizes, 2026-12-23)
     - no, listed
   * - bias mirror output W doubled
     - Each sink carries 2.5 uA, and the static current rises from 4.1 uA to about 6.6 uA.
     - not needed, the row is not statistical
     - yes, 6.7 to 7.6 uA over the corners in the fault run of ``signoff run``
