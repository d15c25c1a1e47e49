Column slice
============

The slice converts one column of the pixel array. It holds the difference of the pixel's reset
and signal levels on a capacitor pair, compares it with the shared ramp in an auto-zeroed
comparator, and latches the count bus when the comparator decides. It is drawn only from the
primitives. ``designs/column_slice.toml`` is its one description (ports, phases, bands, instances,
nets and the two device roles that the faults patch), and ``designs/sizes/sky130.toml`` holds
every size. ``make column_slice KIT=sky130`` writes ``column_slice.spice`` and
``column_bias.spice`` from the primitives' own subcircuits. No ideal element is inside either
cell. The slice is at schematic level on SKY130 and has no layout yet. Its figures hold from
27 C to 85 C, the specification's range. At ss and -20 C it fails the delay row.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - VDD, VSS
     - supply
     - 1.5 V on SKY130
   * - VIN
     - input
     - column line, reset level first and then the signal level. It is free once SAMPLE falls,
       within 0 to 1.1 V.
   * - VRAMP
     - input
     - shared ramp, 0 to 512 mV in 10.24 us
   * - VBN
     - input
     - bias from ``column_bias``
   * - AZ
     - input
     - auto-zero, high while VIN holds its reset level. Its fall samples that level. The ramp
       must end at most 12 us after AZ falls.
   * - HOLD
     - input
     - high from auto-zero until the ramp starts. It holds the comparator undecided while VIN
       moves, and its rise releases the keeper.
   * - SAMPLE
     - input
     - high while VIN holds its reset and then its signal level, from at least 1 us before AZ
       falls. Its fall holds the signal level on VS. It falls at least 1 us after VIN has settled
       to the signal level and before HOLD falls.
   * - RAMP
     - input
     - high while the ramp runs, rising at least 100 ns after HOLD falls
   * - D0 to D9
     - input
     - Gray-coded count bus
   * - Q0 to Q9
     - output
     - latched code
   * - COMP
     - output
     - comparator output, for test

Circuit
-------

The sample switch, a transmission gate with its half-size dummy, connects the column line VIN
to the held node VS. The capacitor array holds two capacitors of 3.52 um units on a shared top
plate G, the summing node. The input capacitor Cin runs from VS to G and the ramp capacitor Cr
from VRAMP to G. A second array of the same unit, the hold capacitor Ch, runs from VS to VSS.
The comparator is three stages.

- The input side of a pmos pair (W 2 um, L 0.8 um, two fingers a side) takes G and drives X. An
  nmos pair on VBN (W 1 um, L 0.8 um, four fingers a side) sinks 1.25 uA from X and from Y.
- The auto-zero switch, a transmission gate with its half-size dummy on G, closes G onto X while
  AZ is high, so the input device stores the gate voltage at which it carries the sink's current.
- The other side of the pmos pair takes X and drives Y.
- The third stage is a pmos on Y (W 0.84 um, L 0.15 um) over a sink of its own on VBN (two
  fingers of W 0.42 um, L 0.8 um, about 0.26 uA), and drives COMP. No level of Y can draw more
  than that sink's current through it, where the inverter it replaces drew up to 2.6 uA of
  crowbar current with Y at its trip point.
- The X clamp, a pmos switch, holds X at VDD from the end of auto-zero until HOLD falls, so the
  second stage is off and Y low while VIN moves to its signal level.
- The keeper, a pmos switch on Y, turns on once COMP is low while HOLD is low and stays on until
  HOLD rises, so the comparator latches at its first decision.

While AZ and SAMPLE are high VIN holds its reset level, VS follows it and VRAMP is at 0 V. AZ
falls and G floats. VIN then falls by the input, VS follows, and G falls by the input times a,
where a is Cin over the whole capacitance of G. SAMPLE falls and VS floats on Cin, Ch and its
own parasitic, so VIN is free to move to the next row. As the ramp rises, G returns to its stored
level and COMP falls. The same transistor sees the reset level and the ramp, so its mismatch is
auto-zeroed. What remains is the charge of the auto-zero and sample switches, the second stage's
offset over the first stage's gain, and the drift of G and VS over the conversion (Offset
budget).

Sample stage
~~~~~~~~~~~~

With VS floating, the ramp moves VS as well as G. A step of the ramp lifts G, and G lifts VS by
the share k of Cin in the whole capacitance of VS. The decision therefore comes at a ramp level

.. math::

   v_{ramp} = g \, v_{in}, \qquad
   g = \frac{C_{in}}{C_r} \left(1 - a k\right), \qquad
   a = \frac{C_{in}}{C_{in} + C_r + C_g}, \qquad
   k = \frac{C_{in}}{C_{in} + C_h + C_p}

where Cg is the rest of G (input device, auto-zero switch, wiring) and Cp the rest of VS (sample
switch and dummy, bottom plates). Without Ch the factor 1 - ak is about 0.5 and moves with the
parasitics, which is the fault R10 of the plan's review. We make Cin larger than Cr by the inverse
of 1 - ak and give VS a hold capacitor, so that ak is smaller and changes less with Cg and Cp.
All three capacitors are of one 3.52 um unit, so a capacitor corner scales them together and moves
g only through the parasitics' share.

Cg is taken in the held state, with X clamped at VDD, and averaged over G's swing between the
50 mV and 450 mV inputs, because the input device's gate capacitance grows as G falls. It reads
17.5 fF at ss, 21.9 fF at ss_85c, 22.7 fF at tt and 23.7 fF at ff, and Cp 7.5 to 7.8 fF, from
operating points and AC runs of the schematic at each corner (2026-12-24). The unit is 26.9 fF
at tt, 31.6 fF at ss and ss_85c (the kit's high MIM corner) and 22.8 fF at ff (low). Cg is half a
unit at ss and a whole unit at ff, so the gain moves over the corners by about 0.9 % for small
arrays and 0.5 % for arrays twice as large. We take Cin 6, Cr 5 and Ch 12 units, the least total
with which the hand gain stays within 0.5 % of one at every corner. Doubling every count (12, 10
and 26 units) keeps the gain within 0.45 % and halves its change with the parasitics, but takes
140 um of bands against 80 um (Capacitors, section Band-height table).

.. list-table:: Gain with VS held, Cin 6, Cr 5, Ch 12 units
   :header-rows: 1

   * - corner
     - by hand
     - decision bench, 0.9 V reset
     - decision bench, 1.1 V reset
   * - tt
     - 1.0005
     - 1.0009
     - 1.0012
   * - ss
     - 0.9950
     - 0.9985
     - 0.9985
   * - ff
     - 1.0043
     - 1.0038
     - 1.0045
   * - ss_85c
     - 0.9975
     - 0.9981
     - 0.9984

The bench's gain is the slope of the line through the static decision levels at 50 mV and
450 mV (``signoff sim`` of the decision bench with the slope printed, nominal, 2026-12-24). Hand
and bench agree within 0.07 % at tt, ff and ss_85c. At ss the bench reads 0.35 % higher, as if Cg
were about 6 fF less than measured, which we have not explained. A change of 10 fF moves the gain
by about 0.6 % on G and 0.4 % on VS, so the layout's wiring will move it (Cg grows with G's
shield), and the counts will be taken again from the extracted capacitances.

A gain above one shortens the range. At ff the 512 mV ramp reaches only inputs up to 510 mV, and
larger inputs read 1023. The decision delay shortens the range further at every corner (section
Decided flag).

The sample switch takes its phases from a local chain on SAMPLE, as the auto-zero switch does on
AZ, so its n gate and its dummy see edges of their own and not the SAMPLE line's. VIN runs from
about 0.39 V (a 512 mV input from the low reset level) to 1.1 V, so the switch is a transmission
gate. On the 1.5 V supply both of its devices are weak near 0.8 V, where the n device's
threshold with its body effect and the p device's together nearly reach the supply. At ss, W
0.84 um left VS 42 mV short of a step from 1.1 V to 0.8 V 0.5 us after it and 19 mV after 1 us
on 0.7 pF, where W 4 um leaves 0.37 mV and 0.001 mV (a probe of the two devices alone with the
kit's models, 2026-12-24). The switch is therefore W 4 um, L 0.15 um, and SAMPLE falls at least
1 us after VIN has settled.

Its charge depends on the column level. The charge left on VS reaches the input about one to one
(Cin over Cr times the share of Cin in VS's capacitance, 1.0 with these counts), with a part that
moves with VIN and enters the gain, so the decision bench reads the offset and the gain at both
reset levels (0.9 V and 1.1 V). VS steps by -0.14 to +0.08 mV as SAMPLE falls over the corners,
levels and inputs (Offset budget, section Sample switch).

The comparator's own state enters VS as well. While the signal level is sampled, X is clamped at
VDD, and the input device's gate-drain capacitance holds G a little above the level that the
input alone would give. At the decision X is back at its auto-zero level, and that charge moves
onto VS in the share k. This shifts the offset positive by about 1.2 mV (the nominal offset moved
from -0.40 to -0.59 mV before the sample stage to +0.64 to +0.92 mV with it) and bows the line a
little, which the delay spread shows. With VS driven the same charge returned to G and left
nothing.

The phases of one row, in order:

.. list-table::
   :header-rows: 1

   * - step
     - AZ
     - SAMPLE
     - HOLD
     - RAMP
     - VIN
   * - auto-zero
     - high
     - high
     - high
     - low
     - reset level
   * - signal
     - low
     - high
     - high
     - low
     - settles to the signal level
   * - held
     - low
     - low
     - high
     - low
     - free
   * - released
     - low
     - low
     - low
     - low
     - free
   * - ramp
     - low
     - low
     - low
     - high
     - free

The ramp ends at most 12 us after AZ falls. Over that time G and VS drift by the leakage of their
switches, G most while HOLD keeps X at VDD. The decision bench therefore runs at that longest time,
with SAMPLE falling as early as allowed and HOLD as late, and VIN moved back to its reset level
after SAMPLE falls, so that the drift, the open switch's leakage and its feedthrough are inside
every figure. Over those 12 us the offset drifts by 0.06 to 0.13 mV over the corners (Offset
budget, section Drift).

Trip point and the bias line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A dark input leaves the comparator at its trip point from the end of auto-zero on, and an input at
the top of the ramp leaves it there while the ramp holds its top. There X integrates any change of
the sink's current, and the sinks' gate-drain capacitance couples every move of X and Y into VBN.
With Y in its linear range this loop grows. Without the keeper the comparator ran away, X relaxed
back through the stage's output conductance, and Y swung from rail to rail with a period of about
230 ns at tt on the bare bias node. The keeper ends the loop at the first fall of COMP, and the
third stage bounds the current at any level of Y before that, so a column on its own master needs
no decoupling of VBN. Columns that share one bare line disturb one another, because those that
decide first kick it before the rest decide, and 16 columns on one master fail the one-count delay
row under a field that is not flat (Design review, K3). The benches carry one column on its own
master. The shared line is open with the 16-column tile.

X is clamped high rather than Y, because a Y clamp to VSS leaves the second stage's pmos on with
X below its balance (a dark input with a negative offset), and that current is not bounded. The
clamp moves X away from its auto-zero level while G floats, but the charge of the input device
returns with X, so at the decision, where X and G are back at their auto-zero levels, it leaves
no charge of its own on G. With X at VDD the p side of the auto-zero switch leaks from X into G.
Two microseconds more of HOLD moved the nominal offset by 0.012 to 0.022 mV at the four corners
and left the 40-sample sigmas as they were (``signoff sim`` of the decision bench with HOLD and
the ramp 2 us later, 2026-12-23). No port limits HOLD yet.

The auto-zero switch takes its phases from a local chain of four inverters on AZ (its n gate on
AZD, its p gate on AZE), so the charge it leaves on G does not follow the fall time of the AZ line
across the array. Each switch dummy takes its phase after the buffer of its switch's phase (AZE
and AZF for the auto-zero switch, XCLB and XCLD for the X clamp, KEEPB and KEEPD for the
keeper), so the dummy turns on after the switch turns off. The X clamp's phase is a NOR of HOLDB
and AZF, so the clamp turns on only after the auto-zero switch is off.

Decided flag
~~~~~~~~~~~~

A NOR latch of two NOR gates is reset by AZ and set by a third NOR gate of COMP and RAMPB, so it
sets once COMP is low while the ramp runs. A zero input sets it one decision delay after the ramp
starts. Every code carries that delay in counts, so a zero input does not read 0, and inputs within
the same delay of the ramp's top read 1023 at every corner. The count latches are open while NOR of
the flag and RAMPB is high, so they close at the decision or at the end of the ramp, whichever
comes first, and stay closed until the next ramp starts (R4). RAMP rises after HOLD has released
the comparator, so COMP is already high when the flag is armed, unless the comparator has already
decided at its trip point (a dark input).

Bias master
~~~~~~~~~~~

``column_bias`` is the input side of the bias mirror, one for each column as the benches use it (a
shared master is open, section Trip point and the bias line): a current mirror primitive with its
output on its own input, so the cell is one diode of four fingers (W 1 um, L 0.8 um). The testbench
feeds it 1.25 uA. Each side of the slice's sink pair has four fingers of the same size, so each
carries the reference current.

Sizes file
----------

The sizes file names its kit at the top (``kit = "sky130"``), and the slice writer refuses a sizes
file of another kit or one that names none. It holds ``[bias]`` with ``iref_ua`` and one table for
each name that the description's instances and bias master give as ``sizes``. Each such table
gives a family and every parameter of it, except ``pitch_um``, which takes the ``pitch_um`` of the
description (10 um). A parameter left out, a table that no instance takes and an unknown table or
key of the description are each refused with an error that names them. Both netlists are written
to a temporary folder beside the output folder and moved in together, so a refused size or a
failed write leaves the output folder as it was.

Bands
-----

Along the column the description orders the bands bias, capacitors, switches, comparator and
logic. The band-height table (Capacitors, section Band-height table) gives the capacitor band,
40 um for the divider and 40 um for the hold capacitor. The floorplan is not drawn yet.
