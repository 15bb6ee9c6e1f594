# Dense groups

Every kit device of the block's schematic `cells/qsmult.spice` (dummies aside) sits in one of thirteen
drawn groups. Each group is a cell of signoff's library. Its DRC (the kit's KLayout deck and Magic's
full rules), LVS and RC extraction pass on their own in `signoff run`, before a top cell uses it
(the `.ci/run` named in the README, section Time). The groups hold one device kind each. They route
inside themselves on li1, met1 and met2 only, so met3 and met4 stay free for the block router
(*Design review table*, R25 and R26). The top cell, its floorplan and the block router are the
next step and are not built.

## How a group is drawn

`sprygm.layout.dense` draws a group as a stack of rows inside one ring of its tap.

- Neighbouring fingers of a row share one diffusion wherever the net between them is the same. A
  finger turns to meet its left neighbour's net, or else its right one's. A shared region whose
  net reaches no other terminal and no port carries no contact, as at the inner node of series
  segments. It sits at poly space (0.21 um), wider for gates under 0.43 um (npc.2). A contacted one
  is 0.28 um wide, wider for gates under 0.52 um so that the met1 space holds. No gate is shorter
  than 0.33 um, which holds the head's licon inside the gate (licon.8a).
- Each gate's contact head stands at the row's upper edge. Every contact column and every gate gets
  a met1 vertical over the whole row. met2 tracks run along the row over the devices, with one via
  where a vertical meets its net's track. Tracks of different nets share a level where their spans
  keep the met2 space (left-edge packing). No routing channel sits between rows. A row grows
  taller only where its nets need more levels than its height holds.
- A net with tracks in more than one row is joined by a met1 link beside the rows, on the side its
  terminals lean to. The supply's tracks run onto the ring's left side. The dummies' terminals
  are on the supply.
- Tap bars cross the group between rows only where a diffusion would lie more than 14 um from a
  tap. Magic's latch-up rules LU.2 (n-diff to p-tap) and LU.3 (p-diff to n-tap) ask 15 um. Only
  qsq_offn, 31 um tall, needs a bar, under its last row. A bar carries met1 over the rows' span, so
  that its middle is not reached through li1 alone. A row too tall for the taps above and below it
  is refused.
- The ring keeps 0.3 um from diffusion and row metal (`RING_CLEAR`). That is more than difftap.3
  (0.27 um) and the two implants' enclosures (0.25 um), and more than the met1 space. The
  Release 1 cells keep 0.6 um.
- Each port net has a met2 pin on one of its tracks. The supply's pin is on the ring's met1.

qsq_loop, qsq_bias and qsq_read keep the sizing record's patterns. qsq_loop is drawn at one gate
pitch (L plus a break's width), because its centroids come from the pattern's columns alone. The
other ten groups come from `design/groups.toml`. There, a block is a list of the block's devices
and a row count. `sprygm.groups` forms the units (a kit instance of mult k gives k units, a series
chain gives one) and fills the rows point-symmetrically about the block's centre. Slots are ranked
by their distance from the centre in um, from a slot's width and a row's pitch.

- The centre slot, where rows and columns are both odd, goes to the odd device with the fewest
  units.
- The other odd devices' single units go in twos to the mirrored slots nearest the centre.
- The pairs of mirrored slots then go to the devices in turn, from the centre outwards, each in
  proportion to its pairs left.

So the diode's units spread through the rows. Every device with an even count has its slots'
centroid on the block's centre. In the drawing, diffusion breaks that differ across the centre move
that centroid by up to 0.21 um (P01 in qsq_refp).

An end dummy is at most 1 um long. It gives the last finger its poly neighbour. Where that finger's
outer net is the supply, the dummy also carries on its diffusion; at 28 of the 80 row ends of the
nine groups of b67806b it stood on a diffusion of its own after a break; qsq_comp's four row ends
sit on VSS, which its gates' diffusion carries. An empty slot inside a row keeps its
full length, which keeps the row symmetric. The record groups' dummies keep the record's lengths.

`sprygm.groups` writes each group's netlist `cells/<group>.spice` from the block's netlist, with the
block's net names. A group's ports are the nets that reach a device outside it or a pin of the
block. `tests/test_groups.py` reads these netlists back against the flattened block and shows that
every device sits in exactly one group.

## The groups

Figures are from `make check-layout` on the GDS that `make layout` draws at commit 80c2024. Gate is
poly over diffusion with the dummies, and box is the cell's bounding box with its ring. The last
column gives the copy nearest its limit, in um.

| group | kind | rows | gate um2 | box um2 | W x H um | gate in box | worst copy offset (its limit) |
|---|---|---|---|---|---|---|---|
| qsq_loop | nfet | 3 | 1,664 | 2,734 | 161.3 x 16.9 | 60.9 % | common centroid (10 nm) |
| qsq_bias | pfet | 3 | 693 | 1,407 | 162.1 x 8.7 | 49.3 % | common centroid (10 nm) |
| qsq_read | pfet | 2 | 2,134 | 2,642 | 113.3 x 23.3 | 80.8 % | common centroid (10 nm) |
| qsq_cin | nfet | 2 | 243 | 475 | 66.0 x 7.2 | 51.1 % | MI1A 1.46 (6.00) |
| qsq_cio | nfet | 2 | 408 | 782 | 108.6 x 7.2 | 52.2 % | MB11 1.44 (5.73) |
| qsq_offn | nfet | 10 | 1,960 | 3,361 | 108.6 x 31.0 | 58.3 % | NK 1.20 (5.46) |
| qsq_refn | nfet | 3 | 552 | 1,045 | 103.0 x 10.2 | 52.8 % | NR01 0.28 (5.31) |
| qsq_auxn | nfet | 3 | 326 | 947 | 33.7 x 28.1 | 34.4 % | no ratioed mirror |
| qsq_refp | pfet | 9 | 1,164 | 2,592 | 137.1 x 18.9 | 44.9 % | PTQ 2.37 (8.25) |
| qsq_ssp | pfet | 4 | 353 | 919 | 59.1 x 15.6 | 38.4 % | MP1P 9.40 (11.55) |
| qsq_flip | pfet | 2 | 330 | 736 | 116.6 x 6.3 | 44.9 % | PCP 5.91 (9.20) |
| qsq_out | pfet | 5 | 148 | 807 | 81.3 x 9.9 | 18.3 % | POUT 0.00 (16.35) |
| qsq_comp | nfet | 2 | 2,640 | 3,262 | 140.6 x 23.2 | 80.9 % | no ratioed mirror |

The thirteen groups hold 12,614 um2 of gate in boxes that sum to 21,708 um2 (58.1 %), over the
19,000 um2 bar of `make check-layout`, a listed miss (miss:layout_box_sum). qsq_comp, the follower
loops' compensation capacitors (*Squarer study*, section "Stability"), came after the bar was set:
the other twelve sum to 18,446 um2. Its gate capacitors have source and drain on VSS, so every
finger shares its diffusion with the next and the group holds 80.9 %. Each group of 500 um2 of gate
or more (qsq_loop, qsq_bias, qsq_read, qsq_offn, qsq_refn, qsq_refp, qsq_comp) holds 35 % or
more. The gate includes about 1,234 um2 of dummies, the drawn gate less the schematic's 11,380 um2:
916 um2 in the record groups, as in the schematic, and about 318 um2 in the others. qsq_out (18.3 %) and qsq_auxn (34.4 %) are the
thinnest. qsq_out's 0.5 um wide units stand in rows whose height is set by their contacts and
tracks. In qsq_auxn, neighbouring devices of short gates (L = 0.5 to 2 um) seldom share a net, so
diffusion breaks take much of each row. Both hold under 500 um2 of gate, so they only print.

Each copy's centroid offset is held to a limit of its own, in `sprygm/layout/rules.py`. The kit's
models carry no gradient term, so a threshold gradient of 10 uV/um is assumed. The gradient's
share over the offset may be a tenth of the copy's random dVt sigma against its reference, with the
kit's constants (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8). A copy of few units
cannot sit on its reference's centroid where two or more devices of a block have odd unit counts,
or where a 1:1 mirror has one unit each, as MP1 and MP1P do. Such copies stand one slot or one row
off. MP1P, side by side with MP1, is 9.40 um from it, inside its limit of 11.55 um. Every copy of
every group is inside its limit.

## Attempts at the boxes' sum

- The first drawing put the groups' boxes at 22,653 um2 in sum. It had dense rows, the old rings'
  0.6 um clearance, end dummies as long as their neighbours, and the pfet references and I01 as two
  groups.
- End dummies of 1 um took the sum to 19,564 um2. These two drawings stood in the working tree
  before commit 9dc8c1f and were not committed.
- At 9dc8c1f, two changes gave 18,082 um2. The pfet IBIAS references and I01 were joined into
  qsq_refp, as the issue lists them, and the ring clearance went to 0.3 um.
- At b67806b, qsq_refp's rows were reshaped from 224 um wide to 137 um. The sum went to 18,099
  um2.

## The floorplan ahead

`studies/groups/shelves.py` packs the twelve boxes of b67806b, before qsq_comp, into one nfet and
one pfet column by first-fit shelves. It uses no spacing, no pins and no router, and tries every pair of column widths. At
b67806b the least box is 22,483 um2, with the columns stacked: nfet 162 x 65.2 um, pfet 163 x
72.8 um (`studies/groups/shelves.txt`). That is the plan's 22,500 um2 with no room to spare. The
widest groups, qsq_loop and qsq_bias at 161 and 162 um, are set by the record's patterns. The
top cell (step 3) will need rings between the regions, pins and the router's straps. Its box will
lie above 22,500 um2 unless the groups are reshaped. qsq_comp adds a 3,262 um2 box to the nfet
column; the shelves were not packed again with it.

## What is left, and where it differs from the plan's list

- The IO mirror's ten 10/1 um cascodes (MCOK, MBCK, MB11K) are drawn in qsq_auxn with the squarers'
  other W = 10 um nfets, not beside IO's converter in qsq_cio. Drawn as a row of their own in
  qsq_cio, twelve 1 um fingers would stand about 16 um wide (by hand, from the rules module's
  widths) beside rows of 2/20 um units 109 um wide. Their mismatch reaches the output only through
  the lower devices' output conductance. The tail reference MR (one unit of three 2/20 um segments)
  is drawn in qsq_offn, with the units of its own size.
- The copies of the VPB diode outside qsq_bias (P4, PTR, PTQ, PRC, PRK) are drawn in qsq_refp. The
  diode PB0 stays in qsq_bias, so the layout checks hold these copies' centroids to P4's, not to
  PB0's. Their offset from PB0 is set by the top cell's floorplan and is not checked. IBIAS's nfet
  diode NB0 is drawn in qsq_refn with its copies, and they are held to it.
- A row's two ends are often the same device: the diode MCI in qsq_cin, POUT in qsq_out, the copies
  PCP and PCM in qsq_flip. An edge effect that the 1 um end dummies do not remove falls on that
  device alone. No block has dummy rows above and below it, so the top and bottom rows of a block
  stand nearer the ring, and in pfet groups the n-well's edge, than the inner rows do.
- met2 tracks of one net run over the gates of other devices in the same row, such as a copy's
  output over the diode's gates. The extraction holds that coupling; the rows are not yet
  simulated on extracted views.
- The groups' netlists cut across the block's subcircuits (qsq_cin holds `xcv.xmci` and `xss.xmi1a`),
  and the 1 um end dummies are not in `cells/qsmult.spice`. The top cell's LVS will need the block
  written in terms of the groups, or compared flat.
- qsq_pair and pmirror (Release 1) keep the channel router of `sprygm/layout/route.py`.
- The top cell, its floorplan of one nfet and one pfet column, and the block router on met3 and met4
  are not built (issue "Release 3, step 3").
