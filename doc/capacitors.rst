Capacitors
==========

The CDS divider of the slice is two capacitors, A and B, drawn from the unit-capacitor
array, and the slice's hold capacitor is a second array of the same unit. The unit is ``sky130_fd_pr__cap_mim_m3_1`` on SKY130 and ``cap_cmim`` on SG13G2. The
summing node (the comparator input) is the shared top plate of every unit, and each unit has its
own bottom plate on the net of its capacitor. This note sets the capacitance from the input-noise
limit, the unit size and band height per kit, and the ratio sigma that enters the slice's mismatch
budget.

Every figure below comes from one run of ``make -C studies/capacitors -j2`` on 2026-12-24, which
took about 14 s on this machine and printed every figure of the run of 2026-12-23 unchanged. The study lives in ``studies/capacitors`` and runs outside CI.

Capacitance from kT/C
---------------------

The input-noise limit is 400 uV rms. Each of the two samplings leaves kT/C_node of noise power on
the summing node, and the node carries both capacitors, so C_node is 2C. The two samplings are
uncorrelated and add. The divider of one half passes the input to the node at half amplitude, so
the node's noise counts twice at the input, four times in power.

::

   vn_in^2 = 4 x 2 x kT / 2C = 4kT / C,   so   C >= 4kT / vn^2

.. list-table::
   :header-rows: 1

   * - temperature
     - C of each capacitor
     - one square plate, SKY130
     - one square plate, SG13G2
   * - 27 C
     - 103.6 fF
     - 49.7 um2
     - 68.2 um2
   * - 85 C
     - 123.6 fF
     - 59.5 um2
     - 81.5 um2

With the sample stage the slice takes a third sampling. When SAMPLE falls, the sample switch
leaves kT/C on the held node VS, where C is the hold capacitor Ch plus Cin in series with the rest
of the summing node. That noise adds to the held signal level as it is. The two samplings on the
summing node reach the input as the node's capacitance over Cin, whether VS is held or driven,
because the same factor that shrinks the ramp's reach with VS held shrinks the gain. With Cin and
Cr unequal:

::

   vn_in^2 = 2kT (Cin + Cr) / Cin^2 + kT / (Ch + Cin Cr / (Cin + Cr))

For Cin = Cr = C and no hold capacitor this is the 4kT/C above. The slice's counts are set by its
gain with VS held, not by noise, and they leave the kT/C noise of the three samplings, a floor,
inside the stretch row's 400 uV (section Band-height table, Hold capacitor). The slice's whole
input-referred noise is not measured (Design review, S5).

We get the same 104 to 124 fF as the plan review (R9). Its 77 um2 on SG13G2 lies between our
two plate areas. A parasitic capacitance Cp on the summing node raises the input-referred power
to 2kT(2C + Cp)/C^2, so these values are a floor. The band is sized at 85 C, the hottest corner of
the limits.

Unit figures per kit
--------------------

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * -
     - SKY130, ``sky130_fd_pr__cap_mim_m3_1``
     - SG13G2, ``cap_cmim``
   * - capacitance, typical
     - 2.0 fF/um2 on (W + 0.15 um)(L + 0.15 um), from ``sw_cap_mim_ca`` and ``sw_cap_mim_dw``
       of the combined library, with no perimeter term
     - 1.5 fF/um2 and 40 aF/um of perimeter (``CJ`` = ``cap_carea`` and ``CJSW`` of
       ``cmim_core``), as CMIMA and CMIMP in the SG13G2 Process Specification, section 2.12
   * - matching, one unit
     - 0.47 % um over the root of (W + 0.15)(L + 0.15), from ``sw_mm_cmim`` = 4.7e-3. The
       library notes that a pair differs by the constant times sqrt(2/area).
     - 1 % um over the root of W L, from ``cap_carea_mm`` = agauss(1, 0.01, 1) of the
       mismatch model
   * - gap between units on plates of two nets
     - 1.48 um, capm.3 + capm.2b + capm.3 (0.14 + 1.2 + 0.14)
     - 1.44 um, MIM.c + Mn.e + MIM.c (0.60 + 0.24 + 0.60)
   * - least unit
     - 1.0 um, capm.1
     - 1.64 um, TM1.a (MIM.a is 1.14 um), also the start of the array's range

The matching of two equal units from the coefficient is the unit figure times sqrt(2).

The SKY130 rule names are those of the SkyWater SKY130 PDK design rules, capm section. Their
values are taken from the kit's KLayout and Magic rule decks, because the rules document is not
installed with the kit. The SG13G2 rules are from the SG13G2 Layout Rules, sections 5.17
(Metal(n), for Metal5), 5.21 (TopVia1), 5.22 (TopMetal1) and 6.11 (MIM). The SKY130 gap keeps
the met3 plates at capm.2b. The SG13G2 gap keeps the Metal5 plates at Mn.e (plates wider than
0.39 um), and the TopMetal1 top plates must sit at least 0.10 um inside each MIM to keep TM1.b
(1.64 um) across the gap. The cmim PCell draws its TopMetal1 closer to the MIM edge, or past it,
for units in five bands (Primitives, section Unit-capacitor array), and there the array widens
the slot.

The SG13G2 Process Specification, section 2.12, lists a matching coefficient KCMIM in nm, but its
value field is empty in the copy installed with the kit. The model's 1 % um therefore cannot be
checked against a document.

Matching
--------

How each kit draws a sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- SKY130. The ``tt_mm`` section of the combined library sets ``MC_MM_SWITCH`` = 1, and every
  instance of the MIM then draws AGAUSS(0, 1, 1) times ``sw_mm_cmim`` over the root of its area
  into its capacitance.
- SG13G2. The ``cap_typ_mismatch`` section of the capacitor corner library loads the mismatch
  model. Every ``cap_cmim`` draws ``cap_carea_mm`` and scales its capacitance by
  1 + (cap_carea_mm - 1) over the root of W L in um2. The instance parameter ``mm_ok`` = 0 turns
  the draw off.

In both kits the draw happens while ngspice expands the netlist, once per instance. The deck
therefore parses the netlist again for every sample with ``setseed N`` and ``mc_source``, for N from
1 to 40. The nominal pass before the samples sets ``MC_MM_SWITCH`` or ``mm_ok`` to zero with
``alterparam``. The first parse at start-up is not used, because it draws from an unseeded
generator. In our trial ``set rndseed`` in ``.spiceinit`` left that parse unseeded, and
``.option seed`` in the deck seeded it. Two runs of the study gave the same sample lines in all
three run folders.

Each pair is driven by 1 V AC at 1 MHz, and each capacitance is the imaginary part of its source
current over omega. Three sides are simulated per kit:

- 3.52 um (SKY130) and 3.56 um (SG13G2), two units across the 10 um pitch with the gap above
  (2 x (3.52 + 1.48) = 10 um).
- 8.52 um and 8.56 um, one unit across.
- 4 x 4 um, the unit of the first estimate. It does not fit twice across the pitch
  (2 x 5.48 = 10.96 um on SKY130, 2 x 5.44 = 10.88 um on SG13G2), so an array of it would waste
  the pitch.

Results
~~~~~~~

The nominal capacitance of every unit agrees with the hand value from the model's area,
perimeter and growth figures to better than 0.001 %, which rules out a unit or factor error in the
deck and the script. Over 40 samples a sample sigma lies within 0.78 to 1.22 of the true sigma in
95 % of studies, and every simulated sigma below falls inside that band.

.. list-table:: Ratio of two equal units at the typical corner, 40 seeds
   :header-rows: 1

   * - kit
     - unit
     - nominal C (sim, hand)
     - ratio sigma, simulated
     - ratio sigma, coefficient
   * - SKY130
     - 3.52 x 3.52 um
     - 26.938 fF
     - 0.170 %
     - 0.181 %
   * - SKY130
     - 4 x 4 um
     - 34.445 fF
     - 0.153 %
     - 0.160 %
   * - SKY130
     - 8.52 x 8.52 um
     - 150.338 fF
     - 0.073 %
     - 0.077 %
   * - SG13G2
     - 3.56 x 3.56 um
     - 19.580 fF
     - 0.358 %
     - 0.397 %
   * - SG13G2
     - 4 x 4 um
     - 24.640 fF
     - 0.352 %
     - 0.354 %
   * - SG13G2
     - 8.56 x 8.56 um
     - 111.280 fF
     - 0.163 %
     - 0.165 %

The first estimate gave 1.08 % for two 4 x 4 um SKY130 MIMs over 20 seeds, seven times our
0.153 %. The kit's original ngspice library (``libs.tech/ngspice``, not the combined one) carries a
different MIM model. It adds 0.19 fF/um of perimeter, shrinks W and L by 0.025 um, and its
mismatch term in ``czero`` is 0.01 x 2.8, that is 2.8 % um a unit, six times ``sw_mm_cmim``. The
same deck on that library (run folder ``sky130_original`` of the same run) gives:

.. list-table:: SKY130 original library, 40 seeds
   :header-rows: 1

   * - unit
     - ratio sigma, simulated
     - ratio sigma, coefficient
   * - 3.52 x 3.52 um
     - 1.147 %
     - 1.133 %
   * - 4 x 4 um
     - 1.010 %
     - 0.996 %
   * - 8.52 x 8.52 um
     - 0.377 %
     - 0.466 %

The first estimate therefore matches the original library, and the two SKY130 libraries disagree
on MIM matching by a factor of six. The project's model tests and the decks that the sign-off
runs (seen in its run folders of 2026-12-23) load the combined library, and the figures of this
note use it. The slice's mismatch budget must state which of the two it takes,
because the choice moves the SKY130 ratio term by six.

At 250 mV, R7's 2.7 mV becomes 0.38 mV for one 4 x 4 um pair on the combined library. A
capacitor of N units has the unit ratio sigma over the root of N, and the band table below gives
the ratio sigma of each chosen pair of capacitors.

Band-height table
-----------------

The units of a capacitor pair form one band across the column. The unit side is chosen so that
n units tile the 10 um pitch exactly (n (side + gap) = 10 um, rounded down to the 5 nm grid).
Units at the side edges then see the units of the neighbouring column at the same gap as inside
the band, and no side dummies are needed. One row of dummy units closes each end of the band along
the column. Each capacitor gets an even number of units, so that every unit and its image through
the centre of the band can belong to one capacitor (a common centroid), and the rows are full.
In the checkerboard below every side neighbour of a unit belongs to the other capacitor or is a
dummy, so every gap lies between plates of two nets. The band height is the number of rows times the unit pitch,
which leaves half a gap at each end.

``band.py`` tries every n for which the side is at least the least unit and keeps the least height
(then the least capacitance). It takes the slot of each side from the project's array and stops
if the top plate makes it wider than the side and its gap, because such units would not tile the
pitch. The SG13G2 sides of this table (1.89, 3.56 and 8.56 um) lie outside the bands. At 85 C
both kits take two units across:

.. list-table:: Least band at 10 um pitch, ``band.py``
   :header-rows: 1

   * - kit
     - temperature
     - C needed
     - unit
     - units across
     - units a capacitor
     - C drawn
     - rows
     - band height
     - ratio sigma (coefficient)
   * - SKY130
     - 27 C
     - 103.6 fF
     - 3.52 um
     - 2
     - 4
     - 107.8 fF
     - 6
     - 30.0 um
     - 0.091 %
   * - SKY130
     - 85 C
     - 123.6 fF
     - 3.52 um
     - 2
     - 6
     - 161.6 fF
     - 8
     - 40.0 um
     - 0.074 %
   * - SG13G2
     - 27 C
     - 103.6 fF
     - 3.56 um
     - 2
     - 6
     - 117.5 fF
     - 8
     - 40.0 um
     - 0.162 %
   * - SG13G2
     - 85 C
     - 123.6 fF
     - 3.56 um
     - 2
     - 8
     - 156.6 fF
     - 10
     - 50.0 um
     - 0.140 %

One unit across (8.52 or 8.56 um, two units a capacitor, ABBA along the column) takes 60 um on
both kits. Three across takes 46.6 um on SKY130 and 59.9 um on SG13G2, because the unit count must
fill whole rows. The bands at 85 C are these, with the first row at the top and D a dummy:

::

   SKY130     SG13G2
   D D        D D
   A B        A B
   B A        B A
   A B        A B
   B A        B A
   A B        A B
   B A        B A
   D D        A B
              B A
              D D

The band is 40 um on SKY130 and 50 um on SG13G2 at 85 C, against the 99 um of a dummy ring in R9,
in a slice of 200 um. On the original SKY130 library the same 6-unit pair would have a ratio
sigma of 1.133 % over the root of 6, 0.46 % (by hand from the table above).

These heights count unit rows only. Plate lanes, buses and vias that reach past the units add to
the drawn array.

Hold capacitor
~~~~~~~~~~~~~~

The hold capacitor runs from VS to VSS. It cannot share the divider's top plate G, so it is an
array of its own, with every bottom plate on VSS and the divider's 3.52 um unit, so that its
ratio to Cin is the same at every capacitor corner. Its units need no common centroid, but they
keep the two-across rows and the dummy row at each end. The slice's counts, Cin 6, Cr 5 and the
hold capacitor 12 units, come from its gain with VS held (Column slice, section Sample stage). ``band.py`` reads them from the sizes
file and prints the bands and the noise of the three samplings, with G's and VS's own parasitics
left out, so the noise is a floor.

.. list-table:: SKY130 slice, ``band.py`` of 2026-12-24
   :header-rows: 1

   * -
     - before the sample stage
     - with the sample stage
   * - units of Cin, Cr and the hold capacitor
     - 6, 6, none
     - 6, 5, 12
   * - divider band
     - 8 rows, 40.0 um
     - 8 rows, 40.0 um
   * - hold capacitor band
     - none
     - 8 rows, 40.0 um
   * - both bands
     - 40.0 um
     - 80.0 um
   * - ratio sigma of Cin over Cr (coefficient)
     - 0.074 %
     - 0.078 %
   * - input-referred kT/C at 27 C
     - 320 uV rms
     - 323 uV rms
   * - input-referred kT/C at 85 C
     - 350 uV rms
     - 353 uV rms

The two bands take 80 um of the 200 um slice, against 40 um before. A divider and hold capacitor
of twice the units (12, 10 and 26) hold the gain about twice as tightly against parasitics but
take 140 um, which would leave too little of the column for the switches, the comparator and the
logic. The drawn arrays will be
taller by the tabs, buses and end shorts of section Drawn array.

Drawn array
~~~~~~~~~~~

The sweep of each kit draws the 85 C pair of the table as ``cap_array_cds`` (3.52 um units, six a
capacitor, on SKY130 and 3.56 um units, eight a capacitor, on SG13G2), and ``make primitives`` of
2026-12-23 wrote these heights. Both cells pass DRC and LVS in the ``signoff run`` of each
configuration.

.. list-table::
   :header-rows: 1

   * - kit
     - units a capacitor
     - band height, table
     - drawn array height
   * - SKY130
     - 6
     - 40.0 um
     - 43.1 um
   * - SG13G2
     - 8
     - 50.0 um
     - 53.6 um

The drawn arrays are 3.1 um and 3.6 um taller than the table. On SKY130 each row takes 0.265 um
more for the via2 tab below its capm (2.1 um over eight rows), and on both kits the buses below
the band and the dummy shorts on the outer side of the end rows take the rest. A slice budget
should take the drawn heights.

Running the study
-----------------

``make -C studies/capacitors -j2`` runs three ngspice processes, one a model library (SKY130
combined, SKY130 original, SG13G2), each single-threaded in its own folder under
``build/capacitors``, and then prints the tables. ``make -C studies/capacitors band`` prints the
band table alone. The decks hold the 40 seeds as a count, and the run needs no time limit.
``matching.py`` fails the run if a nominal capacitance is more than 1 % off its hand value or if
a side lacks any of the 40 seeds.
