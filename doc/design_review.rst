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
     - Open, the static bench of the slice (slice testbenches).
   * - R3
     - The stage after the auto-zeroed one adds 0.5 to 0.6 mV sigma and up to 10 mV of systematic
       offset on SG13G2.
     - high
     - An offset budget by hand at every corner, stage by stage, and every stage that the gain
       ahead of it does not divide by ten is auto-zeroed or sized for it.
     - Open, the offset budget (slice schematic).
   * - R4
     - The ramp's return reopens the latches, a 512 mV input reads 1024 or a wrapped code, and a
       binary bus caught mid-change latches a mix of two codes.
     - high
     - A decided flag and the end of the ramp close the latches, the count bus is Gray-coded and
       saturates at 1023, and Q is read after the ramp returns.
     - Open, the logic row and the conversion bench.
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
     - Open, the slice schematic and the fault entries.
   * - R7
     - Two 4 x 4 um SKY130 MIMs match to 1.08 % sigma, which is 2.7 mV at 250 mV, through any
       clamp-and-sample divider.
     - high
     - The transfer applies pixel level and ramp in turn to one node where it can, or the
       capacitors are sized from a mismatch budget per kit. The rows are defined on the line
       through the decision levels at 50 and 450 mV.
     - Open, the capacitor study of the cap array and the slice schematic.
   * - R8
     - A 0.42 um switch needs a 0.21 um dummy, which has no model on SKY130, and a 0.225 um dummy
       on SG13G2 is drawn without contacts.
     - medium
     - Switch W starts at twice the least transistor W on a step that keeps W/2 on the grid. On
       SKY130 the least drawn W is 0.42 um for both polarities, because Magic's rule diff/tap.2
       refuses a narrower transistor, so the least switch is 0.84 um and its dummy 0.42 um.
     - The R8 test of the primitive suite, which simulates the least switch of each polarity with
       the kit's models, and the DRC and LVS of switch_ref and switch_p_least in
       ``signoff run signoff/primitives_sky130.toml``. SG13G2 is open (SG13G2 device core).
   * - R9
     - A ring of dummies around a 77 um2 capacitor at the 10 um pitch makes the band about 99 um
       tall, half the slice.
     - medium
     - Dummies sit only at the ends of the band, and a band-height table per kit is made before
       layout.
     - Open, the cap array and its band-height table.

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
     - Not built yet. The rule is in the slice description, and the slice rows are on the open
       list.
   * - 2
     - A ramp window that starts just below each input gives every input the same short hold, so
       the droop spread from leakage at fast transistors and 85 C (about 24 ns) vanishes.
     - A windowed bench keeps the full time from sampling to crossing for each input, and window
       and full ramp are compared at every locked corner and at fast, 85 C.
     - Not built yet. The rule is in the slice description.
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
       ``signoff run signoff/primitives_sky130.toml``. The slice's array is in its description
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
     - Open. A refused pair names pitch_um. The plan's statement that every primitive folds its
       fingers does not hold yet.

The reviewer found sound the least NMOS switch of 0.84 um, which departs from the plan's 0.72 um
because Magic's rule diff/tap.2 refuses a 0.36 um dummy outside standard cells.
