# Dense groups

Every kit device of the block's schematic `cells/qsmult.spice` (dummies aside) now sits in one of
twelve drawn groups. Each group is a cell of signoff's library, and its DRC (the kit's KLayout deck
and Magic's full rules), LVS and RC extraction pass on their own before a top cell uses it. The
groups hold one device kind each and route inside themselves on li1, met1 and met2 only, so met3
and met4 stay free for the block router (*Design review table*, R25 and R26). The top cell, its
floorplan and the block router are the next step and are not built.

## How a group is drawn

`sprygm.layout.dense` draws a group as a stack of rows inside one ring of its tap.

- Neighbouring fingers of a row share one diffusion wherever the net between them is the same. A
  finger turns to meet its left neighbour's net, or else its right one's. A shared region whose
  net reaches no other terminal and no port, the inner node of series segments, carries no contact
  and sits at poly space (0.21 um). A contacted one is 0.28 um wide, widened for gates under
  0.52 um so that the met1 space holds.
- Each gate's contact head stands at the row's upper edge. Every contact column and every gate gets
  a met1 vertical over the whole row. met2 tracks run along the row over the devices, with one via
  where a vertical meets its net's track. Tracks of different nets share a level where their spans
  keep the met2 space (left-edge packing). No routing channel sits between rows. A row grows
  taller only where its nets need more levels than its height holds.
- A net with tracks in more than one row is joined by a met1 link beside the rows, on the side its
  terminals lean to. The supply's tracks run onto the ring's left side. The dummies' terminals
  are on the supply.
- Tap bars cross the group between rows only where a diffusion would lie more than 14 um from a
  tap (Magic's latch-up rule LU.2 asks 15 um). No group of this block needs one.
- The ring keeps 0.3 um from diffusion and row metal (`RING_CLEAR`). That is the diff-to-tap rule
  difftap.3 with both implants' enclosures, and more than the met1 space. The Release 1 cells keep
  0.6 um.

qsq_loop, qsq_bias and qsq_read keep the sizing record's patterns. qsq_loop is drawn at one gate
pitch (L plus a break's width), because its centroids come from the pattern's columns alone. The
other nine groups come from `design/groups.toml`. There, a block is a list of the block's devices
and a row count. `sprygm.groups` forms the units (a kit instance of mult k gives k units, a series
chain gives one) and fills the rows point-symmetrically about the block's centre.

- The centre slot, where rows and columns are both odd, goes to the odd device with the fewest
  units.
- The other odd devices' single units go in twos to the mirrored slots nearest the centre.
- The pairs of mirrored slots then go to the devices in turn, from the centre outwards, each in
  proportion to its pairs left. So the diode's units spread through the rows, and every device
  with an even count has its centroid on the block's centre.

An end dummy is at most 1 um long. It gives the last finger its poly neighbour and the shared
diffusion of the inner fingers. An empty slot inside a row keeps its full length, which keeps the
row symmetric. The record groups' dummies keep the record's lengths.

`sprygm.groups` writes each group's netlist `cells/<group>.spice` from the block's netlist, with the
block's net names. A group's ports are the nets that reach a device outside it or a pin of the
block. `tests/test_groups.py` reads these netlists back against the flattened block and shows that
every device sits in exactly one group.

## The groups

Figures are from `make check-layout` on the GDS that `make layout` draws at commit cc3f084. Gate is
poly over diffusion with the dummies, and box is the cell's bounding box with its ring.

| group | kind | rows | gate um2 | box um2 | gate in box | worst copy offset (its limit) |
|---|---|---|---|---|---|---|
| qsq_loop | nfet | 3 | 1,664 | 2,734 | 60.9 % | common centroid (10 nm) |
| qsq_bias | pfet | 3 | 693 | 1,407 | 49.3 % | common centroid (10 nm) |
| qsq_read | pfet | 2 | 2,134 | 2,642 | 80.8 % | common centroid (10 nm) |
| qsq_cin | nfet | 2 | 243 | 475 | 51.1 % | MI1A 1.46 um (6.00 um) |
| qsq_cio | nfet | 2 | 408 | 782 | 52.2 % | MB11 1.44 um (5.73 um) |
| qsq_offn | nfet | 10 | 1,960 | 3,365 | 58.2 % | NK 1.49 um (5.45 um) |
| qsq_refn | nfet | 3 | 372 | 693 | 53.7 % | NLSM 6.13 um (8.39 um) |
| qsq_auxn | nfet | 3 | 326 | 947 | 34.4 % | no ratioed mirror |
| qsq_refp | pfet | 5 | 1,156 | 2,550 | 45.3 % | PTQ 2.37 um (8.25 um) |
| qsq_ssp | pfet | 4 | 353 | 919 | 38.4 % | MP1P 9.40 um (11.55 um) |
| qsq_flip | pfet | 2 | 330 | 736 | 44.9 % | PCP 5.91 um (9.20 um) |
| qsq_out | pfet | 5 | 148 | 808 | 18.3 % | POUT 0.00 um (16.35 um) |

The twelve groups hold 9,786 um2 of gate in boxes that sum to 18,057 um2 (54.2 %), against the
issue's 19,000 um2. Each group of 500 um2 of gate or more (qsq_loop, qsq_bias, qsq_read, qsq_offn,
qsq_refp) holds 35 % or more. The gate includes 1,186 um2 of dummies, most of them in the record
groups (916 um2, as in the schematic). qsq_out (18.3 %) and qsq_auxn (34.4 %) are the thinnest.
qsq_out's 0.5 um wide output-mirror units stand in rows whose height is set by their contacts and
tracks. qsq_auxn's short gates (L = 0.5 to 2 um) are mostly diffusion breaks between devices of
different nets. Both hold under 500 um2 of gate, so they only print.

Each copy's centroid offset is held to a limit of its own, in `sprygm/layout/rules.py`. The kit's
models carry no gradient term, so a threshold gradient of 10 uV/um is assumed. The gradient's share
over the offset may be a tenth of the copy's random dVt sigma against its reference, with the
kit's constants (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8). A copy made of few units
cannot sit on its reference's centroid where two or more devices of a block have odd unit counts,
or where a 1:1 mirror has one unit each, as MP1 and MP1P do. Such copies stand one slot or one row
off: MP1P is 9.40 um from MP1, against its 11.55 um. No copy passes its limit.

## Attempts

The first drawing (dense rows, the old rings' 0.6 um clearance, end dummies of their neighbour's
length, and the pfet references and I01 as two groups) put the groups' boxes at 22,653 um2 in
sum. End dummies of 1 um took it to 19,564 um2. Joining the pfet IBIAS references with I01 into
qsq_refp, as the issue lists them, and the ring clearance of 0.3 um took it to 18,082 um2. All
three figures come from the density lines of the drawn GDS in the working tree while this step
was built; those runs were not kept.

## What is left, and where it differs from the plan's list

- The IO mirror's ten 10/1 um cascodes (MCOK, MBCK, MB11K) are drawn in qsq_auxn with the squarers'
  other W = 10 um nfets, not beside IO's converter in qsq_cio. As a row of their own they would
  stand 16 um wide beside rows of 2/20 um units 109 um wide. Their mismatch reaches the output
  only through the lower devices' output conductance. The tail reference MR (one unit of three
  2/20 um segments) is drawn in qsq_offn, with the units of its own size.
- The copies of the VPB diode outside qsq_bias (P4, PTR, PTQ, PRC, PRK) are drawn in qsq_refp. The
  diode PB0 stays in qsq_bias, so these copies' centroids are held to P4's and not to the diode's.
  The same holds for the nfet copies of IBIAS's diode in qsq_refn, whose diode NB0 is in that group.
- qsq_pair and pmirror (Release 1) keep the channel router of `sprygm/layout/route.py`.
- The top cell, its floorplan of one nfet and one pfet column, and the block router on met3 and met4
  are not built (issue "Release 3, step 3"). The groups' labels are on met2, where that router
  will land.
