# Exchange network of dampix_cell

Each of the four pixels of `dampix_cell` holds its state on a node that carries the state
capacitor C_P and owns four exchange capacitors C_E, one for each direction. The bottom plates of
C_P and of the pixel's four C_E form the pixel's plate net, which rests on `vpl` and goes to the
stage input only while the pixel is written or read. The top plate of each C_E is switched: in
phi1 it sits on its home node, in phi2 on the neighbour in its direction. Each phase is one update
of equation 14, and diffusion starts with phi2, because the write leaves every C_E on its home
node.

The schematic is rendered by `dampix netlist` from `dampix/templates/cells/dampix_cell.spice.j2`
and the sizing into `build/cells/dampix_cell.spice`, which carries the subcircuit of `dampix_gain`
ahead of the cell so that the file stands alone. The pixels, the source follower and the CDS
capacitor C are in the same schematic and have a note of their own ("Pixel, source follower and
CDS write"), which lists the ports that they add.

## Circuit

Block A links two pixels of the cell (P1-P2, P3-P4, P1-P3, P2-P4) with two capacitors and four
switches. Block B is half of a link to the next cell: one capacitor, its phi1 switch to the home
node and its phi2 switch to a far terminal on the cell's edge. The cell holds 16 C_E and 32
exchange switches.

| Device | Per | Model and size | Between |
| --- | --- | --- | --- |
| C_P | pixel | `cap_cmim` 10.05 um by 10.05 um | node, plate |
| C_E | pixel and direction | `cap_cmim` 3.66 um by 3.67 um | exchange plate, plate |
| exchange switch, phi1 | C_E | `sg13_hv_nmos` W 0.3 um L 0.45 um | exchange plate, home node |
| exchange switch, phi2 | C_E | `sg13_hv_nmos` W 0.3 um L 0.45 um | exchange plate, neighbour node or far terminal |
| reference switch (`refK`) | pixel | `sg13_hv_nmos` W 0.3 um L 0.45 um | node, `vref` |
| output switch (`wrK`, `wrK_b`) | pixel | transmission gate, halves W 0.6 um, dummies W 0.3 um on the node side | node, `cmp` |
| plate rail switch (`plK`) | pixel | `sg13_hv_nmos` W 0.3 um L 0.45 um | plate, `vpl` |
| plate input switch (`rdK`) | pixel | `sg13_hv_nmos` W 0.3 um L 0.45 um | plate, stage input |
| gain stage `dampix_gain` | cell | see the note "Gain stage" | stage input, `cmp` |
| auto-zero switch (`az`, `az_b`) | cell | transmission gate, halves W 0.6 um, dummies W 0.3 um on the input side | stage input, `cmp` |

The node-to-vref switch has a control line of its own for each pixel, because the reference
write and the read of one pixel must leave the other three nodes alone. The plate rail switch and
the plate input switch are driven by separate lines, so that the periphery can open one before it
closes the other and never joins `vpl` to the stage input.

## Ports

| Port | Kind | Function |
| --- | --- | --- |
| avdd, avss | supply | analog supply and ground |
| vpl | analog | plate rail at the replica's auto-zero level |
| vref | analog | reference level written through the reference switches |
| vbp, vcp, vcn | bias | gain-stage current source and cascode gates |
| cmp | output | gain-stage output |
| az, az_b | control | auto-zero switch |
| phi1, phi2 | control | diffusion phases |
| ref1 to ref4 | control | node to `vref` |
| wr1 to wr4, wr1_b to wr4_b | control | node to the stage output |
| rd1 to rd4 | control | plate to the stage input |
| pl1 to pl4 | control | plate to `vpl` |
| node1 to node4 | analog | state nodes, each exposed on the two edges it borders |
| n1_far, n2_far, e2_far, e4_far, s3_far, s4_far, w1_far, w3_far | analog | far terminals of the B half-links |

A SPICE net has one pin, so each state node is one port (`nodeK`) that the layout will label on
both of its edges. The plan's edge names map onto them as n1 and w1 to `node1`, n2 and e2 to
`node2`, s3 and w3 to `node3`, and s4 and e4 to `node4`. Cells abut so that each node meets the far
terminal of the neighbour's half-link. At the edge of an array each far terminal is tied to its own
node, which returns the capacitor to its home node in phi2, a mirror edge that the network model
reproduces exactly. `dampix.cell.array` makes this wiring for any array, and its tests hold it
against the model's mirror edge.

## Capacitors

C_F = C_P + 4 C_E is drawn at the specification's 236 fF, and C_E / C_P is set so that, with the
parasitics to ground on the node (C_node) and on each exchange plate (C_Ex),

    (C_E + C_Ex) / (C_P + C_node) = 0.1333

which is alpha = 0.08694. The parasitics are in alpha but not in the CDS gain C / C_F, because the
stage drives the node during the write. Before layout the engine estimates them:

- Device terminals, from an `.ac` run at 1 MHz of each switch kind alone at 1.0 V and tt, in the
  state they hold in the gap between phases (`dampix.parasitics`).
- Wiring, from the specification: 4.0 fF on a node and 0.3 fF on an exchange plate.

The terminal values and drawn sizes below are those that `dampix size` wrote in the CI run of the
commit "The benches state the spread that their time step was chosen from".

| Terminal at 1.0 V, tt | fF | On a node | On an exchange plate |
| --- | ---: | ---: | ---: |
| exchange switch, off | 0.2015 | 8 | 2 |
| reference switch, off | 0.2015 | 1 | |
| output NMOS W 0.6 um, off | 0.3907 | 1 | |
| output PMOS W 0.6 um, off | 0.2604 | 1 | |
| output dummy NMOS, gate high | 0.9536 | 1 | |
| output dummy PMOS, gate low | 0.2879 | 1 | |
| devices | | 3.71 | 0.40 |
| with wiring | | 7.71 | 0.70 |

In `tests/test_parasitics.py`, run by `make test`, a slow-ramp transient of each terminal gives
the same values within 0.02 %, and the off NMOS drain worked by hand from the model card
(junction area and edges, overlap, fringe) gives 0.2017 fF. The same test file runs the two
drawn cap_cmim sizes in `.ac` at the typ and wcs corners and agrees with the kit's 1.5 fF per um2
(1.65 at wcs, 1.35 at bcs) and 0.04 fF per um of edge within 1e-4 fF.

The PMOS dummy conducts only near the top of the state range. Single `.ac` readings of the two
dummies at 0.5 V, 1.0 V and 1.5 V (tt, the terminal deck with the node voltage changed) gave
0.28, 0.29 and 0.91 fF for the PMOS and 0.99, 0.95 and 0.92 fF for the NMOS, so C_node rises by
about 0.6 fF toward 1.5 V, which the sizing at 1.0 V leaves out.

The engine draws C_P = 153.11 fF and C_E = 20.73 fF, on the 10 nm grid, for a predicted alpha of
0.086944 and sigma per update of 0.4981 (equation 10). The schematic has no wiring, so it stands at
(153.11 + 3.71) / (20.73 + 0.40) = 7.42 instead of 7.5; extraction brings the wiring in.

## Phases

A cycle of 90 ns holds phi2 and then phi1, each 39 ns from the start of its rise to the end of its
fall, with 6 ns gaps. Control lines have 0.5 ns edges and swing to the corner's supply. The
exchange switch settles C_E with a time constant of 0.21 ns (tt) to 0.45 ns (ss_hot) at 1.5 V,
about 87 time constants in a phase at ss_hot.

## Benches

Both benches run 2x2 cells (4x4 pixels) with mirror edges, the bias lines from kit-transistor
mirrors on `avdd`, each cell's `avdd` pin through its own 0 V source, 50 fF on each `cmp`, and
`vpl` from one auto-zeroed replica of the stage, drawn four times wider on the cells' bias lines
and buffered by an ideal source. Each cell's stage stays in auto-zero, its photodiodes stay in
reset, its source follower is off (`sfb` at 0 V) and C's left plate sits on a ramp line at 0 V.
The pwl edges are time points of their own. The kernel bench writes for 150 ns at a 2 ns maximum
step. The diffusion bench, which runs 43 times a sign-off, writes for 75 ns at a 10 ns maximum
step and print step, with a charge tolerance of 1e-15 C (see "Time step and tolerance" below).

- kernel (`dampix/templates/benches/kernel.sp.j2`): every pixel is written to 0.5 V through its
  reference switch, then the inner pixel (1, 1) alone to 1.5 V, and one phi2 phase follows. It
  prints every node before and after the update. `dampix measure kernel` takes the weights after
  the update less the background (the mean of the pixels two or more steps from the centre) and
  prints weight_ratio, the centre weight over the mean of its four neighbours, and
  sigma_one_update = (2 ln ratio)^-1/2. Two of the neighbours are reached through block A and two
  through block B.
- diffusion (`dampix/templates/benches/diffusion.sp.j2`): each cell writes its own `vref` line,
  0.5 V or 1.5 V, with the plates on `vpl`, and 10 cycles follow. The step lies between the pixel
  columns and then, in the same transient, between the pixel rows. It prints idd_ua for each cell
  and orientation (the mean current of its `avdd` pin over the 10 cycles) and every node at the
  start of diffusion and at each cycle end, in the gap after phi1. `dampix measure diffusion` (the
  bench's post in signoff) runs the network model at the specification's alpha with mirror edges
  from the first sample and prints node_error_pct, the largest difference over every node and
  cycle end in percent of the 1.0 V step, the larger of the two orientations.

The measurements take the network model and the kernel module and never `dampix.equations`, so a
planted error in the sigma equation cannot cancel in `dampix predict`.

## Results

The diffusion figures below are from the clean-clone CI run on 2 cores of the commit "Write benches
integrate with Gear at ngspice's default tolerance and take every sample time as a time point of
its own; missing samples are named in the plan's order; recorded runs of the new decks" (signoff's
spec and faults checks on the schematic), and the kernel figures from `dampix predict` in the CI run
of the commit "Exchange network of dampix_cell with its kernel and diffusion benches".

| Figure | tt | ss_hot | ff_cold | Limit |
| --- | ---: | ---: | ---: | --- |
| node_error_pct, either orientation (diffusion_error) | 0.270 % | 0.246 % | 0.307 % | at most 1.0 % |
| idd_ua, four cells in two windows (idd_diffusion) | 0.999 to 1.000 uA | 1.002 to 1.003 uA | 0.998 uA | at most 2.0 uA |
| weight_ratio (kernel) | 7.421 | 7.421 | 7.398 | |
| sigma_one_update against 0.4981 predicted | 0.4995 | 0.4995 | 0.4999 | 3 % |

Over 40 mismatch samples at tt (diffusion_error_mc) node_error_pct lies between 0.285 % and
0.416 %, with a mean of 0.335 % and a sigma of 0.026 %. With the earlier bench's default charge
tolerance the same samples read 0.245 % to 0.332 %, about 0.05 % lower, as the corners did. The
error at the nominal corners comes mostly from the missing wiring, which leaves the schematic's
ratio at 7.42 instead of 7.5 (alpha 1 % high), and from the signal-dependent part of the switches'
channel charge. In the tt run of the kernel bench by `dampix predict`, the write lands 26 mV below a
0.5 V line and 17 mV below a 1.5 V one, which the diffusion measurement takes in, because the model
starts from the sampled nodes.

The supply current is that of the gain stage in auto-zero, whose source copies the bench's 1 uA
reference. `dampix predict` holds it at 10 % against the mean of the four cells over the update of
the kernel bench (0.997 uA to 0.998 uA at the three corners).

| Fault | node_error_pct, the larger orientation | Caught by |
| --- | ---: | --- |
| ce_enlarged, every C_E drawn 30 % wider | 3.84 % to 3.90 % | spec:diffusion_error |
| ce_vertical, north and south C_E drawn 12 % wider | 2.29 % to 2.36 % (the step between rows) | spec:diffusion_error |
| sigma_log, log10 in equation 10 | | `dampix predict`: 0.7559 against 0.4995 (+51 %) |
| sigma_log2, log2 in equation 10 | | `dampix predict`: 0.4147 against 0.4995 (-17 %) |

The diffusion faults' figures are from the same CI run. In the review of the lean bench, ce_vertical
read 0.26 % to 0.29 % with the step between columns.

The vertical fault is caught only by the step between rows, so both orientations must run. The
plan's estimates from the network model were 3.7 % for ce_enlarged and 0.47 % and 2.1 % for
ce_vertical; the schematic adds the switches' charge and its 1 % ratio offset to them.

## Time step and tolerance

ngspice's default charge tolerance (chgtol) is 1e-14 C, about twenty times the channel charge of
an exchange switch, so at the default the step control never looks at the switches' charge. The
diffusion bench then read node_error_pct 0.037 % (tt) and 0.045 % (ss_hot) below two tight
references, one for each integration method, which agree with each other within 0.001 %. With
chgtol at 1e-15 C it lies 0.002 % above them at tt and 0.013 % below at ss_hot, for a quarter
more time points. At ff_cold every setting short of the references reads about 0.027 % above
them. The 10 ns step costs at most 0.004 % against 2 ns, and the print step and the shorter
write cost nothing: the written levels settle within 0.1 mV of the 150 ns write at ss_hot. Runs of
`.venv/bin/python doc/write_studies.py steps --bench diffusion --corner CORNER` on the diffusion
deck of the commit "Lean cds bench of the gain error's writes, a pixel bench for the over-range
writes and the follower sweep, and a lean diffusion bench, each held against its whole deck on
recorded runs" (the diffusion deck has not changed since), on this machine with other runs beside
them, in percent of the step, the larger orientation:

| Settings | tt | ss_hot | ff_cold | time points at tt |
| --- | ---: | ---: | ---: | ---: |
| 10 ns step and print step, chgtol 1e-15, 75 ns write (the bench) | 0.2697 | 0.2459 | 0.3065 | 1631 |
| the same with a 2 ns step | 0.2655 | 0.2484 | 0.3060 | 2204 |
| the same with a 1 ns print step | 0.2697 | 0.2459 | 0.3065 | 1634 |
| the same with a 150 ns write | 0.2697 | 0.2459 | 0.3065 | 1646 |
| the same at the default chgtol | 0.2318 | 0.2139 | 0.3075 | 1283 |
| the same at reltol 1e-4 | 0.2648 | 0.2553 | 0.2763 | 3169 |
| 2 ns step, 1 ns print step, chgtol 1e-15, 150 ns write (the whole deck) | 0.2655 | 0.2481 | 0.3059 | 2283 |
| the same at the default chgtol (the earlier bench) | 0.2302 | 0.2135 | 0.3007 | 1945 |
| Gear, reltol 1e-5, chgtol 1e-17, 2 ns (reference) | 0.2684 | 0.2592 | 0.2803 | 17193 |
| trapezoidal, reltol 1e-4, chgtol 1e-17, 1 ns (reference) | 0.2679 | 0.2591 | 0.2795 | 7677 |

The whole deck is the earlier transient at the bench's tolerance. `tests/test_diffusion.py` holds
the bench against it within 0.02 % of the step on the recorded runs of `tests/cases/write`: 0.2697 %
against 0.2655 % at tt, 0.3269 % against 0.3281 % and 0.3139 % against 0.3196 % in two mismatch
samples. A relative tolerance of 1e-4 brings the bench within 0.004 % of the references at every
corner, but at twice the time points, which the budget cannot carry
(the note "CI budget"). A lone run at tt takes 20.4 s, against 22.7 s for the earlier bench in the
same session.
