Primitive testbenches
=====================

The switch and diff pair primitives are characterised by two plain ngspice
testbenches, ``benches/switch.sp`` and ``benches/diff_pair.sp``. Each deck
instantiates its reference cell by name and takes every level from ``{vdd}``.
Neither deck holds a device size or a kit name, so both will serve the SG13G2
sweep unchanged. The models, corners, mismatch seeds and extracted cells come
from signoff. The pair is extracted with wire resistance (``parasitics = "rc"``),
the switch with capacitance only.

Switch pedestal
---------------

The deck holds two copies of ``switch_ref``, each sampling 0.5 V from an ideal
source onto its own 50 fF hold capacitor. Both switch gates fall from ``{vdd}``
to ground in 1 ns. In the first copy the dummy gate rises over the same
nanosecond (the inverted phase). In the second copy the dummy gate stays at
ground, the level it has while the switch is closed. Each step is the held
voltage 15 ns after the edge less the held voltage 1 ns before it. The figure
``pedestal_ratio`` is the magnitude of the first step over the second, and both
steps are printed in mV.

Track order
~~~~~~~~~~~

The held node Y leaves the switch on a met2 track, and the gate tracks GN and DN
run beside it. With the tracks in port order (A, Y, GN, DN), GN lay next to Y and
DN one track further away. In extraction GN coupled 1.32 fF to Y and DN 0.52 fF,
and the difference left about 15 mV on the held node that no dummy can cancel.
The least switch (W 0.84 um) then read a worst ratio of 0.64.

We now route Y between GN and DN (track order A, GN, Y, DN, VSS). The two gates
swing in opposite directions when the switch opens, so their couplings to Y
cancel. The extracted couplings are 1.32 fF from GN and 1.40 fF from DN. The
port order of the cell is unchanged. The reference switch is the least one,
W 0.84 um and L 0.15 um.

Hand estimate
~~~~~~~~~~~~~

At the 0.5 V sampled level the switch has a threshold of about 0.80 V with its
body effect, so it stops conducting when its gate falls through 1.30 V. Its time
constant into the hold capacitor is well under the 1 ns edge, so charge coupled
while it still conducts returns to the source. The held node carries about
55 fF, the hold capacitor plus junctions and wiring (3.9 fF of extracted
coupling).

With the dummy gate still, the overlap of the switch (about 0.21 fF) and the GN
track (1.32 fF) couple over the last 1.30 V of the swing, and we take half the
channel charge (0.1 fC) as an upper bound for its share on Y::

   step_held = -((0.21 + 1.32) fF x 1.30 V + 0.1 fC) / 55 fF = -38 mV

The simulated step is -42.7 mV at tt. With the dummy driven, the DN track
(1.40 fF) and the two overlaps of the half-size dummy (0.21 fF) couple the
opposite way over the full 1.5 V, and the dummy draws its channel charge from Y.
That sum (+44 mV) nearly equals the held step, so the hand estimate gives only
the size of the residual (a few mV, simulated +1.7 to +2.2 mV), not its ratio
to better than a factor of a few.

Diff pair offset
----------------

The deck draws 2 uA from the tail through an ideal current source, so each
side carries 1 uA at balance. Both drains are held at ``{vdd}`` through
zero-volt sources that sense the two currents. The inputs sit about the mid
supply, and the differential input is swept from -100 mV to 100 mV in 20 uV
steps. The offset is the differential input at which the two drain currents are equal.
``vos_abs_uv`` is its magnitude in uV and ``offset_mv`` its signed value in mV,
which the mismatch row reads over its samples. The ratio of the current
difference at zero input to the differential transconductance agrees with the
sweep to four digits.

Hand estimate
~~~~~~~~~~~~~

Each side has two fingers of 2.0 um by 0.8 um. At 1 uA a side the pair works in
weak inversion with a transconductance of 21 uS and an output conductance of
0.11 uS a side. The offset from wire resistance is estimated as follows:

- Sources. Each side has one finger on each of the two source columns, so both
  sides see the same drop (46.0 and 47.0 uV at the 2 uA tail) and the source
  wiring adds no offset to first order.
- Drains. The DB fingers sit 44.5 uV below the DB port and the DA fingers 20 to
  24 uV below DA. The 22 uV difference in drain voltage, scaled by gds/gm (1/194),
  gives 0.11 uV.
- End dummies. Both dummies lie on DA with their gates at VSS, and they leak
  6 pA at 1.5 V. This adds 6 pA / 21 uS = 0.28 uV, which the schematic shows too.

The sum, 0.40 uV, matches the simulated offset at the typical corner.

The reference pair was 1.0 um by 0.5 um, with an offset sigma of 7.5 mV over the
40 fixed seeds (7.4 mV over 300). Four fingers a side do not fit the 10 um
pitch, so we raised W and L instead. At 2.0 um by 0.8 um (3.2 um2 a side) the
sigma over 300 samples is 3.1 mV, and the figure for the 40 fixed seeds is
given under results. The input capacitance rises from 4.6 fF to 13.8 fF a side.

Results
-------

The ratios, offsets and sigma below come from
``signoff run signoff/primitives_sky130.toml``, run on 2026-12-23 on the
extracted cells with ``switch_ref`` at W 0.84 um, L 0.15 um and
``diff_pair_ref`` at W 2.0 um, L 0.8 um. The two steps come from
``signoff sim signoff/primitives_sky130.toml switch`` on the same build, which
prints the same ratios.

=========  ===============  =============  ==============  ==============
Corner     Step driven      Step held      pedestal_ratio  vos_abs_uv
=========  ===============  =============  ==============  ==============
tt         +2.03 mV         -42.72 mV      0.047           0.398 uV
ss         +1.74 mV         -42.46 mV      0.041           0.401 uV
ff         +2.22 mV         -42.86 mV      0.052           0.396 uV
ss_85c     +1.75 mV         -42.54 mV      0.041           0.502 uV
=========  ===============  =============  ==============  ==============

The offset sigma over the 40 mismatch samples at tt is 3.36 mV (stretch row,
at most 5 mV).

Each ngspice run of the switch deck takes 0.4 s. A run of the diff pair deck
takes 2.8 to 4.2 s, and 3.2 s on average for a mismatch sample.
