Offset budget
=============

This note budgets the residual offset of the SKY130 slice at schematic level, stage by stage, and
sets it beside the 40-sample Monte Carlo of the decision bench (Column slice, and Primitive
testbenches, section Column slice). The offset row asks for a sigma of at most 0.6 mV at each of
the four locked corners.

Referring an error to the input
-------------------------------

An error of charge or voltage on the summing node G reaches the input through the capacitor
divider. With the sample stage G carries Cin (six 3.52 um units, 161.6 fF at tt) and Cr (five,
134.7 fF) and Cg, 22.7 fF in the held state (the input device and the switches), 319 fF in all.
A voltage on G is therefore 319 / 161.6 = 1.97 times as large at the input. Before the sample
stage Cin and Cr were six units each, and the factor was 2.10. The terms by hand below are those
of the slice before its sample stage, so each term on G reaches the input about 6 % smaller now.
The sample switch's own term is in section Sample switch.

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
0.3 mV. The sections below set each term beside a Monte Carlo run with mismatch on its own group
of devices.

Sample switch
-------------

When SAMPLE falls, the sample switch (a transmission gate of W 4 um, L 0.15 um, with its
half-size dummy) leaves its channel charge and the feedthrough of its phases on VS. By hand, at
VIN = 0.9 V the p channel holds about 1.0 fC (5.0 fF of oxide at 0.2 V of overdrive) and the n
channel little. Half of it goes to VS and the dummy takes the same half back, so what is left is
the departure from an even split. A split of 55 to 45 leaves 0.05 fC, 0.12 mV on the 0.41 pF
that VS presents with G floating. Such a step of VS reaches the input about one to one (Column
slice, section Sample stage).

``make sample_charge KIT=sky130`` holds the slice in the sample phases with the ramp at 0 V and
reads VS just before SAMPLE falls, once the dummy has taken its charge, and again after VIN has
returned to the reset level (``signoff sim studies/sample_charge/charge.toml sample_charge
--schematic`` at every corner, the sign-off's simulator settings, 2026-12-24).

.. list-table:: Step of VS as SAMPLE falls, mV
   :header-rows: 1

   * - corner
     - 0.9 V reset, 50 mV input
     - 0.9 V reset, 450 mV input
     - 1.1 V reset, 50 mV input
     - 1.1 V reset, 450 mV input
     - all levels and inputs
   * - tt
     - -0.090
     - -0.115
     - -0.008
     - -0.122
     - -0.133 to +0.022
   * - ss
     - -0.084
     - -0.132
     - -0.029
     - -0.112
     - -0.132 to -0.006
   * - ff
     - -0.074
     - -0.052
     - +0.046
     - -0.120
     - -0.120 to +0.083
   * - ss_85c
     - -0.107
     - -0.127
     - -0.027
     - -0.138
     - -0.142 to -0.005

The run takes inputs of 0, 50, 250, 450 and 512 mV from both reset levels, and 710 mV from the
high one (VIN at 0.39 V). The step is within the hand figure everywhere. Its part that moves with
the input, the line through the 50 mV and 450 mV steps, is -0.012 to +0.006 % of gain from the
low reset level and -0.042 to -0.021 % from the high one, and its intercept, the sample switch's
share of the offset, is -0.10 to +0.07 mV. Moving VIN back to the reset level changes VS by
0.004 mV at most, the open switch's coupling. The switch's own mismatch is in the one-group run of
section Monte Carlo by group at tt.

Monte Carlo by group at tt
--------------------------

``studies/offset_groups/groups.py`` (``make offset_groups``) runs the decision bench's static
levels with 40 fixed-seed samples, once with mismatch on every device and once for each group
with mismatch on that group alone. The table below is of the slice before its sample stage, at
tt. The groups now include the sample switch, and the hold capacitor joins the capacitors. Every device outside the group gets ``mult=1e12``, which the kit's nfet, pfet
and MIM models use only in their mismatch term. The runs are of the repaired slice at the
sign-off settings, 2026-12-23. The hand column here takes the kit's own threshold coefficients
(3.36 mV um for the nfet and 5.86 mV um for the pfet, in place of the 5 mV um of the table
above), with the first stage's gain of 67 and the divider of 2.10. The review column is the
reviewer's one-group runs of the slice before this repair (VBN held by 10 pF, the simulator's
default tolerances).

.. list-table::
   :header-rows: 1

   * - group
     - by hand
     - review, before the repair
     - one group, now
     - all but this group removed, mean
   * - auto-zero switch and its dummies
     - 0.08 mV (the n channel's charge only)
     - 0.163 mV
     - 0.170 mV
     - -0.44 mV
   * - pmos pair
     - 0.145 mV (4.6 mV between the sides, over 67)
     - 0.127 mV
     - 0.148 mV
     - -0.45 mV
   * - nmos sinks
     - 0.083 mV (2.7 mV between the sides, over 67)
     - 0.123 mV
     - 0.199 mV
     - -0.42 mV
   * - bias master
     - not budgeted
     - not run
     - 0.062 mV
     - -0.42 mV
   * - logic
     - none
     - 0.128 mV
     - 0.022 mV
     - -0.40 mV
   * - third stage, X clamp and keeper, capacitors
     - none
     - not in the slice, or not run
     - 0.002 mV or less each
     - -0.40 mV
   * - groups together (root sum of squares)
     - 0.19 mV
     -
     - 0.307 mV
     -
   * - all devices
     -
     - 0.303 mV (the bench as it was)
     - 0.319 mV
     - -0.55 mV

The groups together account for the full Monte Carlo within 4 %. The pair matches its hand
term. The switch and the sinks read about twice their hand terms, and the bias master, which
moves every current of the slice together and so cannot shift a balanced stage, still adds
0.062 mV. We take these three as terms that depend on the level of the currents and on the
leakage of G rather than on a balance between two devices: the static level is read at 1 mV/us,
so the comparator's response to a small overdrive, which the sink currents set, enters the
level, and the off switch's leakage, which its threshold sets, moves G over the ramp. We have not
separated these by hand, so the budget of those three groups is their one-group runs.

The means differ because the nominal offset (-0.40 mV) is not the mean of 40 samples with the
mismatch of all groups at once (-0.55 mV). The 40-sample sigma itself is known to about 11 %.

What the numerics added before
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before this repair the bench read 0.303 mV at tt (the default tolerances and the bare VBN). The
review's runs read 0.273 mV with VBN held by 10 pF and 0.238 mV with 10 pF and reltol 1e-5. So
the chatter of the comparator on the kick of its bias line added about 0.13 mV in quadrature,
and the charge lost on the floating G at the default tolerances another 0.13 mV. The logic
group, whose only path to G is the timing of the auto-zero switch's phases, read 0.128 mV at
the default tolerances and 0.023 mV at reltol 1e-5, and reads 0.022 mV now. On the repaired
slice the same 40 samples read 0.306 mV at the default tolerances against 0.277 mV at reltol 1e-5
(a scratch run with its own seeds, 2026-12-23), so the tolerances still add about 0.13 mV in
quadrature where they are left at the defaults. The sign-off configuration now sets them.

Every corner by hand
--------------------

The same terms at each locked corner, from operating points of the slice in auto-zero with the
corner's models (ngspice, 2026-12-23), on the slice before its sample stage, with its Monte Carlo
sigma of the CI run of 2026-12-23. The charge term takes the same 55 to 45 split at every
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

From ``signoff run signoff/column_slice_sky130.toml`` in the CI run of 2026-12-24 (a clean
clone of 4f68423 on 2 cores), 40 fixed-seed samples at each corner, the slice with its sample stage at schematic level under the sign-off settings. The
nominal offset is the run without mismatch, at the low and the high reset level. The sigma and
mean before the sample stage are those of the CI run of 2026-12-24 on the slice without it.

.. list-table::
   :header-rows: 1

   * - corner
     - nominal, 0.9 V / 1.1 V
     - mean of 40
     - sigma of 40
     - before: mean, sigma
     - least and largest sample
     - largest spread
     - largest gain error
   * - tt
     - +0.91 / +0.84 mV
     - +0.82 mV
     - 0.290 mV
     - -0.55 mV, 0.319 mV
     - +0.24 to +1.41 mV
     - 2.40 ns
     - 0.21 %
   * - ss
     - +0.72 / +0.68 mV
     - +0.69 mV
     - 0.254 mV
     - -0.48 mV, 0.284 mV
     - +0.26 to +1.25 mV
     - 2.40 ns
     - 0.28 %
   * - ff
     - +0.92 / +0.78 mV
     - +0.96 mV
     - 0.303 mV
     - -0.63 mV, 0.345 mV
     - +0.33 to +1.56 mV
     - 2.70 ns
     - 0.53 %
   * - ss_85c
     - +0.72 / +0.64 mV
     - +0.70 mV
     - 0.253 mV
     - -0.53 mV, 0.289 mV
     - +0.25 to +1.23 mV
     - 1.60 ns
     - 0.33 %

Every sample at every corner passes (an offset within 2 mV either way and a spread within 10 ns), so the yield
of the three extreme corners is 40 of 40 each. The sigmas fell by 0.03 to 0.04 mV, partly because the
divider's input capacitor is now the larger of the two and a voltage on G reaches the input 6 %
smaller. The mean moved from about -0.5 mV to about +0.8 mV, the term of the X clamp's charge on
VS (Column slice, section Sample stage), and the largest sample, +1.56 mV at ff, lies 0.44 mV
inside the 2 mV of the pass test. The delay spread at the low reset level grew from under 0.4 ns to up
to 2.7 ns, the bow of the line.

Convergence was shown at tt, nominal and three samples (Primitive testbenches, section
Convergence). At ss_85c one sample of the two tried, sample 1, reads 0.763, 0.777 and 0.607 mV
at reltol 3e-5, 1e-5 and 3e-6, while the nominal run and sample 2 agree within 0.004 mV. Its
held nodes read the same to 1 uV at both reltols up to the ramp, so the difference arises at the
decision on the slow ramp. We have not found its cause, and the ss_85c sigma carries that
uncertainty.

Drift
-----

The held nodes G and VS float from the fall of AZ and SAMPLE to the decision, and the decision
bench runs at the longest time that the ports allow, the ramp ending 12 us after AZ falls, so the
drift of that time is inside every figure above. ``make decision_drift KIT=sky130`` reads the
static levels at that time and with HOLD kept 100 us longer (``longest_hold`` 112 us), nominal at
every corner (``bench.py run --param input_step=1``, 2026-12-24).

.. list-table::
   :header-rows: 1

   * - corner
     - offset at 12 us, 0.9 V / 1.1 V
     - offset at 112 us, 0.9 V / 1.1 V
     - change over 100 us
     - gain error at 12 us / 112 us, 0.9 V
     - in 12 us at that rate
   * - tt
     - +0.914 / +0.835 mV
     - -0.039 / +0.170 mV
     - -0.95 / -0.67 mV
     - 0.09 / 0.27 %
     - -0.11 mV
   * - ss
     - +0.720 / +0.683 mV
     - -0.144 / +0.064 mV
     - -0.86 / -0.62 mV
     - 0.15 / 0.47 %
     - -0.10 mV
   * - ff
     - +0.920 / +0.784 mV
     - -0.129 / +0.074 mV
     - -1.05 / -0.71 mV
     - 0.38 / 0.04 %
     - -0.13 mV
   * - ss_85c
     - +0.721 / +0.639 mV
     - +0.211 / +0.373 mV
     - -0.51 / -0.27 mV
     - 0.19 / 0.52 %
     - -0.06 mV

The offset falls by 0.5 to 1.05 mV over 100 us, about as fast at 27 C as at 85 C and least at
ss_85c, so it is channel leakage rather than junction leakage, as before the sample stage, where
G rose by 0.44 to 0.91 mV over 100 us. Its sign has turned, and the low reset level drifts more
than the high one, so part of it is now the open sample switch, whose leakage depends on VS. At
the rate of the extra 100 us, the 12 us of the longest time move the offset by 0.06 to 0.13 mV
and the gain by about 0.05 % at most. The gain errors are magnitudes, so a change of sign (ff) shows as
a fall. A hold of 100 us more would still pass the 2 mV of the pass test at every corner, but
it is outside the ports.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - prediction
     - 40-sample schematic Monte Carlo
     - caught
   * - comparator input W cut to a quarter (0.5 um)
     - The input device's own mismatch is auto-zeroed, and the pair's share is the second stage's
       offset over the first stage's gain. With mismatch on the pmos pair alone
       (``make offset_groups_quarter_w``, 2026-12-24) that share grows from 0.134, 0.135, 0.137 and
       0.137 mV at its drawn W to 0.374, 0.383, 0.386 and 0.426 mV at a quarter W (tt, ss, ff,
       ss_85c). Put in place of the drawn share in the sign-off sigmas, it predicts 0.454, 0.439,
       0.471 and 0.476 mV, under the 0.6 mV of the row at every corner.
     - With mismatch on every device of the patched slice, the same run reads 0.580, 0.591, 0.588
       and 0.617 mV, so ss_85c crosses the limit by 0.017 mV. The one-group prediction falls 20 to
       25 % short, because the narrower input device also lowers the first stage's gain and so
       raises the other groups' shares. The nominal offset moves from about +0.8 mV to about
       -0.3 mV, because the smaller device holds less of the X clamp's charge (Column slice,
       section Sample stage), and the gain error rises to about 1 %, because Cg falls.
     - yes, at ss_85c alone, 0.617 mV, in ``signoff run signoff/column_slice_sky130.toml
       --release`` (2026-12-24), whose fault check passed. The fault runs with ``--release`` only.
   * - bias mirror output W doubled
     - Each sink carries 2.5 uA, and the static current rises from 4.1 uA to about 6.6 uA.
     - not needed, the row is not statistical
     - yes, 6.68 to 7.58 uA over the corners in the fault run of ``signoff run`` (CI run of
       2026-12-24)

Before the sample stage the quarter-W fault read 0.589 mV at tt (a scratch run of 2026-12-23, tt
only) and was predicted out of reach. It now crosses at ss_85c alone and by 3 %, while a sigma of
40 samples is known to about 11 %, so the catch rests on the fixed seeds.
