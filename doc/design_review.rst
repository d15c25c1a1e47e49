Design review
=============

The plan of ostprim was reviewed against the requirements before any block was drawn, and a
second review added four cases. This table keeps every finding with the case that fails, its fix
and the test or run that covers it. A row that no work covers yet says open and names the part of
the work that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Separate offset and yield Monte Carlo runs with a toggling count bus and full ramps cost
       about 270 core-minutes a kit, against 120 for the whole of CI on 2 cores.
     - high
     - One decision bench prints offset, spread and pass, so the two rows share 160 runs a kit.
       The count bus is static outside the conversion bench, and the inputs of one sample run in
       one ngspice process.
     - Open, the slice's decision bench (slice testbenches). .ci/run already prints a time line
       for every stage.
   * - R2
     - In auto-zero the first stage sits at its trip point and a minimum output inverter draws
       7 to 12 uA, over the 5 uA row, in a phase the first plan did not measure.
     - high
     - The static bench takes the largest settled current over every phase, and the output stage
       draws no crowbar current in auto-zero.
     - The static bench of the slice reads every phase at every corner, and HOLD keeps the
       output stage at a rail from auto-zero until the ramp starts, so no crowbar current flows.
       The largest settled current is 4.08 to 4.12 uA in ``signoff run
       signoff/column_slice_sky130.toml`` on the schematic, 2026-12-23 (Primitive testbenches,
       section Column slice). The first draft released the output as AZ fell and failed the
       bench's settling check there. A dark input with HOLD low is not in the bench yet (S1).
   * - R3
     - The stage after the auto-zeroed one adds 0.5 to 0.6 mV sigma and up to 10 mV of systematic
       offset on SG13G2.
     - high
     - An offset budget by hand at every corner, stage by stage, and every stage that the gain
       ahead of it does not divide by ten is auto-zeroed or sized for it.
     - The offset budget (Offset budget) gives each term by hand at tt, the bias-dependent
       terms by hand at every corner, and the 40-sample sigma and mean at all four corners from ``signoff run signoff/column_slice_sky130.toml``
       on the schematic, 0.236 to 0.303 mV sigma. The second stage is the other side of the
       auto-zeroed stage's own pair, so its systematic offset is small, and the first stage's
       gain of 67 divides its 4.6 mV of random offset to 0.145 mV at the input by hand.
   * - R4
     - The ramp's return reopens the latches, a 512 mV input reads 1024 or a wrapped code, and a
       binary bus caught mid-change latches a mix of two codes.
     - high
     - A decided flag and the end of the ramp close the latches, the count bus is Gray-coded and
       saturates at 1023, and Q is read after the ramp returns.
     - The latch bit of the logic row is built on both kits (``logic_ref``), and latch_capture
       passes at every corner in ``signoff run`` of both configurations, with the count bus
       toggling through the 10 us hold. The decided flag, the Gray-coded bus and the conversion
       bench are open (slice schematic).
   * - R5
     - A trial with 0.75 mV sigma reads 40 of 40 samples inside 2 mV and wins the study, while the
       offset row fails.
     - high
     - The offset sigma at every corner is a hard constraint and ties break on margins. Trials are
       screened on 8 samples and the best run at 40, in journal storage.
     - Open, the sizing study.
   * - R6
     - In weak inversion a quarter-W input device barely moves the auto-zeroed offset, and a
       doubled mirror output stays inside 5 uA.
     - high
     - The description names the two devices by role, and each fault is predicted by hand and by
       a 40-sample schematic Monte Carlo. A fault not caught stays on the open list.
     - Both faults are [[fault]] entries of signoff/column_slice_sky130.toml, predicted in the
       Offset budget, section Faults. The doubled bias mirror output is caught on
       static_current. On the slice before its sample stage the quarter-W input device read
       0.501 mV sigma at tt in a 40-sample schematic Monte Carlo, under the 0.6 mV of the row.
       With the sample stage it reads 0.617 mV at ss_85c and is caught there by the --release
       run (R12 below).
   * - R7
     - Two 4 x 4 um SKY130 MIMs match to 1.08 % sigma, which is 2.7 mV at 250 mV, through any
       clamp-and-sample divider.
     - high
     - The transfer applies pixel level and ramp in turn to one node where it can, or the
       capacitors are sized from a mismatch budget per kit. The rows are defined on the line
       through the decision levels at 50 and 450 mV.
     - The capacitor study (Capacitors, section Matching, from ``make capacitors`` on
       2026-12-23) gives the ratio sigma of two units per kit. Two 4 x 4 um units match to
       0.153 % on the SKY130 combined library, which the sign-off loads, and to 1.010 % on the
       kit's original library, which is where the 1.08 % came from. SG13G2 gives 0.352 %. The
       systematic ratio of the array is the cap_ratio row, 0.0015 to 0.0021 % on SKY130 and
       0.0003 to 0.0004 % on SG13G2 in ``signoff run`` of each configuration. The slice takes
       two capacitors of six units on one array, so the ratio only tilts its line. Its gain error
       is 0.007 to 0.030 % nominal and at most 0.19 % over 40 samples at each corner on the
       SKY130 schematic, against the 1 % stretch row (Offset budget).
   * - R8
     - A 0.42 um switch needs a 0.21 um dummy, which has no model on SKY130, and a 0.225 um dummy
       on SG13G2 is drawn without contacts.
     - medium
     - Switch W starts at twice the least transistor W on a step that keeps W/2 on the grid. On
       SKY130 the least drawn W is 0.42 um for both polarities, because Magic's rule diff/tap.2
       refuses a narrower transistor, so the least switch is 0.84 um and its dummy 0.42 um.
     - The R8 test of the primitive suite, which simulates the least switch of each polarity with
       the kit's models, and the DRC and LVS of switch_ref and switch_p_least in
       ``signoff run signoff/primitives_sky130.toml``. On SG13G2 the switch starts at 0.3 um and
       moves on a 0.02 um step while W/2 is under 0.3 um, and a finger under 0.3 um off 10 nm is
       refused. The least switches of each kind (switch_n_least, switch_p_least, switch_tg_least)
       and switch_n_step (W 0.58 um) pass DRC and LVS in
       ``signoff run signoff/primitives_sg13g2.toml``, and the SG13G2 suite holds the steps and
       the contacts of every drawn column.
   * - R9
     - A ring of dummies around a 77 um2 capacitor at the 10 um pitch makes the band about 99 um
       tall, half the slice.
     - medium
     - Dummies sit only at the ends of the band, and a band-height table per kit is made before
       layout.
     - The array puts dummy rows only at the two ends of the band, and every array cell passes
       DRC, LVS and extraction in ``signoff run`` of both configurations. The band-height table
       (Capacitors, section Band-height table, ``make capacitors``) gives 40 um on SKY130 and
       50 um on SG13G2 for the 85 C pair, and the drawn ``cap_array_cds`` is 43.1 um and
       53.6 um tall. The slice floorplan is open.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - failing case
     - fix
     - state
   * - 1
     - Neither the sign of the input nor the reset level is defined. A pixel that resets high and
       falls with light gives the slice a negative difference, and a slice that ignores the reset
       level passes every bench that holds reset at 0 V.
     - The input is reset minus signal, with a reset range per kit. Every bench drives VIN that
       way, and the decision bench runs at both ends of the reset range to the same limits.
     - Fixed on the SKY130 schematic. Both slice benches drive VIN as reset minus signal and run
       at 0.9 V and 1.1 V, and the decision bench prints the worse of the two. The two reset
       levels read the same to five digits at every corner, because the MIM units are linear and
       only the plate of Cin sees the reset level. SG13G2 is open.
   * - 2
     - A ramp window that starts just below each input gives every input the same short hold, so
       the droop spread from leakage at fast transistors and 85 C (about 24 ns) vanishes.
     - A windowed bench keeps the full time from sampling to crossing for each input, and window
       and full ramp are compared at every locked corner and at fast, 85 C.
     - Covered on the SKY130 schematic. The decision bench simulates no shortened window:
       every static and delay run starts at sampling and keeps the whole time to its crossing,
       and only the static runs slow the ramp near the input. So there is no window to compare.
       The same bench outside CI at ff and 85 C (``signoff sim ... decision --corner ff --at
       temp=85``, 2026-12-23) read a spread of 1.50 ns and an offset of -0.50 mV.
   * - 3
     - An over-range input is closed only by the end of the ramp, at the instant a free-running
       counter wraps from 1023 to 0, so white can read as black.
     - The count bus holds 1023 from the last count until the latches have closed, the
       conversion bench drives it so, and an over-range input must read 1023 at ss.
     - Not built yet. The rule is in the slice description's port notes.
   * - 4
     - Slices are signed off alone, so a well, plate or column net near the side edge can break
       the rules or short to the next column only once columns abut.
     - Every primitive keeps half the well spacing from its side edges, and only global nets
       reach them. Three reference columns abutted at the pitch go through DRC and LVS, with
       column nets renamed per column so a short between neighbours fails LVS.
     - Fixed for the primitives: switch_ref_x3 and diff_pair_ref_x3 in
       ``signoff run signoff/primitives_sky130.toml`` and in
       ``signoff run signoff/primitives_sg13g2.toml``. The slice's array is in its description
       and not built yet.

Review of the primitives
------------------------

A third reviewer read the requirements and the primitives as planned, with a simplified ngspice
model of the switch where a case needed numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - state
   * - P1
     - With the held node's track between GN and DN, track coupling made 36 mV of the 44 mV held
       step, and a switch without its dummy still read 0.13 against the 0.5 limit.
     - high
     - Supply tracks shield the held node on both sides. A fault patch deletes the dummy.
     - Fixed. The fault switch_dummy_deleted reads 1.0 at every corner and is caught by
       ``signoff run signoff/primitives_sky130.toml``. The bench also prints the driven side's
       feedthrough.
   * - P2
     - The cancellation depends on the order of the phase edges. With DN 0.75 ns ahead of GN the
       reviewer's model read 0.53.
     - medium
     - The slice derives DN from GN after GN's buffer, so DN lags. The bench prints the ratio with
       DN 0.25 ns early and late.
     - Fixed in the bench (ratio_lead, ratio_lag). The rule is in the slice description, which
       is not built yet.
   * - P3
     - Hold droop is measured nowhere. Off-state leakage into 55 fF gives about 1.3 mV over a
       10.24 us ramp at fast transistors and 85 C.
     - medium
     - The switch bench prints the droop over one ramp at every corner, and ramp windows are
       validated at the hot corners.
     - The bench prints droop_mv. The crossing study is open (crossing runs).
   * - P4
     - The common-centroid row ABBA put DA at both ends with both dummies, so DA carried more
       junction and overlap capacitance than DB.
     - medium
     - The row is AABBBBAA, with sources at both ends and the dummies on the tail.
     - Fixed. A pattern test holds equal drain columns for every pattern.
   * - P5
     - The SG13G2 PCell draws one device whose gates share a net, so a shared-diffusion row of
       two devices cannot be placed from it, and a 0.01 um switch step gives a 0.155 um dummy.
     - medium
     - The SG13G2 core takes its switch step (20 nm) and ranges from the kit module.
     - Open, the SG13G2 device core.
   * - P6
     - The gap from an n row to a p row was stated as 0.4 um, which clears diff/tap.9 only
       because the n diffusion lies inside its row's edge.
     - medium
     - The note gives the whole distance (0.6 um inside the row plus 0.4 um), and tg cells stay
       in the DRC sweep.
     - Fixed in the note, and switch_tg_least and switch_tg_largest pass DRC.
   * - P7
     - The abutment arrays sat at 10 um, where the margins are widest, and nothing held the top
       and bottom edges where bands abut.
     - medium
     - Arrays at each family's least pitch, and a test over the whole sweep that keeps every
       shape half its layer's spacing from all four edges, with only global met2 reaching the
       sides.
     - Fixed. switch_n_pitch5_x3 and diff_pair_n_wide_x3 pass DRC and LVS. The test found a
       p row's well 0.585 um from the bottom edge, under half the well spacing, which was mended.
   * - P8
     - Wells held 0.64 um inside the edges cost pitch in p rows, and vertical positions for column
       nets between bands are not reserved.
     - low
     - Wells on VDD could run to the edges and merge. Vertical positions are reserved per band.
     - Open, the slice floorplan.
   * - P9
     - No primitive folds its fingers into rows, so four common-centroid fingers a side fit 10 um
       only below about L 0.37 um.
     - low
     - Fold into rows, and let the sizing study treat a refused point as infeasible.
     - Fixed for the pair and the transmission gate (Primitives, section Folding). Only a single
       unit with its dummies that is wider than the pitch is refused, naming pitch_um. The sizing
       study is not built yet.

The reviewer found sound the least NMOS switch of 0.84 um, which departs from the plan's 0.72 um
because Magic's rule diff/tap.2 refuses a 0.36 um dummy outside standard cells.

Random draw of the primitives
-----------------------------

Twenty-four points drawn at random inside the documented ranges of switch and diff_pair on
SKY130 were built and signed off for DRC, LVS and extraction. Three switches failed DRC. The
causes were found in the device core, and the three points stay in the sweep.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - point
     - cause
     - fix and run
   * - switch_n_random_b (nmos 2.19/0.685 at 11.85 um), licon.1 and licon.3
     - The gate contact was centred at the gate's middle, half a grid step off for an L of an
       odd number of 5 nm steps, and each edge was snapped on its own. Which way a half step
       rounded depended on the absolute position, so some cuts came out 0.165 um wide and others
       did not (switch_tg_random_a, with L 0.635 um, had none).
     - The contact sits on the snapped centre and its pad differs from L by an even number of
       steps. With this fix alone the point passed DRC in ``signoff run --only drc``. A test
       holds every vertex on the grid and every cut at its drawn size over even and odd L and
       W/2, for every kind of both families.
   * - all three, li.3 and met1.2 at the tap
     - Rows of one polarity share a tap edge, but each tap's li and met1 rails ended short of
       the tap by a distance that depended on how many cuts fit the tap, and came within
       0.145 um on li and 0.025 um on met1 of the next row's.
     - The rails run to the tap ends and merge, and the cuts keep half their spacing from the
       ends. Rows that would share a tap must share their body net. With this fix alone the li
       and met1 faults of all three points were gone.

After both fixes three further draws of 200 points each (seeds 11 to 13) built 589 cells, and
every one passed DRC, LVS and extraction. The sweep now holds 28 cells, all of which pass in
``signoff run signoff/primitives_sky130.toml``.

Review of folding
-----------------

One reviewer read the requirements for folding and the folding plan, without the code, and
checked cases by calculation, by a small KLayout DRC layout and by a Magic extraction of two
spines.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - state
   * - F1
     - The plan's tests left out the pair bench on a folded pair, so diff_pair_symmetry was never
       measured on one.
     - high
     - Run the bench on the folded 8-finger common-centroid pair at every corner.
     - Done outside CI (Primitive testbenches, section Folded pair). The pair reads 0.37 uV.
   * - F2
     - The sweep list did not name the three points of the random draw.
     - medium
     - Add them to the SKY130 sweep.
     - Fixed. All three pass DRC, LVS and extraction in CI.
   * - F3
     - The plan put the licon fault on the parity of L alone, but switch_tg_random_a has an odd L
       and no such fault, and an odd W/2 was not ruled out.
     - medium
     - Check every vertex and cut over L parity, W/2 parity and kind.
     - Fixed. The half step rounded by position (table above). The grid test covers L and W/2
       of both parities, and the old contact code fails it on 14 of 40 points.
   * - F4
     - Adjacent A and Y spines of a folded transmission gate couple about 0.69 fF, as much as a
       supply shield.
     - medium
     - Put a supply spine between A and Y.
     - Fixed. The p tier takes a VSS track and a VSS spine runs between A and Y. Extracted A to
       Y is 0.89 fF against 1.72 fF without it and 0.66 fF unfolded (W 1 um, L 0.3 um).
   * - F5
     - With one track order in every tier DB and GB risers were longer than DA and GA.
     - medium
     - Swap the A and B slots in the mirrored tiers.
     - Fixed. The upper half of the stack takes the A and B tracks and straps swapped, and every
       spine spans the whole stack. A test holds the li, met1, met2 and met3 of DA and DB, and of
       GA and GB, within 1 %. Extracted couplings of the 8-finger pair agree within 1.1 %.
   * - F6
     - Spines centred in the cell but rows placed from the left margin put GA and GB over
       different units.
     - low
     - Centre the rows or the spines.
     - Fixed. Every tier is centred in the pitch.
   * - F7
     - The spines take met3 across the middle of a folded cell, where the slice may want its
       vertical column tracks.
     - medium
     - Name the spine lanes and keep reserved tracks clear of them.
     - Open, the slice floorplan (with P8). A stack of n spines takes n times 0.63 um of met3
       about the cell centre.
   * - F8
     - No abutted array had a folded cell with a well, so n-well spacing between columns was not
       tested on one.
     - medium
     - Build arrays of a folded pmos pair and of the folded transmission gate.
     - Fixed. diff_pair_p_id8_x3 and switch_tg_folded_x3 pass DRC and LVS. Wells keep 0.64 um
       from the side edges, and the fit includes that margin.
   * - F9
     - Tiers that hold different numbers of tracks have different heights, so a mirror whose
       tiers differ would lose its centroid in y by half a track.
     - medium
     - Use one tier height over the whole stack.
     - Open, the current mirror. The pair's tiers hold the same number of tracks, and its GDS
       centroids are tested.
   * - F10
     - A row-major fold of an interdigitated pair keeps A left of B in every row.
     - low
     - Fold interdigitated pairs serpentine.
     - Fixed. With an even number of rows the interdigitated pair is on one centroid across the
       row. With one unit a row its sides stay a tier apart, which is the pattern's nature.
   * - F11
     - An 8-finger common-centroid pair at 10 um might not fold at all at small L.
     - low
     - Fix L and test the row count.
     - Fixed. diff_pair_n_cc8 (L 0.35 um) folds into two rows, and the test holds the count.
   * - F12
     - A unit count with no divisor but itself and one (5 or 7 units of a mirror) folds only one
       unit a row.
     - low
     - Pad with dummy units at the centre.
     - Open, the current mirror. The pair's counts (2 to 8 units) are even.
   * - F13
     - The pedestal of a folded transmission gate is not measured, and its Y spine passes over
       the p tier.
     - medium
     - Run the switch bench on it.
     - Open. The switch bench drives an nmos switch's ports. Extracted couplings from Y to the
       four phases rise by 0.013 to 0.063 fF over the unfolded gate's.
   * - F14
     - Merged rails would short two rows on different body nets.
     - low
     - Merge only rails of one net.
     - Fixed. Rows that would share a tap must share their body net, and a test holds it.

Review of the SG13G2 device core
--------------------------------

One reviewer read the requirements of the SG13G2 device core, the plan and the Primitives note
with its section on the SG13G2 row, without the code. The reviewer drew the kit's nmos and pmos
PCells at fingers from 0.15 um to 0.305 um and found the contact trap as the kit describes it
(0.155, 0.215, 0.225 and 0.295 um drew no contact, 0.15, 0.22, 0.29, 0.30 and 0.305 um did).

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - state
   * - G1
     - Rules the row relies on (NW.c, pSD.i, M1.d, M4.c1, V1.c1 and more) are checked only by the
       kit's maximal deck, which a plain run of the main deck leaves out.
     - high
     - The sign-off must run the extra rules.
     - No change. The sign-off's DRC runs the kit's main deck twice (flat and deep) and its
       maximal deck, as its command lines in build/signoff show. M1.d and M4.c1, both from the
       maximal deck, failed the first SG13G2 build and were fixed there. Density runs only on
       cells marked as finished tiles.
   * - G2
     - The PCell library calls sys.exit when a module fails, writes preprocessed modules to the
       shared temp folder under fixed names, and needs psutil.
     - medium
     - Turn every failure of the import into the kit error, give each load its own temp folder
       and declare psutil.
     - Fixed. A failed import is removed from the module cache, and a second kit path in one
       process is refused. The kit tests cover a library that exits, a refused path followed by a
       good one, empty folders after a good load and the temp folder. Two loads started at once
       are not tested.
   * - G3
     - A body-tied dummy contact at W 0.15 um and L 0.13 um could come within 0.177 um of a
       dogbone's column Metal1 (M1.b) if it were placed from the channel.
     - medium
     - Place it from the lowest PCell shape.
     - No change. It is placed 0.23 um below the row origin, the bottom of the dogbone's pad, at
       every W. diff_pair_n_least and diff_pair_p_least (W 0.15 um, L 0.13 um) pass DRC.
   * - G4
     - The GN and DN risers sit at different places beside the Y columns, so the dummy may leave
       feedthrough uncancelled, or the row may stop measuring the dummy.
     - medium
     - Run the dummy fault on SG13G2 and compare Y to GN with Y to DN.
     - Measured. Extracted Y to GN is 0.455 fF and Y to DN 0.505 fF on switch_ref (11 % apart).
       The ratio reads 0.067 to 0.068 at the four corners, and the fault run that deletes the
       dummy reads 1 at every corner and fails switch_dummy.
   * - G5
     - The 0.31 um edge margin holds only while every well is on VDD, and nothing refuses another.
     - low
     - Refuse an n-well that is not on VDD.
     - Fixed. The SG13G2 kit refuses a p row whose body is not VDD, and a test holds it. The
       n-well guard ring is on VDD too, and it joins the VDD of the pmos block it guards, which
       the kit's deck needs for NW.b1. Every ring cell passes DRC, LVS and extraction in
       ``signoff run`` of both configurations.
   * - G6
     - No SG13G2 refusal table, and the sweep might not draw every range end.
     - low
     - Tabulate the least refused L and choose the sweep points.
     - Fixed. The table is in Primitives, section Folding, and a test holds each entry from both
       sides. The sweep draws W 0.15 um and 5 um, L 0.13 um and 0.8 um, 2 and 8 fingers, and the
       pitches 5 um and 20 um.
   * - G7
     - The symmetry row measures DC source wiring only, so it cannot see a capacitive asymmetry of
       the routing.
     - low
     - Tabulate the drain couplings of the reference pair.
     - Fixed. The table found DB beside GA in the port-ordered tracks, 2.19 fF from DB to GA
       against 0.06 fF from DA to GB on SG13G2 (1.17 and 0.12 fF on SKY130). The tracks now run
       mirrored about S, and the couplings of each side agree within 4 % (Primitives, section
       Diff pair). No row gates them.

Random draw on SG13G2
---------------------

Twenty-four points drawn at random inside the SG13G2 ranges of switch and diff_pair (seed
20261223) were built and run through ``signoff run --only drc,lvs`` on 2026-12-23. Every point fit
its pitch, and all 24 passed DRC and LVS. Four of them are in the SG13G2 sweep
(``switch_tg_random_a``, ``diff_pair_p_random_b``, ``switch_p_random_c`` and
``diff_pair_n_random_d``). The draw itself is not kept in the repository.

Review of the column slice
--------------------------

One reviewer read the requirements of the SKY130 slice at schematic level, the plan, the slice's
design note, description and sizes, and the Offset budget, without the code, and checked cases
with small netlists of its own (ideal capacitors, no junction areas), which we take as estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - state
   * - S1
     - A dark pixel with HOLD low, before the ramp leaves 0 V or after it returns, leaves Y at
       X's auto-zero level, and the output inverter draws crowbar current. The reviewer's sweep of
       G by 0.6 mV about its stored level gave a column total of up to 6.3 uA at tt and 10 uA at
       ff. The static bench holds inputs of 50 and 450 mV only, so it misses the case.
     - high
     - Park Y whenever the ramp is not running without arming the flag early, or pull the output
       stage from VBN, and add a dark-input state to the static bench.
     - Fixed on the schematic (section Repairs of the slice's figures, F1).
   * - S2
     - The auto-zero switch's n gate was the global AZ line, so the charge left on G followed the
       line's fall time: +0.09 mV on G for a 50 ps fall and -0.69 mV for 20 ns by the reviewer's
       netlist, about -1.4 mV at the input.
     - high
     - Drive the switch from a local buffer, with the dummy after it.
     - Fixed. The switch takes AZD and AZE from a local chain of four inverters, and its dummy AZE
       and AZF. The figures of the Offset budget are from this circuit. A run over AZ fall times
       is not made.
   * - S3
     - A decision at the ramp start opens the count latches for two gate delays only, and a runt
       pulse can leave the last row's code.
     - medium
     - Open the latches from HOLD's fall while the bus holds 0, or clear Q in auto-zero.
     - Open, the conversion bench.
   * - S4
     - Zero input sits at the ramp start, so with a -0.95 mV sample at ss_85c and the temporal
       noise the dark level clips at code 0.
     - medium
     - Hold VRAMP a few mV above its start during auto-zero, as a pedestal.
     - Open, the conversion bench.
   * - S5
     - The noise at G in auto-zero integrates to 182 to 241 uV rms by the reviewer's .noise run,
       against the 110 uV of ideal kT/C in the budget, which is 0.38 to 0.51 mV at the input,
       over the 400 uV stretch row, and the first stage's noise in the ramp is not budgeted.
     - medium
     - Budget the sampled noise with the loop's noise factor, and decouple VBN.
     - Open, the noise bench (the stretch row is not measured yet).
   * - S6
     - The budget is worked by hand at tt only, and the drift at 85 C grows with the time from
       auto-zero to the ramp, which no port limits.
     - medium
     - Budget every corner, give a longest HOLD, and size the drift from the junctions.
     - The bias-dependent terms are now by hand at every corner (Offset budget, section Every
       corner by hand). The longest HOLD and the drift from the junction areas are open.
   * - S7
     - VIN stays on Cin through the ramp, so the column line must hold its signal level for the
       whole conversion, which the plan's clamp-and-sample stage would not need.
     - medium
     - State it in the ports, or add a sample stage.
     - Fixed in the ports table of the design note. A column-line model in the bench is open.
   * - S8
     - The quarter-W fault cannot reach 0.6 mV with this topology, because the input device is
       auto-zeroed and the second stage's share is divided by a gain of 67.
     - low
     - List the miss with the analysis, and run its samples at all four corners.
     - Run at all four corners with the sample stage, where it crosses at ss_85c and the
       --release run catches it (R12 below). It runs at --release only.
   * - S9
     - The static current's floor is three reference currents, 3.75 uA, which leaves 0.9 uA of
       margin to the 5 uA row at 4.1 uA.
     - low
     - Give the figure per corner and the diode's finger count.
     - Done in the benches note (4.08 to 4.12 uA) and the design note (four fingers).
   * - S10
     - The layout will need a shield on G from the capacitor band to the comparator band, the
       count bus kept in the logic band (about 20 cells, likely the tallest band), a bias band
       that holds no instance yet, and a least auto-zero time from a rail after power-up.
     - low
     - Carry these into the floorplan.
     - Open, the slice layout.

The reviewer found sound that the decided flag closes the latches at the decision or at the end
of the ramp and resets only in auto-zero, so the ramp's return cannot reopen them (R4), that an
input over the top of the ramp reads 1023, that only Cin over Cr sets the gain (R7), that Y's
balance point adds about 66 uV on G, and that the doubled-mirror fault is caught with margin.
Against the offset row the design is about twice as strong as needed, and the noise stretch row
is where it is weak.

Review of the landed primitives
-------------------------------

A random draw of 40 points a kit inside the README's ranges, every family included, and a new
user's trial of the command line on a fresh clone found the cases below. A second reading of the
change before it found shared code kept twice and tests bounded by seconds.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The SG13G2 kit took the cmim PCell's TopMetal1 as 0.11 um inside the MIM, but the PCell
       sizes it to its Vmim array. At 160 of the 615 unit sizes (five bands from 2.40 to
       7.75 um) units on adjacent rows came under TM1.b, and the mesh bars left notches. A cap
       array of 3.67 um units and a ring around one of 2.6 um units failed DRC.
     - high
     - The kit reads the TopMetal1 box that the PCell draws at each size. The mesh bars take that
       box, widened to TM1.a where the PCell draws it narrower, and the slot keeps TM1.b between
       the top plates of neighbouring units (Primitives, section Capacitor array).
     - A test draws an array at all 615 sizes and reads back TM1.a, TM1.b and the mesh; it flags
       the old box at exactly the 160 band sizes. The two failing points and one unit of each
       band, as arrays and in rings, are in the SG13G2 sweep and pass DRC, LVS and extraction in
       ``signoff run signoff/primitives_sg13g2.toml``. A new draw of 40 points a kit (seed
       20261224, half of them cap arrays and a quarter rings around them) passed DRC, LVS and
       extraction on both kits (``make -C studies/random_draw``, 2026-12-23).
   * - L2
     - ``--out`` naming a file ended in a traceback with exit 1.
     - medium
     - One line naming the path, exit 2, for ``primitives`` and ``slice``.
     - tests/test_command_line.py.
   * - L3
     - A write that failed part-way through a sweep left the build folder with cells of two
       sweeps.
     - medium
     - Every file is written to a temporary folder beside the build folder and moved in only
       once all are written. A failed sweep leaves the earlier folder as it was.
     - tests/test_command_line.py, with the write failing at the first, middle and last cell.
   * - L4
     - A top-level table spelled ``[[cells]]`` was ignored, and the build passed with nothing
       built from it.
     - medium
     - An unknown table or key of a sweep, the slice description or the sizes file is refused
       naming it.
     - tests/test_command_line.py.
   * - L5
     - A parameter left out of a cell took a default that no document named.
     - medium
     - Every parameter must be given, except ``pitch_um`` (10 um). The README gives the format
       and the Python defaults.
     - tests/test_command_line.py, for a sweep cell, a ring's ``guards`` and a sizes table.
   * - L6
     - The slice writer built an SG13G2 netlist from the SKY130 sizes.
     - medium
     - A sizes file names its kit, and one of another kit or of none is refused.
     - tests/test_command_line.py.
   * - L7
     - SPICE files were written with mode 0600, and two builds gave different GDS bytes (time
       stamps).
     - low
     - GDS without time stamps, files with the mode that the umask gives.
     - tests/test_output.py builds each sweep twice and finds every file byte-identical.
   * - L8
     - The kit modules kept ``tap_ring``, the contact stack and ``gate_centre`` twice, the family
       lookup was kept three times and the shape copy twice. Seven tests bounded a subprocess by
       seconds.
     - low
     - One copy of each in base.Kit, ``primitives.params_of`` and ``block.copy_shapes``. The
       time-outs are gone.
     - Every cell of both sweeps had the same geometry and netlist before and after (LayoutDiff
       over 124 cells), and tests/test_shared_drawing.py.
   * - L9
     - In the diff pair the DB risers crossed the GA track while the DA risers crossed no gate
       track of B (0.141 fF against 0.072 fF extracted on SKY130). After that was fixed, a
       one-row pair stayed unequal in its gate straps (0.096 against 0.141 fF on SKY130, 0.045
       against 0.141 fF on SG13G2), because the GA strap lay next to the columns.
     - medium
     - Both gate tracks lie below the drains, behind a body track, so every drain riser crosses
       GA and GB once, and the spines of a folded pair are centred on its rows. A one-row pair
       takes the GA strap above the row and the GB strap under it, mirrored, and every column
       reaches down across the GB strap to the tap's rail (Primitives, section Diff pair). DA to
       GB and DB to GA now agree within 0.01 fF on both kits, with no more cell height, except
       in the widest pair (open, below).
     - The crossing read-back in tests/test_side_readback.py, with the old track order and the
       old straps planted, and the strap crossings and strap gaps of every one-row pair of the
       tests. The couplings before and after are in Primitive testbenches, sections Track order
       and couplings and Gate straps of one row. The mirrored tiers of a folded pair balance the
       straps to 0.001 fF.

For L9 we drew the reference pair's straps in four new ways beside the old one and extracted all
five in one ``signoff extract`` run for each kit on 2026-12-23, with wire resistance. The figures
are DB to GA over DA to GB, and the cell height.

.. list-table::
   :header-rows: 1

   * - straps
     - SKY130
     - SG13G2
   * - both above the row, each from its own first gate (before)
     - 0.141 over 0.096 fF, 9.17 um
     - 0.141 over 0.045 fF, 8.415 um
   * - both above the row, both from the row's first strapped gate
     - 0.140 over 0.126 fF, 9.17 um
     - 0.141 over 0.061 fF, 8.415 um
   * - GA above and GB under the row, columns ending at the row
     - 0.156 over 0.094 fF, 9.13 um
     - 0.152 over 0.118 fF, 8.415 um
   * - GA above and GB under the row, columns one strap height past GB
     - 0.156 over 0.143 fF, 9.13 um
     - 0.152 over 0.141 fF, 8.415 um
   * - GA above and GB under the row, columns to the tap's rail (drawn now)
     - 0.156 over 0.148 fF, 9.13 um
     - 0.152 over 0.145 fF, 8.415 um

Only the last comes within 0.01 fF on both kits, with 0.008 fF left on SKY130 and 0.007 fF on
SG13G2. What is left comes from the columns rising on past the GA strap to their tracks, while
under the GB strap they end at the tap. It grows with the number of drain columns, and
``diff_pair_p_largest`` (8 fingers a side) stays 0.015 fF apart on SKY130 and 0.011 fF on SG13G2
(Primitive testbenches, section Gate straps of one row), so the balance row stays on the open list
with that figure. A probe with the tap 3 um lower, so that the columns ran 2 um further past GB,
balanced the reference pair to 0.001 fF on SKY130 and 0.003 fF on SG13G2, at nearly 6 um more
height, and was not taken.

A later review of the landed primitives found them sound in a new random draw (seed 91527, 40
points a kit, clean in DRC, LVS and extraction on both kits) and left the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L10
     - A sweep, a slice description, a sizes file or an extracted netlist that was not UTF-8
       text ended in a traceback (UnicodeDecodeError, exit 1).
     - medium
     - One line naming the file and the first byte that is not UTF-8, exit 2, in
       ``primitives``, ``slice``, ``couplings`` and ``check rings``.
     - tests/test_command_line.py, tests/test_ring_continuity.py and
       tests/test_parameter_input.py, on Latin-1 and cp1252 files.
   * - L11
     - ``check rings`` refused a ring's ``guards`` without naming the cell.
     - low
     - The refusal names the cell.
     - tests/test_ring_continuity.py.
   * - L12
     - A build killed while it moved its files in left a hidden ``.NAME.old.*`` folder, and its
       ``.NAME.new.*`` folder, beside the build folder.
     - low
     - The next build removes both first. An earlier file that was set aside goes back where its
       new file never arrived.
     - tests/test_output.py kills a build in a subprocess at four points of the move.
   * - L13
     - The capacitor study took 1.64 um (TM1.a) as the least SG13G2 unit, the product 1.86 um.
     - low
     - The range starts at 1.64 um, and ``cap_array_least`` draws it. Under 1.84 um the plate
       and TM1.b set the slot (Primitives, section Unit-capacitor array).
     - tests/test_mim_top_plate.py over all 637 sizes, and the SG13G2 sign-off.
   * - L14
     - The guard-ring section named ten ring cells of each sweep, from scratch configurations,
       where the SG13G2 sweep now holds sixteen.
     - low
     - The section lists the ring cells of both sweeps and the runs that sign them off.
     - Primitives, section Guard rings.

Repairs of the slice's figures
------------------------------

Probes of the landed slice found that the comparator sat at its trip point in states that no
bench held, and that part of its offset and most of its delay spread were numerical. The plan's
review names two of the causes (R11, no decoupling of VBN fits in the slice, and R13, the CI
budget). Each finding has its case in a bench or a test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - #
     - failing case
     - fix
     - covered by
   * - F1
     - A dark input with HOLD low, before the ramp leaves 0 V or after it returns, left the
       comparator at its trip point. With VBN held by 10 pF the slice drew 6.35, 4.56, 10.04 and
       6.23 uA at tt, ss, ff and ss_85c (crowbar current of the output inverter), and with VBN
       bare it oscillated with a period of about 230 ns, Y from rail to rail. The static bench
       held no dark input.
     - The output inverter is replaced by a pmos on Y over a sink of its own on VBN, so no level of
       Y draws more than that sink's 0.26 uA. A keeper latches Y high at the first fall of COMP
       after HOLD, and an X clamp holds the second stage off while HOLD is high (Column slice,
       section Circuit). The static bench holds the dark input at both reset levels before and
       after the ramp and the 512 mV input with the ramp held at its top, and fails a state in
       which Y moves by more than 100 mV.
     - The static bench in ``signoff run signoff/column_slice_sky130.toml`` at every corner
       (Primitive testbenches, section Static current). On the circuit before the repair it
       failed the dark states at every corner. Outside CI, 40 samples a corner
       (``signoff sim ... static --schematic --corner C --samples 40``, reltol 1e-5, 2026-12-23):
       no state oscillates and no sample draws more than 4.46 uA (40 of 40 read at tt, 39 of 40
       at ss, ff and ss_85c). In the one sample left at each of those three corners the 512 mV
       input with the ramp held at its top is still drifting through the
       comparator's linear range when it is read (F7).
   * - F2
     - The offset was partly numerical. At 1 mV/us the comparator chattered through its trip point
       as the kick moved VBN, and at the default tolerances the floating G lost charge: sigma 0.303
       mV as the bench was, 0.238 mV with VBN held and reltol 1e-5.
     - The keeper ends the chatter at the first fall of COMP. The sign-off configuration sets the
       simulator's tolerances (reltol 3e-5, abstol 1e-14, vntol 1e-7, chgtol 1e-16, trtol 50).
     - ``make decision_converge KIT=sky130`` (Primitive testbenches, section Convergence). The
       budget of the repaired slice sets one-group Monte Carlo runs against the full one (Offset
       budget).
   * - F3
     - The delay depended on the time steps of its last 100 ns (1.72 ns converged against the
       bench's 1.96 ns at tt), and at the default tolerances the spread was nearly all numerical.
     - The same tolerances, with the 4 ns breakpoints about the decision.
     - ``make decision_converge KIT=sky130``.
   * - F4
     - Six of 40 samples read offsets up to 0.35 mV apart at the two reset levels, though VIN
       drives only MIM plates.
     - Numerical, the same cause as F2.
     - At the sign-off settings the two levels of every run of ``make decision_compare`` agree
       within 0.002 mV in offset.
   * - F5
     - The KLU solver moved one ss sample's spread by 48 %.
     - Numerical at the default tolerances. At the sign-off settings KLU and the default solver
       read the same offset and spreads 0.001 ns apart at tt, nominal and sample 2 (a scratch
       run of the short form at trtol 7, 2026-12-23), so the configuration takes KLU, which is
       about a tenth faster.
     - The convergence run, which uses KLU in both its runs.
   * - F6
     - A decision run took 22 transients, 158 us simulated and 16.5 s, and the slice's sign-off
       1500 s of the CI on 2 cores.
     - The CI form sets its sources with ``alter`` and stops each transient once COMP has passed a
       quarter of the supply. It reads the same figures as the full form at every corner.
     - ``make decision_compare KIT=sky130``. The converged tolerances cost about twice the time
       that the short form saves, so the aim of a third of 1500 s is not met (R13 below).
   * - F7
     - Before its first decision the comparator has no hysteresis. An input whose decision level
       lies within about 0.1 mV of the held top of the ramp sits in the linear range of Y, and
       the leakage of G carries it through that range in about 1 to 3 us, drawing a current
       that moves by up to 0.18 uA/us (largest 4.04 uA).
     - Open. It draws within the limit and does not oscillate, but the static bench, rightly,
       does not read it as settled.
     - Open, the 40-sample static runs of F1 (one sample each at ss, ff and ss_85c).
   * - F8
     - The notes claimed a shared bare VBN, a zero input reading 0 and noise inside the limit,
       and gave no temperature range.
     - Each now says what holds and what fails.
     - No bench. K3 and S5 stay open.
   * - R11
     - No decoupling of VBN fits in the slice, and a bench load hides the array's coherent kick.
     - The comparator does not oscillate or chatter on the kick of the bare line, and every deck
       carries one column's share of the line (the master's node bare).
     - The static and decision benches, and ``make vbn_kick KIT=sky130``, which reads the kick on
       VBN at a decision and the comparator after it (Primitive testbenches, section Kick on the
       bias line).
   * - R13
     - The CI budget does not close as written.
     - The cost of a run is stated on the schematic, and the CI for both kits after extraction
       is projected from it, every fault's runs counted (Primitive testbenches, section Cost).
     - Open. The converged settings take about 26 s a decision run on the schematic.

Review of the repaired comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One reviewer read the requirements, the plan and its review, and the slice's design note with the
repaired comparator, without the code, and checked cases with a netlist of its own (the kit's
models, ideal capacitors, no switch dummies), which we take as estimates. Where we ran a case on
the project's netlist, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - #
     - failing case
     - severity
     - fix
     - state
   * - K1
     - With X clamped at VDD the p side of the auto-zero switch leaks from X into G (43 pA at tt,
       375 pA at ff in the reviewer's netlist). A clamp of 1.95 us moved the decision by 0.4 mV
       at tt and 2.9 mV at ff there, and no port limits HOLD.
     - high
     - Keep the p side reverse-biased while HOLD is high, or clamp X only part of the way, and
       state a longest HOLD.
     - On the project's netlist 2 us more of HOLD moved the nominal offset by 0.019 mV at tt,
       0.018 mV at ss, 0.022 mV at ff and 0.012 mV at ss_85c, and the 40-sample sigmas by
       0.001 mV or less, all 40 samples passing (``signoff sim`` of the decision bench with HOLD
       and the ramp 2 us later, 2026-12-23), far less than the estimate. The longest HOLD is open
       with the clamp-and-sample stage.
   * - K2
     - The same leak through the ramp gave a gain error of 1.8 % at ss_85c and 3.4 % at ff in the
       reviewer's netlist.
     - high
     - As K1.
     - Not seen on the project's netlist, whose gain error is 0.017 to 0.030 % at every corner in
       ``signoff run`` (CI run of 2026-12-23).
   * - K3
     - One master serves every column, so the line recovers N times more slowly than the bench's
       one-column line. With the master's conductance divided by 70 a flat field decided 9.6
       counts late, and a column 30 mV above it only 1.2 counts after it.
     - high
     - A bias driver whose conductance scales with the columns, one master per small group, or
       a bias sampled per column. The benches then carry the master's conductance over the
       array width.
     - Open, the 16-column tile of the next release, which sets N. The benches keep one column's
       share of the line as the issue asks.
   * - K4
     - The keeper is armed when HOLD falls, so a rise of G between HOLD's fall and RAMP's rise (a
       20 mV step of VIN 130 ns after HOLD) latches a decision and codes 0.
     - medium
     - Arm the keeper with the ramp, or require VIN to have settled before HOLD falls.
     - The port table requires it (HOLD holds the comparator undecided while VIN moves). A case
       of VIN settling late is open, the conversion bench.
   * - K5
     - COMP falls on 0.26 uA, so 50 fF of probe or wire on the test port delays it by 107 ns.
     - low
     - Drive the test port through a buffer and state the port load.
     - Open, the slice layout and its views.
   * - K6
     - A minimum NOR with one input at 0.75 V draws 1.94 uA at tt and 4.58 uA at ff. Both loads
       of COMP are gated by HOLD or RAMPB, and the keeper resolves COMP when armed.
     - low
     - Gate every load of COMP.
     - No settled state with COMP between the rails in the static bench at any corner. Any new
       load of COMP must be gated.
   * - K7
     - The design note said the count latches stay closed until the next auto-zero. They open
       again at the next RAMP rise.
     - low
     - Correct the note.
     - Corrected (Column slice, section Decided flag). The runt opening at a decision before the
       ramp is S3, open with the conversion bench.
   * - K8
     - The note leaves the order of HOLD's rise against AZ, a least auto-zero time and a longest
       HOLD open, and repeated one paragraph.
     - low
     - State the phase order and the limits.
     - The paragraph is removed. The phase order and the limits are open with the clamp-and-sample
       stage, which adds a phase.

The reviewer found sound that the X clamp's charge returns, that the keeper leaves no charge on G
and a second row decides as the first, that a 512 mV input decides while RAMP is high and a
600 mV input never does, that X returns from VDD within 130 ns, and that every current is bounded
by a sink.


Review of the sample stage
--------------------------

One reviewer read the requirements of the sample stage, the specification's rows of the SKY130
slice, the plan's section on the slice and the slice's design note with the sample stage, as it
stood before any count or switch size was chosen, and nothing else. It checked cases with small
netlists of its own (the kit's models, ideal capacitors and switches where noted, switch W
0.84 um, Cin 6, Cr 5 and Ch 13 units), which we take as estimates. Where we ran a case on the
project's netlist, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - #
     - failing case
     - severity
     - fix
     - state
   * - T1
     - The transmission gate is weak near 0.8 V on the 1.5 V supply, where the n device's
       threshold with its body effect and the p device's together nearly reach the supply. At ss
       and W 0.84 um its resistance peaks at 994 kOhm, and on 0.53 pF VS is still 12.6 mV short of
       a step from 1.1 V to 0.8 V 1 us after it. The inputs that end near 0.8 V are 50 to 150 mV
       from the low reset level and 250 to 350 mV from the high one.
     - high
     - Size the switch for settling at ss with the real load and state a least sample time.
     - Fixed. The switch is W 4 um, and SAMPLE falls at least 1 us after VIN has settled (port
       table). With W 4 um on 0.7 pF at ss the step to 0.8 V settles to 0.001 mV in 1 us (probe
       of the two devices, 2026-12-24). The decision bench samples 1 us after VIN settles, and its
       delay run at 100 mV from the low reset level holds VS at 0.8 V. At W 0.84 um and the first timing (SAMPLE
       50 ns after VIN settled) the decision bench failed at tt, ss and ss_85c.
   * - T2
     - The note gives no counts and no gain per corner. The reviewer took the four corners to use
       typical capacitors, and by hand the MIM corners move the gain of 6, 5 and 13 units by
       0.65 %.
     - high
     - Give the counts, the hand gain at every corner and the band height, and run the gain at
       the MIM corners.
     - Fixed. Cin 6, Cr 5 and Ch 12 units, the gain by hand and from the decision bench at every
       corner (Column slice, section Sample stage), 80 um of capacitor bands. The ss and ss_85c
       corners of the configuration load the kit's high MIM corner and ff its low one, so the
       bench's corners hold the MIM corners. The crossings (ss devices with low MIM) are not run.
   * - T3
     - Cg is larger with X clamped at VDD and G below its auto-zero level (18.7 to 23.2 fF) than
       at the decision (15.1 fF), and the hand gain moves by 0.37 % between the two.
     - medium
     - Take Cg in the held state, averaged over G's swing.
     - Done. Cg is measured with X clamped at VDD and averaged over G's swing between the 50 mV
       and 450 mV inputs.
   * - T4
     - VS is sampled while the X clamp holds G above the level that the input alone gives, and
       that displacement moves onto VS at the decision: +1.25 mV at the input at a dark input,
       +0.16 mV at 500 mV (reviewer's netlist, tt), a bow of 0.13 mV over 50 to 450 mV.
     - medium
     - Add the term to the hand transfer and inputs near dark to the bench, and bound it.
     - Seen on the project's netlist. The nominal offset moved from -0.40 to -0.59 mV to +0.64 to
       +0.92 mV, of which the sample switch's charge is -0.14 to +0.08 mV, and the delay spread
       from 0.13 to 0.16 ns to 1.3 to 2.0 ns (``signoff sim`` of the decision bench,
       2026-12-24). The term is in the design note. A bound and inputs below 50 mV are open,
       the conversion bench.
   * - T5
     - A gain above one leaves inputs near the top of the ramp undecided.
     - medium
     - Centre the gain a little below one.
     - Open. Whole units allow no count between 12 and 13 of Ch, and the gain reads 1.0045 at ff,
       where inputs above 510 mV read 1023.
   * - T6
     - The Verilog-A model must follow the new transfer to agree within one code.
     - medium
     - Give the model the SAMPLE phase, the gain and the near-dark term.
     - Open, the conversion bench and the model.
   * - T7
     - No least times for AZ, SAMPLE or the phase chains, and no case of a wrong phase order
       (SAMPLE low in auto-zero, falling before AZ, or high through the ramp).
     - medium
     - State least times, require the order, and run a first row from VS at either rail.
     - The port table states SAMPLE high at least 1 us before AZ falls and falling at least 1 us
       after VIN settles. A step from 0.39 V to 0.9 V settles to 0.001 mV in 0.5 us at ss (the
       probe of T1). Wrong orders and a first row from a rail are not in a bench.
   * - T8
     - Only upward moves of VIN are in the bench. Above about 1.2 V the p device leaks (92 pA at
       tt and 3.8 nA at ff at 1.5 V), while VIN at 0 V leaks 1.1 pA at ff, 0.026 mV over 12 us.
     - medium
     - Bound VIN while VS is held, and run VIN at both ends.
     - The port table bounds VIN to 0 to 1.1 V while VS is held. A case with VIN at 0 V is not in
       a bench.
   * - T9
     - The kT/C of VS is not in the noise budget.
     - low
     - Add it.
     - Done. The capacitor study counts three samplings, 323 uV rms at 27 C and 353 uV at 85 C
       for these counts (Capacitors, section Band-height table). The noise row is open.
   * - T10
     - No budget for the mismatch of the gain (0.48 % for 6 and 5 units by the model's unit
       mismatch).
     - low
     - Budget it per kit.
     - The study's coefficient gives 0.078 % for Cin over Cr. The 40-sample runs read a largest
       gain error of 0.53 % at ff, of which 0.45 % is the nominal gain.
   * - T11
     - The charge injection is small at 1 pF but grows with the switch, and the note said a
       charge on VS reaches the input one to one.
     - low
     - Run it at both reset levels and every corner after sizing, and correct the wording.
     - Run (Offset budget, section Sample switch). The wording gives the factor, 1.0 with these
       counts.
   * - T12
     - The bench lacks dark, near-dark, saturated, over-range, dead-zone and power-up states, and
       the static bench the new phases.
     - medium
     - Add them.
     - The static bench reads the sample, signal and held states with the column line moved away,
       the dark and full-scale states and the power-up at every corner. Near-dark inputs and VIN
       at 0 V are open, the conversion bench.
   * - R10
     - A sample switch ahead of the input capacitor halves the conversion gain (plan's review).
     - high
     - Input, ramp and hold capacitors of one unit, sized for unity gain at every corner.
     - Fixed. The gain is 0.9981 to 1.0045 at the four corners in the decision bench, and the
       slice gain error row reads it in ``signoff run signoff/column_slice_sky130.toml``.
   * - R12
     - The input-W fault stays out of reach of the offset row (plan's review).
     - medium
     - Predict it by a one-group Monte Carlo at W/4 at all four corners, and list the miss.
     - Run at all four corners (Offset budget, section Faults, ``make offset_groups_quarter_w``,
       2026-12-24). The pmos pair's share at a quarter W predicts 0.44 to 0.48 mV, under the
       limit, but the run with mismatch on every device of the patched slice reads 0.580 to
       0.617 mV and crosses at ss_85c, and ``signoff run --release`` catches the fault there
       (2026-12-24). The miss is no longer listed.

The reviewer found sound the gain formula (derived again by charge and matched by its transient
within 0.02 % with Cg in the held state), that a large Ch holds the gain across the device
corners, that a transmission gate is needed for the range and that its dummy and local chain keep
the charge small, that reading both reset levels at the longest time with SAMPLE early and HOLD
late is the right bench for the drift of G, and that the open switch's leakage is negligible
while VIN stays within 0 to 1.1 V.
