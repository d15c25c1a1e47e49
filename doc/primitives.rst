Primitives
==========

Every primitive is drawn from finger rows of the kit's device core and routed on the kit's riser
and track metals, with a third metal for spines where it folds. A cell is exactly ``pitch_um``
wide, so that columns abut. Its layout and its subcircuit are written
from the same parameter object, the GDS and the SPICE file under temporary names first.

Sweep files
-----------

A sweep file holds ``[[cell]]`` tables, each a cell name, a family and every parameter of that
family, and ``[[array]]`` tables of abutted columns. Only ``pitch_um`` may be left out, and it then
takes the column pitch of our slice, 10 um. A parameter left out and a parameter that the family
does not have are refused with an error that names the cell and the parameters. A table or key
other than ``cell`` and ``array`` at the top of the file is refused naming it and the two known
tables. The parameter classes keep their defaults for use from Python.

``python -m ostprim primitives`` draws every cell in memory before it writes a file, so a refused
cell writes nothing. The files are written to a temporary folder beside the build folder and
moved in together once all are written. A failed write (a full disk, or ``--out`` naming a file)
ends with one line naming the path and exit status 2, and leaves the build folder as it was. Files
of the build folder that the sweep does not write are left alone. A build that is killed while
it moves its files in leaves its temporary folders beside the build folder. The next build removes
them first, and an earlier file that was set aside goes back where its new file never arrived. A
GDS file carries no time stamps, so that two builds of a sweep give the same bytes, and every file
takes the mode that the umask gives a new file.

A sweep, a slice description, a sizes file or an extracted netlist that is not UTF-8 text ends
with one line naming the file and the first byte that is not, with exit status 2, in
``primitives``, ``slice``, ``couplings`` and ``check rings``.

Finger row
----------

A row is one diffusion with its gates side by side, the poly running along the column. Every
source and drain column is contacted up to met1 and rises on a met1 riser. Each gate net has its
own li strap above the row, with its poly pads on it and a riser at the row's right end. A gate
tied to the body (an end dummy) is contacted below the row and joined to the body tap on li. The
body tap runs under the row, and its riser sits at the row's left end.

A row can also take a strap under it, between the row and its tap, drawn as a strap above the row
mirrored about the row's middle (the one-row diff pair, section Diff pair). Every strap of such a
row runs from its first strapped gate, every column reaches down across the strap under the row to
the tap's rail, and the end dummies are contacted below that strap. The other primitives take
their straps above the row only.

On SKY130 the row is drawn from layers. The rule values and their rule names (SkyWater SKY130 PDK
design rules, section Periphery Rules) are in the kit module. Two of them set the least sizes:

- The least drawn transistor W is 0.42 um for both polarities (diff/tap.2), above the least
  modelled W of the nfet (0.36 um).
- A poly contact keeps 0.235 um from a p diffusion (licon.9 with psd.5a), which sets the gap from
  a row to its gate straps and to its tap.

Rows of one polarity share their tap edge, so that taps, implants and wells merge. The li and met1
rails of a tap run to its ends and merge with the next row's, and the tap's cuts keep half their
spacing from its ends. An n row keeps 0.4 um from a p row's well. The n row's diffusion lies 0.6 um
inside its own edge, so the n-well keeps well over 0.34 um from it (diff/tap.9). The rows of a tier
are centred in the pitch.

A gate contact sits on the gate's centre snapped to the 5 nm grid, and its poly pad differs from L
by an even number of grid steps. For an L of an odd number of steps the cut then lies half a step
off the gate's middle, and every edge stays on the grid.

Two faults of the first row showed up in a random draw of 24 points, and both were fixed in the
device core for every W, L and pitch:

- A gate contact centred at the gate's middle for an L of an odd number of steps (0.685 um) had
  both edges snapped on their own, and drew a 0.165 um cut (licon.1).
- The tap rails ended short of the tap ends, by a distance that depended on how many cuts fit the
  tap. Where two rows of one polarity share a tap edge the rails came within 0.145 um on li (li.3)
  and 0.025 um on met1 (met1.2).

The three points (``switch_tg_random_a``, ``switch_n_random_b`` and ``switch_tg_random_c``) are in the
sweep. After the fixes, three further draws of 200 points each (seeds 11 to 13) built 589 cells,
and every one passed DRC, LVS and extraction in ``signoff run --only drc,lvs,pex``. The 11 points
that were refused (ten switches and one pair) each had a single unit wider than the pitch.

Finger row on SG13G2
--------------------

On SG13G2 the row is one SG13_dev PCell (nmos or pmos, model sg13_lv_nmos or sg13_lv_pmos) with
``ng`` equal to the row's gate count and ``w`` the finger W times ``ng``. klayout.db loads the
kit's PCell library from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python with ``pya`` aliased to
klayout.db. The PCell draws the diffusion, the gates and every source and drain column with its
contacts and Metal1. We keep those shapes, drop its pins, text and thermal marker, and draw the
rest from layers. The rule values and their names (SG13G2 Layout Rules, section 5) are in the kit
module.

The PCell's gates are not joined, and the kit has no local interconnect, so the routing moves up
one metal against SKY130:

.. list-table::
   :header-rows: 1

   * - use
     - SKY130
     - SG13G2
   * - gate straps above the row
     - li
     - Metal1
   * - risers from columns, straps and body
     - met1
     - Metal2
   * - tracks and pins
     - met2
     - Metal3
   * - spines of a folded cell
     - met3
     - Metal4

- Each column's Metal1 takes a stack of Via1 and a Metal2 foot. The Metal1 is widened to 0.21 um
  under the vias and grown upward where a short column would fall under the least Metal1 area
  (M1.d).
- Each gate net has a Metal1 strap 0.21 um tall at a pitch of 0.39 um, starting 0.18 um above the
  column Metal1 (M1.b), which also keeps the poly contact 0.2 um from Activ (Cnt.e). Its riser
  sits right of the last column on a 0.45 um pitch.
- A gate tied to the body is contacted 0.23 um below the row at every W and joined to the tap rail
  on Metal1, so that rows of one polarity share a tap at one height. Under a row with a strap below
  it, the contact lies 0.23 um below that strap.
- The tap is drawn from layers (Activ with pSD for the substrate, Activ in NWell for the well).
  Its cuts keep 0.09 um from the tap ends, half their spacing, for rows that share an end.
- A p row has pSD over its gates and poly pads, and its tap keeps 0.18 um from that pSD.

A finger under 0.3 um must be a multiple of 10 nm, because the PCell draws any other without
contacts. The kit refuses it, and also fails if a PCell column comes back without a contact. A
finger under 0.3 um is drawn by the PCell with its contacts on a wider pad (a dogbone).

Every well on SG13G2 is on VDD, so the cell keeps half the same-net well spacing (NW.b, 0.62 um)
from its side edges, 0.31 um, where SKY130 keeps 0.64 um. Tracks are 0.2 um tall at a pitch of
0.41 um in one tier and in a stack alike, because one Metal3 track holds both Via2 and Via3.
Spines are 0.2 um wide at 0.41 um, and end 0.145 um past their end track centres (M4.c1).

Tracks
------

Above the rows each net has one track (met2 on SKY130, Metal3 on SG13G2), and every riser ends on
its net's track with a via.

- A global net (a supply, or a phase of a switch) crosses the whole pitch with a pin on both side
  edges, so that abutting cells join it without routing.
- A column net stops 0.35 um short of both edges, so that the same net of the next column stays
  0.7 um away.
- Every other shape keeps half its layer's spacing from the side edges, and from the top and bottom
  of the cell boundary, where bands abut along the column. The well keeps 0.64 um.

Three columns abutted at the pitch are drawn for each reference cell, for the cells at the least
pitches and for folded cells (``switch_ref_x3``, ``diff_pair_ref_x3``, ``switch_n_pitch5_x3``,
``diff_pair_n_wide_x3``, ``diff_pair_n_pitch5_x3``, ``diff_pair_n_cc8_x3``,
``diff_pair_p_id8_x3``, ``switch_tg_folded_x3``). They are drawn flat, with column nets renamed per column (A0, A1, ...),
and go through DRC and LVS beside the single cells. A short between neighbouring columns fails
their LVS.

Folding
-------

A primitive whose row would be wider than the pitch is built as a stack of tiers along the column.
Each tier holds rows side by side as above, with its own group of met2 tracks directly above it
for the nets of that tier only. The next tier starts 0.2 um above the last track, and further up
where a p row's well would come within the well spacing of the well below.

- In a stack every track is 0.28 um tall at a pitch of 0.42 um, so that a via2 sits inside it
  (via2.4). A single tier keeps the 0.26 um track at 0.40 um.
- A net with tracks in two or more groups is joined by a vertical met3 spine, 0.33 um wide at a
  pitch of 0.63 um, with a via2 on each of its tracks. The spines are centred in the pitch, or on
  a place the primitive gives as far as the column track insets allow, in an order the primitive
  gives. Every spine spans the whole stack, so that spines of nets placed alike in mirrored tiers
  have the same length.
- A global net keeps its pins on both side edges at every track it has. A column net has one pin,
  on its highest track.

A diff pair folds its unit sequence. A unit is two fingers of one side around their drain. The
pair takes the longest row of k units, with k dividing the number of units, that fits the pitch
with a dummy at each end, and fills the rows with the sequence from the bottom. A common-centroid
sequence is a palindrome, so the unit at row r and place c is the unit at row R-1-r and place
k-1-c. A and B then share one centroid in both directions, and with two rows the second row is the
first one mirrored (``ABAB`` over ``BABA`` for 8 fingers a side). Every row has its own end dummies
and tap. Rows in the upper half of the stack take their A and B straps and tracks in swapped
order (the body, GB, GA, the body, DB, S, DA and the body), so that both sides rise the same
lengths and pass under the same tracks. The spines run body, GA, DA, S, DB, GB, body from the
left, so the A and B spines mirror each other about the middle spine. The spines are centred on
the middle column of the rows, not on the pitch, because the gate risers right of each row
put that column left of the pitch's middle. Spines centred on the pitch lay nearer the DA columns
of the upper rows than the DB columns, and coupled DA to GB 0.027 fF more than DB to GA on the
8-finger pair of SKY130. Where the spines fill the room between the column track insets, they
stay as near that column as the room allows. An interdigitated pair folds serpentine, every
second row reversed, which with an even number of rows puts A and B on one centroid across the
row.

A transmission gate that does not fit in one tier folds into its n unit with the tracks A VSS Y VSS
GN DN and its p unit above with A VDD Y VDD GP DP VSS. A and Y cross on spines with a VSS spine
between them, and Y keeps its supply shields in both groups. An nmos or pmos switch is one unit
and does not fold.

Extracted couplings of two folded cells on SKY130, from ``signoff extract`` on 2026-12-23, against
the same devices in one tier. The pair's rows come from the extraction in Primitive testbenches,
section Diff pair, with the gate tracks below the drains and the spines on the middle column.

.. list-table::
   :header-rows: 1

   * - cell
     - coupling
     - one tier
     - folded
   * - transmission gate, W 1 um, L 0.3 um (12 um, and 6 um folded)
     - A to Y
     - 0.66 fF
     - 0.89 fF (1.72 fF with adjacent A and Y spines)
   * - the same
     - Y to GN, DN, GP, DP
     - 0.31, 0.35, 0.29, 0.33 fF
     - 0.32, 0.41, 0.34, 0.38 fF
   * - pair, W 2.3 um, L 0.35 um, 8 fingers a side, at 10 um
     - DA to GA and DB to GB
     -
     - 2.11 and 2.11 fF
   * - the same
     - DA to GB and DB to GA
     -
     - 0.351 and 0.350 fF
   * - the same
     - DA to S and DB to S
     -
     - 7.69 and 7.69 fF

Only a single unit with its dummies that is wider than the pitch is refused, naming ``pitch_um``.
The least L that is refused on SKY130, for the largest W (the width does not depend on W):

.. list-table::
   :header-rows: 1

   * - pitch
     - pair nmos
     - pair pmos
     - switch nmos
     - switch pmos and tg
   * - 5 um
     - 0.275 um
     - 0.25 um
     - 0.2 um
     - every L
   * - 5.5 um
     -
     -
     - 0.45 um
     - 0.395 um
   * - 6 um
     -
     -
     - 0.7 um
     - 0.645 um
   * - 6.5 um
     - 0.65 um
     - 0.625 um
     - none
     - none

From a pitch of 7.22 um no point of either family is refused.

On SG13G2 the width of a row does not depend on W from 0.3 um up, but a finger under 0.3 um is
wider, because the PCell keeps its gate 0.14 um from the dogbone's contacts instead of 0.11 um. The
least L that is refused on SG13G2, over W 0.15, 0.29 and 5 um for the pair and 0.3, 0.58 and 4 um
for the switch, from a scan of L in 5 nm steps. The SG13G2 suite of the tests holds every entry
from both sides:

.. list-table::
   :header-rows: 1

   * - pitch
     - pair nmos
     - pair pmos
     - switch nmos
     - switch pmos and tg
   * - 5 um
     - 0.305 um
     - 0.21 um
     - 0.43 um
     - 0.24 um
   * - 5.5 um
     - 0.43 um
     - 0.335 um
     - 0.68 um
     - 0.49 um
   * - 6 um
     - 0.555 um
     - 0.46 um
     - none
     - 0.74 um
   * - 6.5 um
     - 0.68 um
     - 0.585 um
     - none
     - none
   * - 7 um
     - none
     - 0.71 um
     - none
     - none

From a pitch of 7.37 um no point of either family is refused on SG13G2.

Switch
------

.. list-table::
   :header-rows: 1

   * - kind
     - ports
     - tracks, bottom to top
   * - nmos
     - A Y GN DN VSS
     - A VSS Y VSS GN DN
   * - pmos
     - A Y GP DP VDD
     - A VDD Y VDD GP DP
   * - tg
     - A Y GN GP DN DP VDD VSS
     - A VSS Y VDD GN GP DN DP

A is the driven side and Y the held side. The switch row has A and Y as its two columns. The
dummy of half the W is its own row, placed beside the switch on the Y side, with Y on both of
its columns and its gate on DN (or DP). Supply tracks run on both sides of the held node's track,
so that neither the phases nor the driven side couple to Y along the cell and the dummy alone
cancels the switch. With Y beside GN, the least switch kept about 15 mV of track coupling on 50 fF
that no dummy cancels. With Y between GN and DN the track couplings cancelled each other, so a
switch without its dummy still met the pedestal row, and the row no longer measured the dummy.
The fault patch that deletes the dummy must fail that row.

W runs from twice the least drawn W to 4 um on a 0.01 um step, so the dummy's W/2 is on the
5 nm grid. On SG13G2 W starts at 0.3 um and moves on a 0.02 um step while W/2 is under 0.3 um, so
the dummy's finger is a multiple of 10 nm (R8). L runs from the kit's least L (0.15 um on SKY130,
0.13 um on SG13G2) to 0.8 um and ``pitch_um`` from 5 um to 20 um.

Diff pair
---------

The pair is one row, or several when it folds, with a tied-off dummy at each end of every row.
Its ports are DA DB GA GB S and the body (VSS for nmos, VDD for pmos). Each finger is one gate,
and ``fingers`` counts the fingers of one side (2 to 8, even).

.. list-table::
   :header-rows: 1

   * - pattern
     - gates for 4 fingers a side
     - source and drain columns
   * - interdigitated
     - AABBAABB
     - S DA S DB S DA S DB S
   * - common_centroid
     - AABBBBAA
     - S DA S DB S DB S DA S

The tracks of a tier run the body, GA, GB, the body, DA, S, DB and the body again from the bottom.
Both gate tracks lie below both drain tracks, so every drain riser crosses GA and GB once each, and
none crosses a gate track that the drain risers of the other side miss. A body track lies between
the gates and the drains. DA and DB keep S between them and the body on their other side, so both
have like neighbours.

Two earlier orders coupled each output to the other input unequally. The first pair ran its tracks
in port order (DA DB GA GB S and the body), where DB lay beside GA, and the reference pair coupled
DB to GA with 1.17 fF on SKY130 and 2.19 fF on SG13G2, against 0.12 and 0.06 fF from DA to GB. The
next order (the body, GA, DA, S, DB, GB and the body) mirrored the tracks about S, but the DB
risers still crossed the GA track on their way up, while the DA risers crossed no gate track of B.

A pair of one row takes its GA strap above the row and its GB strap under it, between the row and
its tap. The two straps are mirror images about the middle of the row. Each lies at the least gap
from the diffusion that a row keeps for its straps, and both run from the first gate of either side
to their risers right of the row. Every column reaches down across the GB strap to the tap's rail,
so every drain riser passes over both straps once, as it crosses both gate tracks on its way up.
The end dummies are contacted below the GB strap. The row is no taller than with both straps above
it. It is 0.04 um lower on SKY130, where the dummies' li ends at their contacts and is as wide as
the poly pad, and as tall on SG13G2. A folded pair keeps both straps above each of its rows and
swaps them in its upper tiers (section Folding).

Extracted couplings of the reference pair, with wire resistance, from the extraction of 2026-12-23
in Primitive testbenches, section Gate straps of one row:

.. list-table::
   :header-rows: 1

   * - coupling
     - SKY130
     - SG13G2
   * - DA to GA, DB to GB
     - 0.403, 0.394 fF
     - 0.332, 0.327 fF
   * - DA to GB, DB to GA
     - 0.148, 0.156 fF
     - 0.145, 0.152 fF
   * - DA to S, DB to S
     - 3.36, 3.34 fF
     - 4.76, 4.84 fF
   * - DA to the body, DB to the body
     - 1.48, 1.57 fF
     - 2.30, 2.36 fF
   * - GA to S, GB to S
     - 0.83, 0.88 fF
     - 0.86, 0.79 fF
   * - GA to GB
     - 1.43 fF
     - 2.52 fF
   * - DA to DB
     - 0.062 fF
     - 0.025 fF

Each drain couples to its own gate about a quarter as much as in the mirrored track order on SKY130
(0.403 fF against 1.45 fF) and a seventh to a tenth as much on SG13G2. It couples to the body more,
because the body track lies beside both drain tracks. GA and GB lie side by side on their tracks,
which raised their coupling from 0.79 fF to 1.86 fF on SKY130 while both straps lay above the row.
With the straps on both sides of the row it is 1.43 fF. That capacitance is one element across the
inputs, so it loads both sides alike. A probe layout with a second body track between GA and GB
(extracted with ``signoff extract`` on 2026-12-23, straps above the row) kept it at 0.80 fF, at the
cost of one more track a tier, and left the drain-to-gate couplings as they were.

DA to GB and DB to GA agree within 0.008 fF on SKY130 and 0.007 fF on SG13G2, and GA to S and GB to
S within 0.06 and 0.07 fF. With both straps above the row, DB to GA led by 0.045 fF on SKY130 and
0.096 fF on SG13G2, and GA to S led GB to S by 0.23 and 0.57 fF. The GA strap lay next to the top of
every column, and each strap began at its own first gate, so the first drain column passed under
the GA strap alone. What is left of the difference comes from the columns' risers. Above the GA
strap every column rises on to its track, but under the GB strap it ends at the tap's rail, so GA
has more riser beside it. It grows with the number of drain columns (Primitive testbenches, section
Gate straps of one row). A folded pair swaps the straps in its upper tiers, and there DA to GB and
DB to GA agree within 0.001 fF.

Columns alternate source and drain, with sources at both ends of the row, so two fingers of one
device share every drain column. DA and DB have the same number of drain columns, so the pair's
drains carry equal junction capacitance. A common-centroid row needs a multiple of four fingers a
side. The end dummies sit on the tail S, with their gates on the body.

W per finger runs from the least drawn W (0.42 um on SKY130, 0.15 um on SG13G2) to 5 um, L from
the kit's least L to 0.8 um, and ``pitch_um`` from 5 um to 20 um, because one unit with its dummies
is 4.66 um wide at the least L on SKY130. A pair wider than
the pitch folds into rows (section Folding).

Unit-capacitor array
--------------------

The array holds two to four capacitors (A to D) of square MIM units with one shared plate T. The
unit is sky130_fd_pr__cap_mim_m3_1 on SKY130, drawn from met3, capm, via3 and met4, and cap_cmim
on SG13G2, placed from the cmim PCell (Metal5, MIM, Vmim and TopMetal1). The netlist lists every
unit with its top plate first.

.. list-table::
   :header-rows: 1

   * - port
     - plate
     - SKY130 metal
     - SG13G2 metal
   * - T
     - every top plate, shared
     - met4
     - TopMetal1
   * - A, B, C, D
     - the bottom plates of one capacitor
     - met1 bus
     - Metal3 bus
   * - VSS
     - both plates of every dummy
     - met3, at both side edges
     - Metal5, at both side edges

The units follow the common-centroid sequence of the unit counts (a palindrome, so at most one
count may be odd) folded point-symmetric into rows of the most units that divide the count and fit
the pitch. Every capacitor then has its centroid on the array's centre in both directions. A row of
dummy units sits at each end of the band along the column and nowhere else, because the
neighbouring columns give the units their side environment (R9). The dummies' plates are shorted
on the outer side of each end row and tied to VSS, which runs on the plate metal to both side edges
and joins at the level above.

Each unit sits in a slot that keeps the plates of two nets apart by the kit's rule, half of it to
every side, and the top plates of two units apart by the top metal's spacing, half of it to every
side. The wider of the two sets the slot.

.. list-table::
   :header-rows: 1

   * - rule
     - SKY130
     - SG13G2
   * - plate past the cap
     - 0.14 um (capm.3), 0.415 um at the bottom for the via2
     - 0.6 um (MIM.c)
   * - plates of two nets
     - 1.2 um, so met3 keeps 1.34 um from unrelated capm (capm.11)
     - 0.24 um (Mn.e)
   * - top plate
     - met4, equal to capm
     - TopMetal1 as the PCell draws it, at least 1.64 um wide (TM1.a)
   * - top plates of two units
     - 0.4 um (met4.5b)
     - 1.64 um (TM1.b)
   * - slot beside the cap
     - 1.48 um across, 1.745 um along the column
     - 1.44 um both ways, more in the TopMetal1 bands below
   * - least unit
     - 1 um (capm.1)
     - 1.64 um (TM1.a)

On SG13G2 the cmim PCell sizes its TopMetal1 to its Vmim array, 0.42 um past the outer cuts on a
1.26 um cut pitch, and not to the MIM. Its inset into the MIM therefore changes with the unit,
from 0.06 um outside the MIM to 0.565 um inside. The kit reads the TopMetal1 box from the PCell at
every size, and the array takes it as the unit's top plate:

- Under 2.40 um the PCell places one Vmim and draws TopMetal1 1.26 um wide, under TM1.a. The plate
  is then widened to 1.64 um about the same centre, which is 0.11 um inside the MIM at the least
  unit.
- In five bands of the range the TopMetal1 sits less than 0.1 um inside the MIM or reaches past
  it, and the plate and 1.64 um, not the Metal5, set the slot. The bands are 2.40 to
  2.71 um, 3.66 to 3.97 um, 4.92 to 5.23 um, 6.18 to 6.49 um and 7.44 to 7.75 um, 160 of the 637
  unit sizes. A 2.40 um unit takes a slot of 4.16 um instead of 3.84 um, and one at the end of a
  band 0.01 um more than its plates need.

The PCell no longer bounds the least unit, so the range starts at TM1.a (1.64 um), the least unit
that the capacitor study takes (Capacitors, section Unit figures per kit). Under 1.84 um the widened
plate lies less than 0.10 um inside the MIM, and the plate and TM1.b set the slot at 3.28 um.
``cap_array_least`` draws the 1.64 um unit. It passed DRC and LVS in ``signoff run --only drc,lvs``
on a scratch configuration of that cell and ``cap_array_many`` drawn at 1.64 um (2026-12-23), and it
is in the sign-off of the SG13G2 sweep.

Routing to the shared node is the same for every unit:

- Each bottom plate takes one via down to a lane of its capacitor (met2 or Metal4) that runs
  under its column. The lanes of a column are placed symmetric about its centre, in the order A
  to D, and every lane spans the same height, from the buses below the band to the last active
  row. The lanes end on one bus a capacitor below the band (met1 or Metal3) with a pin at its
  left end.
- T is a mesh on the top metal, one bar over every column of active units and one over every
  active row, so every unit has the same top metal about it. Every bar is as wide as the unit's
  top plate and lies within it, so the mesh makes no notch at a unit. The lanes pass under T only
  where the column bars cross the gaps between rows, and there every lane crosses alike.

In the reference array the left half mirrors onto the right half with A and B exchanged, so the
couplings of A and B to T agree. Extracted (``signoff extract`` on 2026-12-23), A to T is 6.319 fF
and B to T 6.321 fF on SKY130, and 1.6643 fF and 1.6646 fF on SG13G2. With unequal counts the
lanes do not scale with the counts (one lane a column per capacitor), so the lane coupling to T
adds a ratio error that no row of the specification measures. ``cap_array_four`` draws such an
array.

The unit runs from the least unit to 8 um on a 0.01 um step, each count from 1 to 16, and
``pitch_um`` from 5 um to 20 um. A unit whose slot is wider than the pitch is refused naming
``pitch_um``, and a unit too narrow for the lanes of its column is refused naming ``unit_um``.
``cap_array_ref`` is two capacitors of four 3.5 um units at 10 um, two units a row, 32.5 um tall on
SKY130 and 33.2 um on SG13G2.

The SG13G2 sweep holds one unit of each TopMetal1 band as an array and inside a guard ring, three
abutted columns of ``cap_array_band366`` at a pitch of two slots, and two points of a random draw
of 40 points a kit that drew band units. With the TopMetal1 taken 0.11 um inside the MIM at every size,
those two points failed TM1.b with 46 and 12 markers.

.. list-table::
   :header-rows: 1

   * - cell
     - unit, counts, pitch
     - TopMetal1 inset into the MIM
     - slot
   * - ``cap_array_band240``
     - 2.4 um, 4 and 4, 10 um
     - -0.06 um
     - 4.16 um
   * - ``cap_array_band366``
     - 3.66 um, 2 and 2, 10.84 um
     - -0.06 um
     - 5.42 um
   * - ``cap_array_band523``
     - 5.23 um, 2, 2 and 2, 20 um
     - 0.095 um
     - 6.68 um
   * - ``cap_array_band633``
     - 6.33 um, 2 and 2, 15.88 um
     - 0.015 um
     - 7.94 um
   * - ``cap_array_band744``
     - 7.44 um, 2 and 2, 18.4 um
     - -0.06 um
     - 9.2 um
   * - ``cap_array_random_d``
     - 3.67 um, 14, 1 and 8, 17.5 um
     - -0.055 um
     - 5.42 um

A negative inset is TopMetal1 past the MIM edge.

.. list-table::
   :header-rows: 1

   * - ring
     - kind and pitch
     - guards
   * - ``guard_ring_p_band240``
     - ptap, 10.76 um
     - 2.4 um units, 2 and 4, at 9 um
   * - ``guard_ring_n_band366``
     - nwell, 13.14 um
     - 3.66 um units, 2 and 2, at 10 um
   * - ``guard_ring_p_band523``
     - ptap, 9.76 um
     - 5.23 um units, 1 and 2, at 8 um
   * - ``guard_ring_n_band633``
     - nwell, 11.14 um
     - 6.33 um units, 1 and 2, at 8 um
   * - ``guard_ring_p_band744``
     - ptap, 12 um
     - 7.44 um units, 2 and 1, at 10 um
   * - ``guard_ring_random_e``
     - ptap, 12.75 um
     - 2.6 um units, 2 and 4, at 6.68 um

Around an array VSS stays in pieces that the level above joins, the dummy plates at both ends and,
in a p-tap ring, the ring itself. Every cell of both tables and the abutted columns passed DRC,
LVS and extraction in ``signoff run signoff/primitives_sg13g2.toml`` on 2026-12-23.

Current mirror
--------------

The mirror is a diode-connected input device and one output device of the same polarity, W and
L. Both are drawn in units of two fingers around a shared drain, as in the pair, and the ratio is
the number of output units over the number of input units. The gates of both devices are on IN,
and the drain columns of the input rise to the same IN track, which joins drain and gate. Every
source is on the body net.

.. list-table::
   :header-rows: 1

   * - port
     - nets on it
   * - IN
     - drain of the input device and the gates of both devices
   * - OUT
     - drain of the output device
   * - VSS (nmos) or VDD (pmos)
     - every source, the body and both columns and the gate of every end dummy

.. list-table::
   :header-rows: 1

   * - parameter
     - SKY130
     - SG13G2
   * - ``kind``
     - nmos, pmos
     - nmos, pmos
   * - ``w``, per finger
     - 0.42 to 5 um
     - 0.15 to 5 um, a multiple of 10 nm under 0.3 um
   * - ``l``
     - 0.15 to 2 um
     - 0.13 to 2 um
   * - ``input_units``, ``output_units``
     - 1 to 8 each
     - 1 to 8 each
   * - ``pitch_um``
     - 5 to 20 um
     - 5 to 20 um

W and the pitch follow the pair. L runs to 2 um, because a bias mirror is drawn long for its
output resistance and its matching. The unit counts give every ratio from 1:8 to 8:1, with up to 16
units (32 fingers). ``current_mirror_ref`` is an nmos mirror of W 2 um and L 0.5 um, one input unit
and two output units, in one row at 10 um (6.85 um tall on SKY130 and 6.09 um on SG13G2).

Each row holds its units between two tied-off dummies, one at each end, whose gates and both
columns are on the body. Columns alternate source and drain, with a source on each side of every
unit.

Pattern
~~~~~~~

The unit sequence is the interdigitated sequence of the two counts, I for a unit of the input and
O for one of the output. Unit i of a device with n units sits at (i + 0.5) / n of the row.

.. list-table::
   :header-rows: 1

   * - input, output units
     - units
     - centroids
   * - 1, 2 (the reference)
     - OIO
     - on the centre
   * - 2, 4
     - OIOOIO
     - on the centre
   * - 1, 8
     - OOOOIOOOO
     - on the centre
   * - 1, 3
     - OOIO
     - I half a unit right, O a sixth of a unit left
   * - 3, 1
     - IIOI
     - I a sixth of a unit left, O half a unit right
   * - 2, 2
     - IOIO
     - I half a unit left, O half a unit right

Where the largest powers of two that divide the two counts differ (1 and 2, 2 and 4, 3 and 4), no
two units fall on the same place. The sequence is then mirror-symmetric, and both devices have their centroid on
the row centre. Otherwise two units share a place, the device with more units goes first (I before
O for equal counts), and each centroid lies up to half a unit from the centre. Equal counts are the
worst case.

Folding
~~~~~~~

A mirror folds like the pair. It takes the longest row of k units, with k dividing the number of
units, that fits the pitch with its dummies, and fills the rows from the bottom. A mirror-symmetric
sequence folds point-symmetric, so both devices keep their centroid on the centre of the array in
both directions (``current_mirror_n_folded``, two input and four output units at 10 um, is OIO over
OIO). Any other sequence folds serpentine, every second row reversed. IOIO in rows of two is then
IO over OI, with both centroids on the centre.

Every tier of one mirror has the same tracks, also where it has no terminal on one of them. A row
of input units alone has no OUT drain, but its tier keeps the OUT track, which the OUT spines join.
Every tier then has the same height, and the rows lie at one pitch along the column. A tier with
only the tracks of its own nets would be one track pitch (0.42 um on SKY130, 0.41 um on SG13G2)
lower. With OUT units in the rows above and below it, the centroid of the output would then move
away from that of the input along the column.

A unit count with no divisor but itself and one (2, 3, 5, 7, 11 or 13 units) folds one unit a row
whenever the whole row does not fit. We accept that. The rows keep the interdigitated order along
the column, with its centroids, and the cell grows along the column instead. Three input and four
output units at 9 um with L 1 um take seven tiers. A designer who wants fewer tiers chooses counts
whose sum has a divisor that fits, or a wider pitch.

``current_mirror_ref_x3`` and ``current_mirror_n_folded_x3`` abut three columns of the reference
and of the folded mirror, and go through DRC and LVS beside the single cells.

The spines run OUT, the body, IN, the body and OUT from the left. The order is mirrored about IN,
so that body spines screen IN on both sides and the two OUT spines share the output current.

Track order
~~~~~~~~~~~

The tracks of every tier run the body, IN, the body and OUT from the bottom. A body track lies
between IN and OUT, because the output swings with its column and any coupling into IN moves the
bias of every column that shares the input. The body takes the lowest track, nearest the sources.
The OUT risers still cross the IN track, and the drain columns of the output pass over the IN gate
strap in the row. Both are needed to reach the tracks.

Extracted with wire resistance (``signoff extract`` on 2026-12-23), ``current_mirror_ref`` couples
IN to OUT with 0.48 fF on SKY130. The same cell with the tracks ordered body, IN, OUT and body
coupled them with 1.55 fF.

One unit with its dummies is as wide as one unit of the pair, and it is refused in the same way,
naming ``pitch_um``. The least L that is refused, over W from the least to 5 um (and 0.29 um on
SG13G2, whose dogbone is wider), from a scan of L in 5 nm steps:

.. list-table::
   :header-rows: 1

   * - pitch
     - SKY130 nmos
     - SKY130 pmos
     - SG13G2 nmos
     - SG13G2 pmos
   * - 5 um
     - 0.275 um
     - 0.25 um
     - 0.305 um
     - 0.21 um
   * - 6 um
     - 0.525 um
     - 0.5 um
     - 0.555 um
     - 0.46 um
   * - 8 um
     - 1.025 um
     - 1.0 um
     - 1.055 um
     - 0.96 um
   * - 10 um
     - 1.525 um
     - 1.5 um
     - 1.555 um
     - 1.46 um
   * - 12 um
     - none
     - 2.0 um
     - none
     - 1.96 um

At the column pitch of 10 um a mirror is therefore drawn up to an L of about 1.5 um. Every L up to
2 um fits from a pitch of 12.02 um on SKY130 and 12.165 um on SG13G2. The tests hold every entry
of the table, and both of these pitches from both sides.

Logic row
---------

The logic row gives the slice its inverter, the NOR gate of its decided flag and its count-latch
bit, drawn from the finger rows of each kit like the analog primitives.

.. list-table::
   :header-rows: 1

   * - kind
     - ports
     - devices
   * - inverter
     - A Y VDD VSS
     - one n and one p finger
   * - nor2
     - A B Y VDD VSS
     - two parallel n fingers and two series p fingers
   * - latch
     - D EN Q VDD VSS
     - ten fingers, five of each polarity

The latch is a transmission-gate latch. While EN is high the input gate passes D onto the storage
node X, X drives QB and QB drives Q, so Q follows D. When EN falls the input gate opens and the
feedback gate closes Q back onto X, which holds the level. An inverter inside the cell makes ENB
from EN. Each polarity is one diffusion on an Euler path (QB, the supply, Q, X and D, with gates X,
QB and the two enables) beside a one-finger row for the ENB inverter.

The count bus D is shared by every column, so D is a global net with pins at both side edges,
like the supplies. EN and Q belong to the column. ENB, X and QB have tracks but no pins. The
tracks run the supply, D, EN, ENB, X, QB and Q from the bottom, which keeps the storage node away
from the count bus. A latch is two tiers (its n rows, then its p rows, with spines for the six
signal nets) at 10 um, because one tier needs 14.3 um on SKY130 and 14.9 um on SG13G2. An
inverter is one tier from a pitch of 5.67 um (SKY130) or 5.24 um (SG13G2), and two below.

``wn`` runs from the kit's least n W to 2 um, ``wp`` from the least p W to 4 um, L from the kit's
least L to 0.5 um and ``pitch_um`` from 5 um to 20 um. A latch narrower than its two tiers
(about 7.7 um) is refused naming ``pitch_um``. ``logic_ref`` is the latch at the least sizes of
each kit with ``wp`` twice ``wn`` (0.42 and 0.84 um on SKY130, 0.15 and 0.3 um on SG13G2) at
10 um.

Guard rings
-----------

A guard ring is a closed tap band around the primitive it guards. A p-tap ring ties the substrate
to VSS around an nmos block, and an n-well ring is an n-tap in a ring of n-well on VDD around a
pmos block. The guarded primitive is named by ``guards``, a table of its family and its
parameters as a sweep point writes them, and it is drawn by its own generator and copied flat
into the ring. Its devices make up the ring cell's netlist and its ports are the ring cell's
ports, with the ring's supply added where the primitive has no net of that name.

.. code-block:: toml

   [[cell]]
   name = "guard_ring_ref"
   family = "guard_ring"
   kind = "ptap"
   guards = { family = "diff_pair", kind = "nmos", w = 2.3, l = 0.35, fingers = 4, pattern = "common_centroid", pitch_um = 7.5 }

.. list-table::
   :header-rows: 1

   * - kind
     - ring supply
     - tap
     - guards
   * - ptap
     - VSS
     - tap under the p implant, outside every well
     - an nmos block, whose body is VSS
   * - nwell
     - VDD
     - n-tap inside a ring of n-well, with no p implant
     - a pmos block, whose body is VDD

The ring's supply and the guarded block's net of the same name are one net in the layout. Every
global track of the block (its supplies, and the phases of a switch) runs on across the ring to
both side edges of the cell, with its pins there, so that abutting columns still join it. Where a
track on the ring's supply crosses a side of the ring it takes a via from the ring's metal (via1
to met2 on SKY130, Via1 and Via2 on a Metal2 pad to Metal3 on SG13G2). A p-tap ring's VSS thus
joins an nmos block's body, and an n-well ring's VDD joins a pmos block's body and well. On SG13G2
DRC needs that join. A pmos pair placed in an n-well ring without it failed (scratch configuration
``rings_fit_sg13g2``, 2026-12-23), because the deck takes two wells that are not joined for
different nets, which must be 1.8 um apart (NW.b1) and, with the buried layer that the deck
derives under the pair's wide well, 2.2 um (NBL.d). The ring's own supply track still crosses the
pitch over the bottom side of the ring. A supply that is not on the track metal (the dummy plates of a
capacitor array) is left to the level above, which joins those plates already.

The box that the ring guards is the extent of the guarded block. Its width is the block's
``pitch_um`` and its height that of the block's boundary, each rounded up to an even number of 5 nm
steps, because the cut rows of a side meet at its corners only on such a length. We derive the box
rather than take it as a parameter, because a designer chooses the primitive and the two pitches,
and a box given a second time could only disagree with the block it holds. The box is at most
15 um wide (a round width under the 15.58 um that an n-well ring on SKY130 holds at 20 um) and
50 um tall.

The cell is exactly ``pitch_um`` wide with the box centred in it to the grid. Every layer of the
ring keeps half its spacing from all four cell edges and from the box, and the guarded block keeps
half of each spacing from its own edges (section Tracks), so the two never come closer than the
rules allow. The tap therefore lies one clearance from the edges and one from the box, and each
side of the cell outside the box is twice the clearance plus the tap band.

.. list-table::
   :header-rows: 1

   * - layer or value
     - SKY130
     - SG13G2
   * - tap band
     - tap, 0.58 um
     - Activ, 0.47 um
   * - contacts
     - licon 0.17 um at 0.17 um (licon.2), at least 0.12 um inside both tap edges (licon.7), and
       mcon 0.17 um at 0.19 um (ct.2), at least 0.06 um inside both met1 edges (m1.5)
     - Cont 0.16 um at 0.18 um (Cnt.b), at least 0.07 um inside both Activ edges (Cnt.c)
   * - metal over the band
     - li and met1, as wide as the tap
     - Metal1, as wide as the tap
   * - p-tap ring
     - psdm 0.125 um past the tap (psd.5a)
     - pSD 0.05 um past the tap, over pSD.c1
   * - n-well ring
     - nsdm 0.125 um (nsd.5a) and nwell 0.18 um (difftap.10) past the tap
     - NWell 0.24 um past the tap (NW.e)
   * - supply to the track
     - via1 row to a met2 track 0.26 um tall
     - Via1 and Via2 stacked on a Metal2 strip, to a Metal3 track 0.2 um tall
   * - join to a block's track
     - one via1 in the middle of the band
     - one Via1 and Via2 on a Metal2 pad as wide as the band and 0.31 um tall (Mn.d)
   * - clearance, p-tap ring
     - 0.315 um (half of psd.2 past the implant)
     - 0.205 um (half of pSD.b past the pSD)
   * - clearance, n-well ring
     - 0.815 um (half of nwell.2a past the well)
     - 0.55 um (half of NW.b past the well)
   * - side, p-tap and n-well ring
     - 1.21 um and 2.21 um
     - 0.88 um and 1.57 um

Each cut layer has one row of cuts along every side, and the corner cuts belong to both sides. A
row sits at the offset across the band that puts the corner cuts of its side a whole number of
cut pitches apart, so every cut has its neighbours at exactly the least spacing all round. The
band is wider than one row needs so that this offset can move by half a cut pitch (0.17 um for
licon and Cont, 0.18 um for mcon) and still keep the enclosures above. A side of an odd number of
grid steps has no such offset, which is why the box is rounded to an even number. The
ring-continuity check relies on that spacing (Ring-continuity check, section Design).

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - ``kind``
     - ptap, nwell
   * - ``guards``
     - a table of a family other than ``guard_ring`` and its parameters, each in its family's
       range, whose box is at most 15 um wide and 50 um tall
   * - ``pitch_um``
     - 5 to 20 um, and at least the box plus two sides

A ring whose ``guards`` is missing or empty, is not a table, names no family or the guard ring
itself, gives a parameter that its family does not have or leaves out one other than ``pitch_um``
is refused with an error that names ``guards``. An error of the guarded family is passed on after
``guards:``, and so is a box past 15 um or 50 um. A pitch that does not hold the box and two sides
is refused naming ``pitch_um``.
As every family starts at a pitch of 5 um, no ring is drawn at 5 um. The widest box at 10 um is
7.58 um for a p-tap ring and 5.58 um for an n-well ring on SKY130, and 8.24 um and 6.86 um on
SG13G2. At 20 um both kinds take the widest box on both kits.

``guard_ring_ref`` is a p-tap ring at 10 um around the reference pair (W 2.3 um, L 0.35 um, four
fingers a side, common centroid) drawn at a ``pitch_um`` of 7.5 um, which holds a comparator input
stage. A p-tap ring around the nmos input pair holds the substrate under the pair at VSS and
collects the substrate current of the other columns and of the counters before it reaches the
inputs. The pair folds into two rows, so its box is 7.5 um by 16.74 um on SKY130 and 7.5 um by
15.59 um on SG13G2, and the cell is 19.16 um and 17.35 um tall.

The sweep of each kit holds four points of each kind. Among them are the least box that a block
of the ring's polarity gives at the least pitch of 5 um, at the least ring pitch that holds it,
and the widest box at 20 um around a long mirror that one more output unit would take past the
50 um height. The
sweep also holds three abutted columns of the reference (``guard_ring_ref_x3``) and of the
n-well ring around the pmos pair (``guard_ring_n_ref_x3``). On SKY130 no pmos switch fits 5 um
(section Folding), so its least pmos box is a mirror.

.. list-table::
   :header-rows: 1

   * - cell
     - kind and pitch
     - guards
     - box on SKY130
     - box on SG13G2
   * - ``guard_ring_ref``
     - ptap, 10 um
     - nmos pair, W 2.3 um, L 0.35 um, 4 fingers a side, common centroid, at 7.5 um
     - 7.5 by 16.74 um
     - 7.5 by 15.59 um
   * - ``guard_ring_p_least``
     - ptap, 7.42 um (SKY130), 6.76 um (SG13G2)
     - nmos switch at the least W and L (0.84 and 0.15 um, 0.3 and 0.13 um), at 5 um
     - 5 by 6.49 um
     - 5 by 5.34 um
   * - ``guard_ring_p_largest``
     - ptap, 20 um
     - nmos mirror, W 3 um, L 2 um, 2 input and 5 output units, at 15 um
     - 15 by 49.03 um
     - 15 by 47.08 um
   * - ``guard_ring_p_odd``
     - ptap, 9.87 um
     - nmos mirror, W 2 um, L 0.5 um, 1 input and 2 output units, at 7.13 um
     - 7.13 by 18.63 um
     - 7.13 by 17.42 um
   * - ``guard_ring_n_ref``
     - nwell, 12 um
     - pmos pair of the reference size, at 7.5 um
     - 7.5 by 16.85 um
     - 7.5 by 16.17 um
   * - ``guard_ring_n_least``
     - nwell, 9.42 um (SKY130), 8.14 um (SG13G2)
     - pmos mirror, W 0.42 um, L 0.15 um, one unit each (SKY130), and pmos switch at the least W
       and L (SG13G2), at 5 um
     - 5 by 9.73 um
     - 5 by 5.63 um
   * - ``guard_ring_n_largest``
     - nwell, 20 um
     - pmos mirror, W 3 um, L 2 um, 2 input and 5 output units, at 15 um
     - 15 by 49.42 um
     - 15 by 49.11 um
   * - ``guard_ring_n_odd``
     - nwell, 9.87 um
     - pmos pair, W 1 um, L 0.3 um, 2 fingers a side, interdigitated, at 5.45 um
     - 5.45 by 11.73 um
     - 5.45 by 11.15 um

``guard_ring_n_odd`` on SKY130 sits at exactly the least pitch for its box, 5.45 um plus two
sides of 2.21 um.

The SKY130 sweep holds the eight rings of the table and the two arrays, ten ring cells with 14
rings. The SG13G2 sweep holds the same ten and six rings around capacitor arrays
(``guard_ring_p_band240``, ``guard_ring_n_band366``, ``guard_ring_p_band523``,
``guard_ring_n_band633``, ``guard_ring_p_band744`` and ``guard_ring_random_e``, section
Unit-capacitor array), sixteen ring cells with 20 rings. Every one of them is a cell of its sweep's
sign-off configuration. In ``signoff run signoff/primitives_sky130.toml`` and
``signoff run signoff/primitives_sg13g2.toml`` on 2026-12-23 (both SIGNOFF PASS) every ring cell
passed DRC, LVS and extraction. LVS matched every device and port, for example 12 devices and 6
ports in ``guard_ring_ref`` and 36 devices and 16 ports in ``guard_ring_ref_x3`` on both kits, and
``guard_ring_pitch`` was met at 10 um. ``make rings`` on the same builds found 14 rings in 10 cells
on SKY130 and 20 rings in 16 cells on SG13G2 closed and of their kind.
