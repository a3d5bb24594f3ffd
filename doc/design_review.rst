Design review
=============

The dampix cell serves four pixels of a switched-capacitor Gaussian diffusion network on IHP
SG13G2 3.3 V devices. Each pixel value is written by CDS onto its state capacitor, diffused through
switched exchange capacitors, and converted by a single-slope comparator that reuses the cell's
cascoded gain stage.

The plan was reviewed three times, by reading and hand calculation, and the sized gain stage
once more, with ngspice. We list what each review found, what the plan does about it and which
test or run covers it. Today the gain bench, the sizing engine with its predictions, the
``dampix check-guard`` layout script, the network model, and the exchange network of
``dampix_cell`` with its kernel and diffusion benches, and its pixels, source follower and CDS
write with the cds and noise benches, and its read and conversion with the comparator and read
benches exist, the last three on the schematic only.
The network model reproduces the figures of the second and third findings (see the network model
note).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 32 12 32 18 6

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - With the C_E plates on ``avss`` the exchange capacitors only load the stage output in the
       CDS write. The gain comes out 53 % high and the dark level follows V_Q.
     - Blocks a row
     - C_P and its four C_E share one plate net. It rests on ``vpl`` and goes to the stage input
       for the write, so the gain is C / C_P,tot.
     - cds bench, gain_error_pct and dark_mv at three levels and three corners
     - Yes, on the schematic (see "Pixel and CDS write")
   * - One cell closed on itself settles to its mean within a few updates, so C_E drawn 30 % large
       reads 0.008 %.
     - Blocks a fault
     - The diffusion bench runs 2x2 cells with mirror edges and a 1.0 V step edge and takes the
       largest error over every cycle end (3.7 % for C_E 30 % large).
     - ce_enlarged fault
     - Yes, on the schematic
   * - Equation 10 was held against the second moment of one update, so a correct engine missed by
       19 % and a log2 patch would have passed.
     - Blocks a fault
     - Equation 10 is held against the one-update weight ratio and equation 11 against the second
       moment of an inner impulse. The measurement never calls the engine's sigma functions.
     - sigma_log fault, log10 and log2 patches
     - Yes
   * - With the plate moving between the stage input and ``avss`` the state node reached 2.1 V to
       2.2 V at full scale, where an HV NMOS with a 3.0 V gate no longer passes.
     - Wrong figure
     - The plate rests on ``vpl``, so the node stays within a few mV of its final value. Every
       switch whose terminal can exceed 1.8 V is a transmission gate.
     - ripple bench at the 90 % level at ss_hot
     - In part: the cds bench writes 90 % at ss_hot through the transmission gate; the ripple
       bench is not built yet
   * - An NMOS photodiode reset stops near 1.9 V at ss_hot and leaves the SF about 0.8 V of swing
       for a 1.0 V span.
     - Wrong figure
     - PMOS hard reset to ``avdd`` and a transmission-gate select. The engine prints the SF swing
       at ss_hot.
     - cds bench, sf_swing_v at ss_hot
     - Yes, on the schematic (see "Pixel and CDS write")
   * - Flipping C_P around the stage moved its plate from ``avss`` to V_Q, and the node and plate
       parasitics took 13.7 mV (3.5 LSB) from the state.
     - Wrong figure
     - The plate rests on ``vpl``, so the flip moves it only by the replica mismatch.
       read_disturb is printed as a stretch row.
     - ripple bench, read_disturb_mv
     - No
   * - The 6 fF to 8 fF of switch terminals and wiring on each state node were left out of C_P,tot,
       so the CDS gain came out 2.5 % to 3.4 % low and alpha moved as much.
     - Blocks a row
     - C_P,tot includes the node parasitic, and the engine draws C_P and C_E smaller by the
       extracted parasitics.
     - the engine's back-annotation run
     - In part: the parasitics are estimated, not extracted
   * - The offset contained 3 mV to 8 mV of ramp lag, and a half-size az dummy was narrower than
       the kit allows.
     - Blocks a row
     - offset_mv is extrapolated to zero slope from two slower ramps, ``cmp`` carries 50 fF in
       every bench, and the az switch is W 0.6 um with a W 0.3 um dummy.
     - spec:comparator_offset_corners
     - Yes, on the schematic (see "Read and conversion"): trip_delay_ns is printed and the offset
       is read at zero slope in the CI run of the commit "Read and conversion through the auto-zeroed stage, with the comparator bench"
   * - The bench mirrors' references on ``avdd`` made the measured current 3.2 uA while the cell
       drew 1.2 uA.
     - Blocks a row
     - The cell's ``avdd`` pin is fed through a 0 V source, with the mirrors upstream on the same
       net.
     - spec:idd_diffusion
     - Yes, on the schematic

Second review
-------------

Every case of the second review held for the plan. Each case is a rule for the part that will
carry it (below) and an item on the pending list until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 36 14 34 16

   * - Case
     - Status
     - Figure
     - Shown by
   * - A rising ramp drives the floating stage input of a bright pixel about 1 V below V_Q, and
       the off NMOS switches on that node leak the auto-zero charge away.
     - Fixed (comparator bench)
     - One off switch passes 28 nA at -0.4 V (119 mV/us on 236 fF). At the stage's own V_Q the
       plate switches of the other three pixels and the az NMOS move a 1.5 V conversion by 18 mV
       (4.7 LSB) at tt and 29 mV (7.5 LSB) at ss_hot. A falling ramp leaves below 0.03 mV. The
       built read keeps the input at 0.231 V or more at every corner, the over-range state
       included, and its level error is 0.053 mV at most.
     - ``run.py switch_leak``; input_low_v and level_error_mv of the comparator bench in
       the CI run of the commit "Read and conversion through the auto-zeroed stage, with the comparator bench"
   * - The stage cannot be a follower and auto-zeroed at once. If C is charged from the floating
       state node, it shares charge with C_P.
     - Fixed (comparator bench)
     - A 1.5 V state and 0.5 V left on C settle near 1.0 V, code 128 instead of full scale. The
       built read never puts C on a node, and a white state reads 256.1 to 257.2 counts and
       comes back within 2.5 mV.
     - Hand calculation; white_count and read_change_mv of the comparator bench in
       the CI run of the commit "Read and conversion through the auto-zeroed stage, with the comparator bench"
   * - The read moves the plate from ``vpl`` to the stage input, so the code contains the cell's
       V_Q minus the replica's. offset_mv as defined subtracts a node voltage that already
       contains it.
     - Fixed (comparator bench)
     - Sigma of stage minus replica is 3.4 mV (0.87 LSB) on shared bias lines and 4.3 mV
       (1.11 LSB) with separate mirrors. Mean plus 3 sigma is 10.3 mV and 14.1 mV against 5 mV.
       With a replica of four copies of the stage on the cell's own bias lines, the built read's
       offset has a mean of -0.30 mV and a sigma of 1.05 mV over 40 samples, -3.46 mV to +2.86 mV
       at 3 sigma.
     - ``run.py vq_mismatch``; spec:comparator_offset in the CI run of the commit "Read and conversion through the auto-zeroed stage, with the comparator bench"
   * - A step between pixel columns leaves vertical neighbours equal, so the diffusion and network
       rows cannot see the vertical C_E.
     - Built (diffusion bench)
     - Vertical C_E 12 % high reads 0.47 % with the planned step and 2.1 % with the step turned.
       Vertical C_E wired back to their own nodes read 0.0 % and 41 %. On the schematic of 2x2
       cells the ce_vertical fault reads 0.26 % to 0.28 % with the column step and 2.26 % to
       2.34 % with the row step, and the diffusion bench prints the larger.
     - ``dampix.network`` on 4x4 pixels, with ``tests/test_network.py`` holding the 0.47 % and
       2.1 %; the ce_vertical fault in the CI run of the commit "Exchange network of dampix_cell
       with its kernel and diffusion benches"
   * - Comparator lag carries a white pixel past count 255, and an 8-bit count wraps it to black.
     - Fixed (comparator bench)
     - A 1.5 V node is code 256 without lag and 258 to 262 with 260 ns to 680 ns of lag, stored as
       2 to 6. The ramp of 272 LSB needs 27.2 us, while the plan allows 25.6 us. With the count
       started at the reference trip, white counts 256.1 to 257.2 and saturates at 255, and it
       trips 3.5 LSB to 5.1 LSB before the ramp of 280 LSB ends.
     - Hand calculation; white_count and white_margin_lsb of the comparator bench in
       the CI run of the commit "Read and conversion through the auto-zeroed stage, with the comparator bench"

Rules for the parts still to be built
-------------------------------------

The third review rewrote the read path, and these rules follow the rewritten plan. They replace
the rules that the second review first gave (a falling ramp, C left at the far end of the span
before a read, a replica with its own mirrors and a ramp of 272 LSB). The third review's table
gives the reasons.

- Conversion: the read moves the state's charge onto the floating stage input through the node
  switches, so the input falls below V_Q by C_F / (C + C_F + C_in) of the state above ``vref``
  and stays above 0.15 V up to the clamp level. The ramp rests during auto-zero, steps 8 LSB down
  and rises 280 LSB. The comparator bench converts states at ``vref`` plus 0.1 V, 0.5 V and
  0.9 V, a white state and one at the clamp level, and level_error_mv shows an error that grows
  with the level.
- Read: the stage is never a follower and a comparator at once, and C never faces a floating
  node. offset_mv and read_disturb_mv are taken from the node voltage with its plate on ``vpl``
  before the read starts.
- Offset: the replica that sets ``vpl`` takes the cells' own bias lines, so the mirrors cancel,
  and the stage input is drawn near 100 um2.
- Network bench: the step is written in both orientations and the larger node error is printed,
  as the diffusion bench does. The bench writes the image, diffuses it and runs an inner impulse,
  and never reads the image back, because four conversions of 28 us a cell would take one to two
  hours a corner. The write-and-read pattern test of the four state capacitors is the comparator
  bench on one cell, with each pixel written to its own level and read in turn.
- Counter: the count starts when a reference conversion of ``vref`` trips and saturates at 0 and
  255. The ramp covers 280 LSB in 28.0 us at 10 MHz, which leaves 16 LSB at its end for the
  comparator lag.

Third review
------------

One reviewer was given the requirements and the plan with its rewritten read path, and worked the
write and read sequences by hand and with a small network model. The read returns a written value
with unity gain whatever C, C_F and V_Q are, and the stage input stays within 0.21 V to 1.19 V for
states in range. Five faults were found, and the plan was changed for each.

.. list-table::
   :header-rows: 1
   :widths: 32 12 32 18 6

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - The offset budget left out the bench's bias mirrors. A Monte Carlo reads 4.3 mV sigma with
       separate mirrors against 3.4 mV on shared lines, so resizing the stage alone leaves 7 mV to
       9 mV at 3 sigma.
     - Blocks a row
     - The replica that sets ``vpl`` takes the cells' own bias lines, and the input is drawn near
       100 um2.
     - spec:comparator_offset, with the replica on the cell's bias lines
     - Yes, on the schematic: offset_mv over 40 samples has a mean of -0.30 mV and a sigma of
       1.05 mV (-3.46 mV to +2.86 mV at 3 sigma), and -0.34 mV to +0.35 mV at the corners, in
       the CI run of the commit "Read and conversion through the auto-zeroed stage, with the comparator bench"
   * - The kernel bench on one cell closed on itself reaches every neighbour twice. An impulse on
       P1 leaves 0.652 on P1 and 0.174 on P2, a ratio of 3.75 instead of 7.5, so a correct engine
       missed equation 10 by 19 % and both log patches failed for the wrong reason.
     - Blocks a fault
     - The kernel bench runs 2x2 cells with mirror edges and writes the impulse on an inner pixel.
     - ``dampix predict`` (sigma_per_update) and the sigma_log and sigma_log2 faults
     - Yes
   * - Nothing kept a written state in range. A saturated photodiode writes the node to 2.3 V to
       2.9 V and takes the stage input to -0.13 V (ss_hot) and -0.40 V (ff_cold) in the read,
       where the off switches leak.
     - Wrong figure
     - An anti-blooming clamp on each photodiode holds the node at or below ``vref`` + 1.2 V.
     - An over-range pixel in the cds and comparator benches
     - Yes in the cds bench, on the schematic. The goals on overrange_node (twice full scale) and
       brightest_node (20 full scales) hold the node at or below 1.7 V at every corner, in the
       CI run of the commit "Pixel, source follower and CDS write, with the cds and noise
       benches" (see "Pixel and CDS write" below). In the comparator bench a state at
       ``vref`` + 1.2 V never trips, reads back within 0.9 mV and takes the input no lower than
       0.231 V (ss_hot), in the CI run of the commit "Read and conversion through the auto-zeroed stage, with the comparator bench".
   * - The comparator lag overran the end of the ramp. The input sees 0.46 of the ramp, so the
       run-on is 8.8 LSB at tt and up to about 11 LSB, past a ramp with 8 LSB of end margin.
     - Wrong figure
     - 16 LSB of end margin, a ramp of 280 LSB in 28.0 us.
     - white_margin_lsb of the comparator bench at every corner
     - Yes, on the schematic: 4.46 LSB (tt), 5.07 LSB (ss_hot) and 3.49 LSB (ff_cold), with a lag
       of 1097 ns to 1131 ns (11 LSB to 11.3 LSB), in the CI run of the commit "Read and conversion through the auto-zeroed stage, with the comparator bench"
   * - Each read moved the state by several times 0.1 LSB. The restore puts the auto-zero residual
       (0.6 mV to 1.6 mV) on C_F, and the node switch adds 1.3 mV to 2.0 mV at low levels, where
       only its NMOS half conducts.
     - Blocks a stretch row
     - Dummies on the node side of the node switch and the az switch, an auto-zero residual below
       0.4 mV, and six reads in a row in the ripple bench.
     - read_disturb_mv and read_disturb_six_mv of the ripple bench
     - No. The dummies are in the cell's schematic, but the comparator bench reads 1.1 mV to
       2.5 mV a read (read_change_mv, see "Read and conversion"), and the pending list holds the
       case. The ripple bench is not built yet.

The kernel bench now runs 2x2 cells with mirror edges and an impulse on pixel (1, 1), which two
neighbours reach through block A and two through block B. In the CI run of the commit "Exchange
network of dampix_cell with its kernel and diffusion benches" it read a weight ratio of 7.421 at
tt, 7.421 at ss_hot and 7.398 at ff_cold, which the drawn capacitors and the device terminals give
by hand as (153.11 + 3.71) / (20.73 + 0.40) = 7.42 (the wiring of the estimate is not in the
schematic). Sigma from the ratio was 0.4995 to 0.4999 against 0.4981 predicted. The sigma_log
patch moved the prediction to 0.7559 (+51 %) and sigma_log2 to 0.4147 (-17 %), and
``dampix predict`` failed on both at every corner.

Sized gain stage
----------------

The sizing engine replaced the hand-sized stage (input W 4 um L 4 um, PMOS source W 1 um L 2 um)
with an input of W 9.72 um L 9.36 um and a source of W 4 um L 10 um, for a sigma of V_Q of
0.8 mV. It also brought a Monte Carlo scheme for that sigma: two auto-zeroed stages on one set of
bias mirrors, with the sigma of their difference over the root of 2. A reviewer with no part in
either change was given the requirements, the plan and the sized design, and worked the read path,
the replica and the new scheme at every corner with ngspice and by hand.

.. list-table::
   :header-rows: 1
   :widths: 36 14 34 16

   * - Case
     - Status
     - Figure
     - Shown by
   * - A replica drawn as single devices four times as wide as the stage's does not sit at the
       stage's V_Q, because the kit's current per width changes with width. The pair scheme cannot
       see this by construction.
     - Fails the offset row if built so
     - With no mismatch the stage sits 3.19 mV (tt), 3.05 mV (ss_hot) and 3.46 mV (ff_cold) from
       the wide replica and less than 0.01 uV from four copies of its own devices (m=4). Under
       mismatch at tt the wide replica gives a mean of 3.15 mV and a mean plus 3 sigma of
       5.69 mV, against 5 mV.
     - ``run.py replica_drawing`` and ``run.py replica_mismatch``
   * - The pair scheme must measure what the offset budget needs, which is the stage minus a
       four-times replica on shared bias lines.
     - Holds
     - Seeds 1 to 40 at tt: the pair gives 0.834 mV for one stage, 0.932 mV once scaled by the
       root of 1.25, and stage minus a replica of four copies reads 0.997 mV with a mean of
       -0.11 mV and a mean plus 3 sigma of 3.10 mV. The reviewer's run of seeds 1 to 400 gave
       0.829 mV, 0.927 mV and 0.952 mV. The mirrors move one stage by 0.29 mV but cancel to
       0.011 mV between stage and replica.
     - ``run.py replica_mismatch``, and the reviewer's 400-seed deck
   * - The larger input loads the read. The input falls less for a state, and the comparator sees
       less of the ramp, so it runs on longer after the crossing.
     - Holds
     - Input capacitance at V_Q is 243 fF to 273 fF from 100 kHz to 1 MHz (47 fF for the hand
       stage). A white state takes the input 0.37 V below V_Q and the clamp level to 0.24 V at
       the lowest (ff_cold); the hand stage reached 0.13 V there, below the 0.15 V floor. The ramp
       reaches the input with a factor of 0.32 to 0.33, and the run-on after the crossing is
       9.2 LSB to 10.5 LSB, against 16 LSB of end margin.
     - The reviewer's .ac and read transients with ideal C, C_F and switches
   * - The trip sits early by a fixed amount, because at the crossing the output is still near a
       rail and the input's drain is not where auto-zero left it.
     - Holds
     - 0.15 LSB to 0.22 LSB (0.6 mV to 0.86 mV) early at every level and corner, 0.03 LSB for the
       hand stage. The reference trip cancels it in the codes, and offset_mv will carry it.
     - The reviewer's read transients
   * - The noise budget leaves out the auto-zero sample, which the larger input makes larger.
     - Measured: the noise bench reads 439 uV (tt), 499.8 uV (ss_hot) and 383 uV (ff_cold), with the
       auto-zero sample the larger of the two (see the note "Pixel, source follower and CDS
       write")
     - kT/C on C_F (235 uV), the write sample (about 300 uV) and the auto-zero sample (about
       225 uV) add to about 440 uV, under the 500 uV stretch row but above the plan's 360 uV.
       The write loop's output noise from 100 kHz to 10 GHz is 296 uV at tt and 324 uV at
       ss_hot, no worse than the hand stage.
     - The reviewer's .noise run and hand calculation

The same reviewer found the rest of the resized stage sound at its worst corner: 77.8 dB of gain
with the output at 0.5 V at ss_hot, a write loop with 82 degrees of phase margin and a unity-gain
frequency of 2.3 MHz to 2.9 MHz (about 0.55 us for a write, calculated), and auto-zero settling to
0.1 mV within 0.42 us at ss_hot. The reviewer's decks other than the two committed cases were
not kept in the repository.

Rules for the read and conversion
---------------------------------

- The replica that sets ``vpl`` is drawn as four copies of the stage's own devices (m=4, or
  fingers of the stage's width), never as single devices four times as wide. The comparator
  bench draws it so.
- The plan's input fall in the read becomes 0.37 V for a white state and 0.45 V at the clamp
  level, from the transient (the input device turns off as the input falls, so the effective
  input capacitance over the fall is about 165 fF, not 256 fF). The comparator sees 0.32 to 0.33
  of the ramp.
- The ripple bench shows the trip shift on the ramp scale, which is 1 / 0.33 times the shift at
  the stage input, so the plan's 1 mV at the input becomes about 3.1 mV against 3.9 mV.
- The auto-zero window is at least 0.5 us.

Pixel and CDS write
-------------------

The pixel, the source follower and the CDS write were built to the plan, with details that the
plan leaves open: a lone PMOS reset on an active-low line, a replica for the clamp line, the
write's timing and a cds bench that writes each pixel in the dark and under light. A reviewer with
no part in them was given the requirements, the plan and the note "Pixel, source follower and CDS
write", and worked the write at every corner with ngspice, on the cds bench with its timing,
levels and stimuli changed (56 runs). A second reviewer, also new to the design, checked the fixes
the same way (34 runs) and found two more faults. The runs were kept outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 32 12 32 18 6

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - A write remembered the one before. Auto-zero had not settled at t0, 400 ns after the start
       of the write, from the SF's jump back to its reset level. A 10 % pixel written after a
       90 % or an over-range one read -7.7 % to -9.0 % at ss_hot. The bench wrote its levels in
       rising order and missed it.
     - Blocks a row
     - t0 lies 900 ns after the start of the write. The bench writes the 10 % pixel right after
       the over-range one. The second reviewer found at most 0.04 mV of memory after 90 %, twice
       and 20 times full scale at every corner.
     - The goal on spec:after_overrange_gain_error, pixel 3 of the pixel bench (until the lean
       benches, pixel 3 of the cds bench under spec:cds_gain_error)
     - Yes, on the schematic
   * - The clamp line did not follow the corner. The replica held its source at a drop computed
       at tt, so at ss_hot the clamp sat 57 mV above white and took 3.2 % of a white pixel's
       signal with the light on until t1. The gain row, taken against the SF drop, cannot see it.
     - Wrong figure
     - An amplifier holds the replica's source where a replica SF sits clamp_v over the CDS gain
       below one with its gate on the supply. The second reviewer measured 0.17 %, 0.52 % and
       0.02 % taken at white (tt, ss_hot, ff_cold), 1.5 % with every offset stacked at ss_hot.
     - The second review's runs with the clamp on and off
     - Yes, in the bench's periphery
   * - The node of an over-range pixel passed ``vref`` + 1.2 V at 10 to 15 times the replica's
       current, because the W 0.3 um clamp left weak inversion (1.85 V to 1.90 V at 100 times).
     - Wrong figure
     - The specification states the brightest light the clamp must hold (``pixel.brightest``, 20
       full scales over ``pixel.exposure_us``). The engine sizes the clamp for its rise to that
       light and its mismatch within 80 % of the room, which gives W 10 um, and draws the replica
       SFs as 16 copies. The bench writes a pixel at the brightest light.
     - Goals on overrange_node and brightest_node, 1.5 V to 1.7 V at every corner
     - Yes, on the schematic
   * - A bright scene pulled the clamp line down through the gates of an array's clamps, which
       the replica's 0.1 uA could not restore. Among 256 lit pixels an over-range node reached
       2.0 V, and a pixel at 90 % moved by 7.5 mV.
     - Blocks a stretch row
     - The periphery buffers the replica's gate onto ``vab``. The bench's buffer is ideal, and the
       drive of a real one is the periphery's to size.
     - No bench case: with an ideal buffer an array load on ``vab`` changes nothing
     - In the bench's periphery
   * - A bright light that was on while the reset opened read as dark. With the reset released
       700 ns before t0, twice full scale wrote 76 mV at tt and 20 full scales 3 mV.
     - Wrong figure
     - The reset is released 30 ns before t0. The over-range pixel is lit from the start of each
       write, and its nodes must stay at or above ``vref`` + 1.0 V.
     - Goals on overrange_node and brightest_node (at least 1.5 V)
     - Yes, on the schematic
   * - The bench's light fell short of the span, because the full-scale charge left out the
       devices on the photodiode's node. The 90 % pixel wrote 0.81 V at tt.
     - Minor
     - The full-scale charge counts the devices on the node from an AC run.
     - full_scale_fc in ``dampix predict`` (10 %)
     - Yes
   * - The cds rows' figures were stated without their light window, ending 400 ns before t1.
       Lit until t1, the 1.5 us write fails the row.
     - Wrong figure
     - The rows name the window, the note the 3.6 us exposure.
     - None
     - Yes

Both reviewers found these sound: the stage's gain at ss_hot over the output range of the write
(at least 85.4 dB from 1.0 V to 1.7 V, so no compression), the SF swing at 100 times full scale
(a drop of 1.41 V inside 1.70 V), the clamp's leak into a pixel at 90 % (0.05 % at most), the
shared reset line, a pixel on its clamp beside the selected one (2 uV), and the reset feedthrough
(the photodiode 18 mV above ``avdd`` at most, with its junctions off). They also noted that the
kit's ``dantenna`` model leaks 0.5 nA at 3.3 V from its soft-breakdown fit, which sets the dark
level of the bench, and that a real exposure ending at t1 loses the stage's lag of about 70 ns,
so the note asks for at least 3.6 us.

Read and conversion
-------------------

The read was built to the plan on the switches that the write already has, with a comparator bench
that the plan leaves open in its details: states written by the cell's own CDS write from the ramp
line, a reference conversion that starts the count, windows for the slow ramps and a kickback
figure. One reviewer with no part in it was given the requirements, the plan and the bench's scheme,
and worked the read at every corner with ngspice (15 valid runs, 5 ns step). The first runs of the
bench showed that a dark state never trips, and the project changed the plan's ramp to hold its
step for 2 us before it rises. A second reviewer, also new to the design, was given that change and
worked it at every corner (35 runs). The runs were kept outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 32 12 32 18 6

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - The reference conversion of ``vref`` and every dark state never tripped. The 8 LSB step
       puts the input only about 10 mV below V_Q, and the output climbs from V_Q to 1.45 V (tt),
       1.26 V (ss_hot) and 1.73 V (ff_cold) before the ramp brings the input back. None passes half
       the supply, so the count could not start. A state 2 LSB above ``vref`` tripped 4.8 LSB early.
     - Blocks a row
     - The ramp holds its 8 LSB step for 2 us before it rises 280 LSB. The output reaches its rail
       within 1.5 us at every corner. The second reviewer found codes within 0.005 LSB of the
       states from dark to 4 LSB and 1.5 us as the least hold with margin.
     - The reference conversion of the comparator bench at every corner
     - Yes, on the schematic
   * - A state more than about 6 LSB below ``vref`` still gives no edge and would count to 255.
       At ss_hot a state 6.66 LSB below peaks at 1.06 V.
     - Minor
     - The register samples ``cmp`` at the end of the hold and codes a low output as 0. This is the
       bottom tier's, which is not built.
     - The second reviewer's runs
     - No
   * - Windowed ramps hid a leak on the input from the gain and level figures, because the input
       spends the same time below V_Q at every level. A 100 GOhm path from the input to ``cmp`` at
       ss_hot moved the offset by 0.9 mV and the gain and level figures by less than 0.01.
     - Wrong figure
     - Conversions at the conversion slope run the whole ramp, and read_gain_error_pct and
       level_error_mv come from them. The same leak now reads -0.331 % against -0.082 %.
     - The bench's own run with the leak planted (see "Read and conversion of dampix_cell")
     - Yes
   * - The first kickback figure (the input's step from 90 % to 10 % of the output's fall, less
       the ramp's share) was a small difference of two large terms at the conversion slope, and read
       -0.25 mV windowed against -0.62 mV over a whole ramp for one state.
     - Wrong figure
     - kickback_mv comes from a read of its own, whose slow ramp stops 5 LSB past the trip and
       holds for 10 us while the output falls to the bottom of its swing. Most of the kick comes
       there, as the cascode leaves saturation: -1.15 mV to -1.69 mV over the corners.
     - kickback_mv of the comparator bench
     - Yes
   * - A trip that falls past a window or inside the jump to it was read as a figure.
     - Blocks a row
     - Every window reaches 8 LSB past the expected lag. A trip outside its rising ramp is read
       at the ramp's start or end and counted in read_misses, which a goal holds at 0.
     - The measurement's tests and the read_misses goal
     - Yes
   * - The over-range read's restore pulls ``cmp`` through half the supply about 20 ns after the
       ramp is back at rest.
     - Minor
     - The no-trip check ends at the ramp's top.
     - overrange figures of the comparator bench
     - Yes
   * - The budgets' b and lag were low. The 8 LSB step moves the input 9.2 mV to 10.4 mV, so b is
       0.29 to 0.34, not 0.40 to 0.46, and the lag is 10.9 LSB to 11.4 LSB, which leaves 3.4 LSB
       to 5.1 LSB of the ramp after white.
     - Wrong figure
     - None needed; the margin stays positive. The figures are stated here and in the note.
     - white_margin_lsb and trip_delay_ns
     - Yes
   * - Each read moves its state by 1.1 mV (ss_hot) to 2.5 mV (ff_cold), against the plan's 0.4 mV.
       At ff_cold one read passes the 1.95 mV stretch limit of read_disturb.
     - Blocks a stretch row
     - Not fixed. The auto-zero residual on the input (0.4 mV to 0.6 mV) lands on C_F about three
       times larger. The case stands on the pending list.
     - read_change_mv of the comparator bench
     - No

Both reviewers found these sound: the input's range (0.23 V to 1.0 V over every read at every
corner), the over-range state (no trip, ``cmp`` at 2.87 V or more through its ramp), the square-root
law of the lag (ratios of 2.02 to 2.10 between the slopes, against 2), the write from the ramp line
(nodes 0.3 mV to 2.6 mV from their levels), the pattern test (no node moved by more than 0.12 mV by
the other pixels' writes and reads), 700 ns of auto-zero (the input flat within 1 uV from 300 ns at
ss_hot) and 1.2 us of restore (0.01 mV at ss_hot). With the auto-zero switch removed, the writes
land 100 mV to 900 mV off and the conversions miss their ramps. The measurement then reads each
missed conversion at the end of its ramp, so the fault gives offsets of -6.2 mV (tt), +42.0 mV
(ss_hot) and -26.0 mV (ff_cold) in the bench's own runs instead of no figure. In sign-off's run the
faulted cell's simulation stopped at ff_cold, so the fault stayed open until the bench was changed
(see "A cell without auto-zero" below). Figures of the built bench
are in the note "Read and conversion of dampix_cell" and in the CI run of the commit "Read and conversion through the auto-zeroed stage, with the comparator bench".

A cell without auto-zero
------------------------

The landed work was measured once more on a clean clone, and one finding concerns the read
(the plan's design review, measured at the review after the pixel and the read, finding 2). The
fix changed the comparator bench, so one reviewer with no part in it was given the requirements,
the plan and the change, and worked it at every corner with ngspice (9 runs of ``signoff sim`` at
one corner and 11 decks of its own, no Monte Carlo samples). The runs were kept outside the
repository.

.. list-table::
   :header-rows: 1
   :widths: 32 12 32 18 6

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - With the auto-zero switch removed (the autozero_removed fault), sign-off's comparator run at
       ff_cold stopped on a time step too small at ``vbp``, so comparator_offset_corners had no
       figure there and the fault was not counted as caught. The input has no DC path, and the
       operating point at ff_cold ended with every node NaN in 10 of 40 mismatch samples. Transients
       stopped while a fast rise of the ramp (2.3 V/us to a window, 2.5 V/us back to rest after a
       0.5 V write) carried the floating input through the trip.
     - Blocks a fault
     - The transient starts with the stage input at the specified auto-zero level (0.70 V), and
       outside its measured rises the ramp rises at 0.25 V/us at most. Both apply to the intact
       cell, which is auto-zeroed at the start and trips only on the measured rises. The reviewer
       worked the first form of the change, with rises of 0.5 V/us.
     - sign-off's faults check (-322.8 mV to -351.0 mV over the corners in the clean-clone CI run
       of the commit "autozero_removed leaves the pending list: the faulted cell's comparator runs
       finish at every corner"), and the runs in the note "Read and conversion of dampix_cell"
     - Yes, on the schematic
   * - The recorded run of the bench at tt was taken with the old schedule, so three measurement
       tests read it as 5 misses and an offset of -27.5 mV.
     - Blocks CI
     - The case was recorded again from the changed bench at tt.
     - ``tests/test_comparator.py``
     - Yes
   * - The deck said that the intact cell leaves the initial level in a few nanoseconds. Its input
       settles with a time constant of 50 ns to 60 ns and comes within 1 uV of its own level
       0.42 us to 0.44 us after the start at ss_hot and ff_cold.
     - Minor
     - The deck's comment gives the settling time. The level at 600 ns is the same as without the
       initial condition within 0.13 uV, 100 ns before auto-zero opens.
     - The reviewer's runs with a 2 ns step
     - Yes
   * - The faulted runs given with the change used ``signoff sim --schematic``, which simulates the
       schematic gain stage, while sign-off's fault run takes the extracted ``dampix_gain``, because
       that cell has a layout. The old deck's ff_cold corner run stopped at 178.847 us only with the
       extracted stage.
     - Wrong figure
     - The changed bench was run with the extracted stage too. At 0.5 V/us one of 40 faulted
       samples at ff_cold still stopped inside a jump, so the rises were slowed to 0.25 V/us, where
       every faulted run finishes at the corners and in 40 samples at tt and at ff_cold.
     - The runs in the note "Read and conversion of dampix_cell"
     - Yes
   * - The initial condition would hide an operating point of the intact cell that fails to
       converge. Without it the operating point converges at every corner.
     - Minor
     - None in the bench. The auto-zero level itself is held by ``dampix predict``'s operating
       point run, which has no initial condition.
     - ``dampix predict`` (trip_v, 30 mV)
     - Yes
   * - The ramp's falling moves are still fast: the write's fall (300 ns for up to 1.2 V), the
       read's return to rest (200 ns) and the 10 ns step.
     - Minor
     - None needed. No faulted run stopped on one, in the reviewer's six runs or in the faulted
       runs of the note.
     - The same runs
     - Yes

The reviewer found these sound. The intact cell's figures moved by less than the 40 ns step's own
spread, except the white margin (up to 0.041 LSB), and input_low_v, input_high_v and read_misses did
not move. The windowed trips of pixels 3 and 4 read 0.034 mV to 0.057 mV lower at every corner,
because after the longer jump the output starts its window 30 mV to 68 mV lower. The shift is the
same at ff_cold as at ss_hot, so it is no leak. At every window start ``cmp`` was at least 1.24 V
above half the supply, so no intact conversion trips during a jump. At ss_hot the input drifts by at
most 0.09 uV/ns at the windowed levels, so the longest added float (1.64 us) bounds the drift below
0.15 mV at the input, and the measured shift is smaller. At 0.25 V/us the longest added float is
3.68 us and the same bound 0.33 mV, while the offset moved by at most 0.024 mV (ss_hot, in the runs
of the note). The faulted cell fails its row by 64 to 74 times the limit at every corner, and still
does with the input started at 0.69 V (-367.7 mV at ff_cold), so the figure depends on the initial
charge but the verdict does not. The fault keeps its meaning, because nothing else gives the input a
DC path.

Runs
----

The decks are in ``tests/cases/review/``. The cases of the second review run on the hand-sized
stage (input NMOS W 4 um L 4 um, 1 uA, ``tests/cases/hand_sizing.json``) and the replica cases on
the sized stage (``tests/cases/sized_stage.json``), each with its own bias mirrors, in ngspice 45
with one thread. The runner gives each run its own folder and takes the corners from
the locked limits::

   .venv/bin/python tests/cases/review/run.py --runs RUNS

Off switch (``switch_leak.sp``)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The DC figures are for one ``sg13_hv_nmos`` of W 0.3 um and L 0.45 um with gate and bulk at 0 V,
one terminal at -0.4 V and the other at 0.6 V (the plate switch) or at ``avdd`` (the NMOS half of
the az switch). The junction figure is the bulk current, which is the forward current of the
terminal at -0.4 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_Q (V)
     - Plate switch (nA)
     - On 236 fF (mV/us)
     - Junction (pA)
     - az NMOS (nA)
   * - tt, 27 C
     - 0.713
     - 28.2
     - 119
     - 0.19
     - 107
   * - ss_hot, 85 C
     - 0.715
     - 33.0
     - 140
     - 31.4
     - 86.9
   * - ff_cold, -40 C
     - 0.709
     - 20.7
     - 87.6
     - 0.06
     - 162

The transient auto-zeroes a floating input on 236 fF, steps C from the state voltage to the ramp
start and reads the input when the ideal input is back at V_Q. The error is in mV at the stage
input and equals the error of the trip in ramp voltage. The switches' own capacitance divides the
step and the ramp alike, so it leaves no error at the trip.

.. list-table::
   :header-rows: 1

   * - Corner
     - One switch, V_Q 0.6 V
     - One switch, own V_Q
     - Four switches, own V_Q
     - Falling ramp, four switches
   * - tt
     - 63.9 mV (16.4 LSB)
     - 4.0 mV (1.0 LSB)
     - 18.3 mV (4.7 LSB)
     - 0.00 mV
   * - ss_hot
     - 75.9 mV (19.4 LSB)
     - 8.2 mV (2.1 LSB)
     - 29.4 mV (7.5 LSB)
     - -0.02 mV
   * - ff_cold
     - 49.9 mV (12.8 LSB)
     - 1.3 mV (0.3 LSB)
     - 9.6 mV (2.5 LSB)
     - 0.00 mV

The rows use a 1.5 V state on the planned rising ramp, except the last. A 1.0 V state starts its
input only 0.53 V below V_Q and shows no leak. At tt the leak falls by a decade for every 65 mV
that the input rises, so the error builds up in the first two microseconds of the ramp, not over
the 26 us to the trip.

Auto-zero level (``vq_mismatch.sp``)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each sample is the DC level of four stages with input tied to output, at tt with the kit's
mismatch section (``mos_tt_mismatch``). The kit enables mismatch through the instance parameter
mm_ok, which is 1 by default, and draws agauss values for threshold, mobility, width and length
when the netlist is read. The deck therefore reads the netlist again with ``mc_source`` after
``setseed`` for every sample, with seeds 1 to 40. Two stages share one set of bias mirrors, and
two have mirrors of their own, as a cell column and a periphery replica would. The ideal 1 uA
references carry no mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Shared bias
     - Own mirrors
   * - Mean V_Q
     - 712.4 mV
     - 712.1 mV
   * - Sigma of V_Q, one stage
     - 3.13 mV (0.80 LSB)
     - 3.15 mV (0.81 LSB)
   * - Sigma of stage minus replica
     - 3.38 mV (0.87 LSB)
     - 4.33 mV (1.11 LSB)
   * - Mean plus 3 sigma of stage minus replica
     - 10.3 mV
     - 14.1 mV

A run with ``mm_ok=0`` added to all but one device of the stage netlist gives 1.87 mV per stage
for the input NMOS and 1.68 mV for the PMOS source, the cascodes adding little. The shared mirrors move both stages together, which is why the
difference on shared lines is smaller than the square root of two times one stage.

Lean read benches
-----------------

The plan's design review measured the landed CI run on a clean clone after the pixel and the read
(its findings 1 and 4), and its fifth round found that the CI budget would not close on the
extracted cell (its finding 5). The fix split the comparator bench and changed its zero-slope
rule, so one reviewer with no part in it was given the requirements, the plan and the change, and
worked it at ss_hot and ff_cold with ngspice: slow-ramp runs at both corners at two time steps, the
comparator deck at both corners and at three time steps at ff_cold, the faulted cell at every
corner, and 150 Monte Carlo samples of the replica. The reviewer's findings led to a second form of
the rule, which a second reviewer worked in the same way. The runs were kept outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 32 12 32 18 6

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - The Monte Carlo rows ran whole pattern benches. Sign-off's spec check ran 135 decks of
       4254 processor-seconds, 1551 of them in 43 comparator runs of 36 s, although the offset rows
       read only offset_mv. The CI took 61.6 minutes on 2 cores before the ripple bench, the 4x4
       network and the extracted cell (the plan's review after the pixel and the read, finding 1).
     - Blocks CI
     - The comparator bench holds only the offset's reads: the three levels written and read in
       eight windows, 164.7 us of simulated time against 381.7 us. The write-and-read pattern moved
       to the read bench, which runs at the three corners only. CI prints each step's processor
       time beside its wall time.
     - The comparator bench against its whole bench (``tests/test_comparator.py``), and the
       processor-seconds in the note "Read and conversion of dampix_cell"
     - Yes for the comparator and read benches; the cds bench's split is still to come
   * - The zero-slope rule 2 E(s/16) - E(s/4) assumes a lag that grows with the square root of the
       slope. A second simulation at tt found s^0.517 and the rule 0.45 mV low (the plan's review
       after the pixel and the read, finding 4).
     - Wrong figure
     - The exponent of the lag comes from the middle level's reads at s/4, s/16 and s/64, and every
       level's zero-slope error from its reads at s/4 and s/16 with that exponent.
     - Slow-ramp runs at every corner: the rule lies -0.083 mV (tt), +0.061 mV (ss_hot) and
       -0.084 mV (ff_cold) from a fit over s/8 to s/256 (``tests/test_comparator.py``)
     - Yes, on the schematic
   * - Lean benches at 60 % of the spec check plus a ripple bench already pass the spec step's 3000
       processor-seconds on the schematic, and with the extracted cell and the 4x4 network the spec
       step reads 35 to 41 minutes on 2 cores (the plan's fifth round, finding 5).
     - Blocks CI
     - Each bench has an allowance on the extracted cell. The four replica stages that set ``vpl``
       became one stage whose transistors are drawn with m=4, which the kit's mismatch model treats
       as four copies. The comparator bench runs 43 times at 20.2 s a run on the schematic, above
       its 10.7 s, because its eleven operations' switching events take about half its time points.
       The read bench runs 3 times at 19.9 s, above the 13 s a run of the 200 s that it shares.
     - The processor-seconds in the note "Read and conversion of dampix_cell"
     - In part; both benches stay above their allowances, and the cds and diffusion benches are
       still to be made lean
   * - With the first form of the rule (the exponent from s, s/4 and s/16, pooled over the three
       levels), the rule read -0.157 mV at ss_hot against -0.776 mV from a fit over s/16 to s/1024
       of a slow-ramp run, and the reference itself moved by 0.6 mV (ss_hot) and 0.7 mV (ff_cold)
       with the fit's range. At both corners the exponent between neighbouring slopes falls to
       about 0.44 at s/128 and to 0.26 to 0.31 at s/256, where a drift of the floating input bends
       the points. At 20 ns the slow runs agree with 40 ns within 0.02 mV.
     - Wrong figure
     - The exponent comes from the slower slopes s/4, s/16 and s/64 of the middle level. The
       reference is a fit over s/8 to s/256, where the drift stays small, and slow-ramp runs at the
       three corners are recorded and held in the tests. Against that reference the first form
       missed ss_hot by 0.34 mV and ff_cold by 0.27 mV.
     - ``tests/test_comparator.py``, the recorded slow-ramp runs
     - Yes
   * - At ff_cold and a relative tolerance of 1e-4, the offset read 0.676 mV (10 ns), 0.703 mV
       (20 ns) and 0.660 mV (40 ns) with the first form. At 20 ns the 0.9 V level alone moves by
       0.13 mV to 0.15 mV.
     - Minor
     - The note states the spread at ff_cold as well as at tt. With the second form the 10 ns and
       40 ns runs agree within 0.01 mV and 20 ns reads 0.05 mV above them.
     - The runs of ``doc/read_studies.py steps`` in the note
     - Yes
   * - Both benches stay above their allowances (comparator 17.8 s against 10.7 s a run, read
       28.9 s against 13 s), and the change did not say so. The cost of the tighter tolerance was
       not measured.
     - Minor
     - The note gives both benches' processor-seconds per sign-off, and the tolerance's cost (about
       30 % a run). At 1e-3 the offset read 0.2 mV low at ff_cold, so the tolerance stays.
     - The note "Read and conversion of dampix_cell"
     - Yes
   * - With the second form, the comparator deck took 26.9 s at ff_cold and 23.6 s at ss_hot on a
       shared machine, more than twice its 10.7 s, and the s/64 read alone is a third of its
       simulated time. The revision stated no processor-seconds.
     - Blocks CI
     - The note gives the measured figures. A lone run takes 20.2 s at tt against 36.0 s for the
       earlier bench. An exponent fixed per corner would drop the s/64 read, but the Monte Carlo
       samples would then share tt's exponent, which moves by 0.006 (about 0.2 mV) between the corners.
       An 80 ns step would save a sixth of the time, but the cell without auto-zero then stopped
       on a time step too small at tt.
     - The note "Read and conversion of dampix_cell"
     - In part; the bench stays above its allowance
   * - The reference is one of several fair fits. Every power fit that ends by s/256 lies within
       0.15 mV of the rule, but their zero-slope errors spread by 0.15 mV, and a fit with a drift
       term reads the rule 0.16 mV to 0.25 mV low at ff_cold.
     - Wrong figure of at most 0.25 mV
     - The note gives the band of fits and the drift fit beside the chosen reference.
     - The note "Read and conversion of dampix_cell"
     - Yes
   * - The middle level's read at the conversion slope was said to check the fit, but nothing
       bounds it. It reads +0.014 mV (tt), +0.249 mV (ss_hot) and -0.264 mV (ff_cold), and a 0.2 mV
       error of the zero-slope error moves it by only about 0.21 mV.
     - Minor
     - The claim was dropped. The read gives the trip delay, and conversion_check_mv is printed
       without a limit. The slow-ramp runs hold the rule.
     - ``tests/test_comparator.py``
     - Yes
   * - No bench instantiates ``dampix_gain`` any more, so sign-off's rows of ``dampix_cell`` run a
       wholly schematic cell, while the note still said that the stage was the extracted one. The
       cause is still there: sign-off's cell file defines ``dampix_gain`` twice, once extracted and
       once inside the schematic of ``dampix_cell``, and ngspice then refuses an instance parameter
       such as m=4 on it ("Mismatch: 0 formal but 1 actual params"), which is why the replica is
       drawn with flat transistors.
     - Minor while the cell has no layout
     - The note says which stage each run used. Once the cell is laid out, sign-off extracts all
       of it and the question goes away.
     - The note "Read and conversion of dampix_cell"
     - Yes
   * - The deck's description, the module's first line, a comment of the configuration and a test
       name still described three slopes at every level.
     - Minor
     - Reworded.
     - Review of the files
     - Yes

The reviewers found these sound. Every trip of the second form falls inside its window at
ff_cold with an offset of 5 mV either way and the state's rise of 2.30 mV to 2.36 mV a read: the
tightest read (the middle level at s/16) keeps 1.19 LSB, the others at least 1.36 LSB, and the low
side at least 3.87 LSB. One stage with m=4 scatters as four copies do (sigma of V_Q 0.456 mV against
0.435 mV over 150 samples, 0.850 mV for one copy), and the kit's width and length terms, which m
does not divide, add at most about 0.07 mV. The parts moved to the read bench carry no mismatch into
the offset, because each trip error is referred to its own read's node voltage. The three levels
share the lag within 0.004 mV at ff_cold, so one level can set the exponent. The comparator bench's
own zero-slope error of the middle level lies 0.087 mV below the reference at ff_cold and 0.069 mV
above it at ss_hot. The cell without auto-zero reads -280.8 mV (tt), -295.5 mV (ss_hot) and
-240.7 mV (ff_cold) with every read missing its window and the exponent held at 0.4, so it still
fails comparator_offset_corners at every corner.


Lean write and diffusion benches
--------------------------------

The plan's fifth round found that a lean cds bench would drop the only write that catches a write
remembering the one before (its finding 3), and that the CI budget would not close on the extracted
cell (its finding 5). The change split the cds bench into the cds bench, which writes only the
pixels that its rows read, and a pixel bench at the three corners, and made the diffusion bench
lean. One reviewer with no part in it was given the requirements, the plan and the change, and
worked it with ngspice: t0 moved to 400 ns and 500 ns at the three corners, the lean decks against
the whole decks at ss_hot and ff_cold, the deck settings against tighter ones at the three corners
and in four mismatch samples, and the faults ce_enlarged and ce_vertical on the lean diffusion
bench. The runs were kept outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 32 12 32 18 6

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - A cds bench that writes only the pixels of its rows drops the dim pixel written right after
       a saturated one, the only write that catches a write remembering the one before (-7.7 % at
       ss_hot with t0 at 400 ns; the plan's fifth round, finding 3).
     - Blocks cds_gain_error
     - The pixel bench writes the dim pixel 3 right after the over-range pixel 2 and prints its
       gain error, which a stretch row and its goal hold within 2 % at the three corners. With t0
       at 400 ns the pixel bench read -8.33 % at ss_hot. With t0 at 500 ns it read -2.74 % at
       ss_hot, while the lean cds bench read -1.65 %, -0.43 % and +0.12 % at the three corners and
       would have passed.
     - The goal on spec:after_overrange_gain_error, and the pixel bench against the whole deck
       (``tests/test_cds.py``)
     - Yes, on the schematic
   * - The moved t0 now fails a goal, not the binding cds_gain_error row. Sign-off still fails,
       because goals gate, but no planted fault shows it.
     - Minor
     - A fault that moves t0 would hold it in sign-off's faults check. It is not planted in this
       change, which the closing note says.
     - The reviewer's runs above
     - No
   * - Lean benches at 60 % of the spec step plus a ripple bench already pass its 3000
       processor-seconds on the schematic, and the spec step would read 35 to 41 minutes on 2 cores
       with the extracted cell and the 4x4 network (the plan's fifth round, finding 5).
     - Blocks CI
     - The cds bench writes six times instead of nine and sweeps nothing, and the pixel bench runs
       at the corners only. The diffusion bench takes a 10 ns step and print step and a 75 ns
       write. The replica followers of the clamp line were already single devices with m=16,
       which the kit's mismatch model scales as one device of 16 times the area.
     - The note "CI budget"
     - Yes; the diffusion bench stays above its allowance
   * - ``make test`` failed on the change: the recorded run of the earlier cds bench no longer
       parsed, and a test still expected the cds bench to read a sweep file.
     - Blocks CI
     - The lean cds bench and the pixel bench are recorded at tt, the measure tests read them, and
       the tests of a missing sweep moved to the pixel bench.
     - ``tests/test_render_cell.py``, ``tests/test_predict.py``
     - Yes
   * - The decks and the recordings' configuration said that the tests hold the lean benches
       against the whole decks, but no recording or test existed.
     - Wrong claim
     - The cds, pixel and diffusion benches and both whole decks are recorded at tt and in two
       mismatch samples (``tests/cases/write``). The tests hold the gain errors within 0.02 points,
       the pixel bench's nodes within 1 mV and node_error_pct within 0.02 % of the step. The lean
       decks read within 0.003 points (cds), 0.001 points (pixel) and 0.006 % (diffusion) of them.
     - ``tests/test_cds.py``, ``tests/test_diffusion.py``
     - Yes
   * - The settings first chosen (Gear, reltol 1e-4, 10 ns) read the gain errors up to 0.094 points
       from a tight reference at ff_cold and 0.125 points in a mismatch sample at tt, where the
       bench read 0.301 % against 0.426 %, too low in magnitude. The agreement with the whole deck
       cannot show this, because both share the settings.
     - Wrong figure
     - Every sample time is a time point of its own, because the follower still settles at t0 and
       interpolation between time points 10 ns apart moved pixel 3 by up to 0.2 points. At
       ngspice's default tolerance the benches lie within 0.041 points of two tight references at
       tt and ss_hot, 0.061 points at ff_cold and 0.037 points in four mismatch samples, at 2498
       time points against 3010. A charge tolerance of 1e-17 C comes closer by about 0.02 points
       at half again the cost.
     - The study in the note "Pixel, source follower and CDS write"
     - Yes
   * - The decks stated 35 s a run, and no table counted the pixel bench's three runs.
     - Minor
     - The decks state the measured time, and the note "CI budget" gives every bench's runs and
       processor-seconds.
     - The note "CI budget"
     - Yes
   * - The notes, a row of this review and the pending list still described the earlier cds and
       diffusion benches and their figures.
     - Minor
     - Updated with the figures of the clean-clone CI run named in each note.
     - The notes "Pixel, source follower and CDS write" and "Exchange network of dampix_cell"
     - Yes
   * - A missing sample was named in an order that changed from run to run.
     - Minor
     - The first missing sample is named in the plan's order.
     - ``tests/test_cds.py``
     - Yes
   * - The diffusion bench reads 0.3065 % at ff_cold against 0.2803 % at tight settings, and the
       deck stated its spread at tt only.
     - Minor, on the safe side
     - The note gives the bench against two tight references at the three corners. A charge
       tolerance of 1e-15 C brings tt and ss_hot within 0.013 % of them, and ff_cold stays about
       0.027 % high.
     - The note "Exchange network of dampix_cell"
     - Yes

