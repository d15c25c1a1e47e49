Primitives
==========

Every primitive is drawn from finger rows of the kit's device core and routed on two metals. A
cell is exactly ``pitch_um`` wide, so that columns abut. Its layout and its subcircuit are written
from the same parameter object, the GDS and the SPICE file under temporary names first.

Finger row
----------

A row is one diffusion with its gates side by side, the poly running along the column. Every
source and drain column is contacted up to met1 and rises on a met1 riser. Each gate net has its
own li strap above the row, with its poly pads on it and a riser at the row's right end. A gate
tied to the body (an end dummy) is contacted below the row and joined to the body tap on li. The
body tap runs under the row, and its riser sits at the row's left end.

On SKY130 the row is drawn from layers. The rule values and their rule names (SkyWater SKY130 PDK
design rules, section Periphery Rules) are in the kit module. Two of them set the least sizes:

- The least drawn transistor W is 0.42 um for both polarities (diff/tap.2), above the least
  modelled W of the nfet (0.36 um).
- A poly contact keeps 0.235 um from a p diffusion (licon.9 with psd.5a), which sets the gap from
  a row to its gate straps and to its tap.

Rows of one polarity share their tap edge, so that taps, implants and wells merge. An n row keeps
0.4 um from a p row's well. The n row's diffusion lies 0.6 um inside its own edge, so the
n-well keeps well over 0.34 um from it (diff/tap.9).

Tracks
------

Above the rows each net has one met2 track, and every riser ends on its net's track with a via.

- A global net (a supply, or a phase of a switch) crosses the whole pitch with a pin on both side
  edges, so that abutting cells join it without routing.
- A column net stops 0.35 um short of both edges, so that the same net of the next column stays
  0.7 um away.
- Every other shape keeps half its layer's spacing from the side edges, and from the top and bottom
  of the cell boundary, where bands abut along the column. The well keeps 0.64 um.

Three columns abutted at the pitch are drawn for each reference cell and for the cell at each
family's least pitch (``switch_ref_x3``, ``diff_pair_ref_x3``, ``switch_n_pitch5_x3``,
``diff_pair_n_wide_x3``). They are drawn flat, with column nets renamed per column (A0, A1, ...), and go through DRC and LVS beside the
single cells. A short between neighbouring columns fails their LVS.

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
5 nm grid. L runs from 0.15 um to 0.8 um and ``pitch_um`` from 5 um to 20 um.

Diff pair
---------

The pair is one row with a tied-off dummy at each end. Its ports are DA DB GA GB S and the body
(VSS for nmos, VDD for pmos). Each finger is one gate, and ``fingers`` counts the fingers of one
side (2 to 8, even).

.. list-table::
   :header-rows: 1

   * - pattern
     - gates for 4 fingers a side
     - columns start with
   * - interdigitated
     - AABBAABB
   * - common_centroid
     - AABBBBAA

Columns alternate source and drain, with sources at both ends of the row, so two fingers of one
device share every drain column. DA and DB have the same number of drain columns, so the pair's
drains carry equal junction capacitance. A common-centroid row needs a multiple of four fingers a
side. The end dummies sit on the tail S, with their gates on the body.

W per finger runs from the least drawn W to 5 um, L from 0.15 um to 0.8 um, and ``pitch_um`` from
6.5 um to 20 um, because the least pair row is about 6.1 um wide. A set of parameters whose row
is wider than the pitch is refused with an error that names ``pitch_um``. Folding a wide pair into
several rows is not built yet.
