# vtref cells

Every group of the block is a cell of its own and a subcircuit of the netlist: the pair (`vtref_pair`), the resistor array (`vtref_res`), the PMOS mirror (`vtref_mirror`), the NMOS group beside the pair (`vtref_nmos`), the replica string (`vtref_rn`), the start-up (`vtref_startup`) and the tap mux with its trim inverters (`vtref_mux`). Each is drawn by a Magic Tcl generator in `mag/` from the same sizes that type out the schematic, so the top cell `vtref` (`doc/vtref_layout.md`) only places and wires them. `gurvtr netlist` writes them to `build/gurvtr/sizes.tcl` beside the netlist, and `make layout` builds every cell from that file into `build/gds/`. At the sizes of `gurvtr size` (`netlist/sizing/sizes.json`) every cell is clean in one run of `signoff run signoff/vtref.toml --only drc,lvs,pex` after `make`, which gives the figures of the first seven rows below (the lvs column counts the devices that LVS matches, dummies dropped). The pair and the array were signed off the same way at the first-schematic sizes (`tests/cases/sizes_first_schematic.json`).

| cell | sizes | drawn as | area (um2) | wiring (fF) | drc | lvs | pex |
|---|---|---|---|---|---|---|---|
| vtref_pair | sized | 8 by 8 units of W 2 um, L 1 um, N1 at four places mirrored about the centre, p-tap ring | 868.7 | 201.5 | pass | 64 devices, 5 ports | pass |
| vtref_res | sized | 2 rows of 36 units at 1.5 um pitch, each column two units of one chain in series, R1 12 units, R2 25 units below t0, a dummy column at each end, p-tap ring, ports on metal3 at the top edge | 2066.6 | 250.3 | pass | 72 devices, 35 ports | pass |
| vtref_mirror | sized | P1 to P3 and P7 in a 4 by 7 common-centroid array with a dummy at both ends of every row, the cascodes P4 to P6 and P8 in two mirrored halves beside it, one n-well in an n-tap ring with tap strips beside the array | 5000.8 | 1559.2 | pass | 26 devices, 9 ports | pass |
| vtref_nmos | sized | one row N10, N4a, N4, N3, N4, N5 in a p-tap ring, N3's neighbours mirrored, nets out on metal3 trunks | 380.5 | 59.8 | pass | 9 devices, 8 ports | pass |
| vtref_rn | sized | 16 straight units of l 61.2 um at 1.5 um pitch with a dummy at each end, p-tap ring | 2077.8 | 16.6 | pass | 18 devices, 2 ports | pass |
| vtref_startup | sized | P10's three units stacked in an n-well with an n-tap ring, N8 over N9 in a p-tap ring, one outer p-tap ring | 117.8 | 21.8 | pass | 5 devices, 5 ports | pass |
| vtref_mux | sized | 62 transmission gates and 10 inverters, flat, level 0 in one row at the tap pitch and levels 1 to 4 in a second, each row with a p-tap ring and its PMOS in an n-well with an n-tap ring | 2308.1 | 557.4 | pass | 144 devices, 40 ports | pass |
| vtref_pair | first | 8 by 8 units of W 2 um, L 4 um, N1 at the inner (1,1), (1,4), (4,1), (4,4), p-tap ring | 1599.5 | 317.6 | pass | 64 devices, 5 ports | pass |
| vtref_res | first | 2 rows of 51 units at 1.5 um pitch, R1 18 units, R2 49 units below t0 | 2799.8 | 301.9 | pass | 102 devices, 35 ports | pass |

At the sized array, `mag/res_centroids.py` puts the section up to the nominal code 20 at 0.403 um from R1's centroid, and `mag/pair_centroids.py` puts N1's and N2's gate centroids 0.000 um apart (`make -C mag centroids`).

The area is signoff's `CELL.area_um2`, the bounding box of every layer.

## Sizes

The generators read these sizes and nothing else. `gurvtr netlist` refuses a sizes file outside the ranges below, because the generators are built and signed off only over them.

| size | cell | range for the layout |
|---|---|---|
| pair_w, pair_l | pair | W 2 to 4 um, L 0.5 to 20 um, each a multiple of 0.01 um |
| n1_units, n2_units | pair | N1 even, N1 + N2 = pair_columns x pair_rows |
| pair_columns, pair_rows | pair | 2 to 16 each, and N1 must form a grid that can be mirrored about the centre |
| res_w, res_l | resistor | w 0.69 um (the device), l 2 to 20 um |
| r1_units | resistor | even, 12 to 24 |
| r2_base_units | resistor | odd, 25 to 59 (R2 units from n3 up to t0) |
| r2_step_units, taps | resistor | exactly 1 unit between taps, 32 taps |
| nominal_code | centroid check | 0 to 31 |
| mirror_units, mirror_l, cascode_l | mirror | mirror_units even, both lengths 1 um or more |
| n3, n4, n4a, n5 and n10 widths and lengths | NMOS group | multiples of 0.01 um |
| rn_l | replica string | 0.51 um or more |
| p10, n8 and n9 widths and lengths | start-up | multiples of 0.01 um, and p10_l 0.52 um or more when p10_stack is above 1 |

## Pair

The active units take pair_columns by pair_rows places at a pitch of L + 1.0 um by W + 1.5 um, inside a ring of dummies and a p-tap guard ring, so a shape has (columns + 2)(rows + 2) - columns x rows dummies. N1 takes a grid of places whose rows and columns are each spread evenly and mirrored about the array centre, so N1's gate centroid falls on the centre and N2's with it. Of the grids that fit, the generator takes the one whose spacing in um is most even across and down. The build log names N1's places and the tap strips.

Every row carries all five metal2 tracks, whether or not a unit of that row uses them, so every unit sees the same metal above it. At the first sizes this costs about 86 fF on n1d and 163 fF on g.

### Tap strips

Magic's latch-up rules (LU.2) grow each substrate contact by just under 15 um and flag any n-diffusion outside. A unit is out of reach only where its column is out of reach of every vertical contact line and its row of both horizontal ones. The ring alone is therefore enough for up to 6 active rows at W 2 um, whatever the width, and for arrays narrow enough that its sides reach the middle column. For other arrays the generator adds the fewest full-height p-tap strips, in column gaps and mirrored about the centre, that keep every unit within 14.5 um of a contact. A strip has the ring's layers and clearance and ties to every vss track. The units beside a strip see tap diffusion rather than a neighbouring unit, on both sides of the centre alike.

Without its strip the 8 by 9 array fails DRC with 30 LU.2 errors, which shows the rule binds.

### Short unit

Below L 1 um the pair is drawn from a short unit. The kit device and the pitch are the same as in the long unit, but the 0.5 um gate column would come closer than 0.14 um to the source and drain metal1, which the kit draws from 0.03 um outside the gate. The short unit differs in three points:

- The gate column and the metal1 pad of its via1 are 0.28 um wide instead of 0.5 and 0.32 um.
- The source and drain columns are 0.05 um further out, with their centres 0.195 um outside the gate, so that they clear the kit's 0.29 um metal1 on the gate contacts by 0.14 um.
- The metal2 pads of its vias stay inside the 0.26 um track. Pads standing 0.03 um out of the track, as in the long unit, would come 0.125 um apart where a dummy lands all three vias on vss, below the metal2 spacing.

Both spacings reach the rule at L 0.5 um, so that is the shortest pair the generator draws, and below it the generator stops with an error. In the L 0.5 um arrays of 6 by 6 and 8 by 9, li, metal1, metal2 and metal3 within the pitch box of each unit are alike for every unit, and only the via1 cuts differ between N1, N2 and the dummies. This was found by a KLayout comparison on the built GDS, whose script is not committed. The same comparison finds three kinds of metal2 in the long unit, because of its pads.

The pair's length and width must be multiples of 0.01 um. The kit draws each device centred on its own origin and rounds an edge that falls between grid points outwards, so an odd count of 5 nm steps is drawn one step larger. At L 1.005 um the extracted devices have L 1.01 um, and the 3 by 6 shape at L 1.005 and 3.995 um fails LVS, with 26 and 29 nets in the layout against 5. The same holds for W (2.005 um is drawn as 2.01 um).

### Shapes built

Each row below is one run of `gurvtr netlist` on the first-schematic sizes with the sizes named changed, then `make -C mag`, `signoff run signoff/vtref.toml --only drc,lvs,pex` and `mag/pair_centroids.py` on the GDS, as `make -C mag centroids` runs it. The area and the wiring are `vtref_pair.area_um2` and `vtref_pair.wiring_fF` from the report of that sign-off run.

| shape | W x L (um) | N1, N2 | drawn as | N1 at (row, column) | area (um2) | wiring (fF) | drc | lvs | pex | N1 to N2 (um) |
|---|---|---|---|---|---|---|---|---|---|---|
| 6 x 6 | 2 x 4 | 4, 32 | 8 by 8 at 5.0 by 3.5 um | (1,1) (1,4) (4,1) (4,4) | 1599.5 | 317.6 | pass | 64 devices, 5 ports | pass | 0.000 |
| 3 x 6 | 2 x 4 | 2, 16 | 5 by 8 at 5.0 by 3.5 um | (1,1) (4,1) | 1142.8 | 215.1 | pass | 40 devices, 5 ports | pass | 0.000 |
| 8 x 9 | 2 x 4 | 8, 64 | 10 by 11 at 5.0 by 3.5 um, one tap strip in the centre gap | rows 2 and 6, columns 1, 3, 4, 6 | 2643.3 | 553.7 | pass | 110 devices, 5 ports | pass | 0.000 |
| 6 x 6 | 2 x 1 | 4, 32 | 8 by 8 at 2.0 by 3.5 um | (1,1) (1,4) (4,1) (4,4) | 868.7 | 201.5 | pass | 64 devices, 5 ports | pass | 0.000 |
| 6 x 6 | 2 x 2 | 4, 32 | 8 by 8 at 3.0 by 3.5 um | (1,1) (1,4) (4,1) (4,4) | 1112.3 | 238.7 | pass | 64 devices, 5 ports | pass | 0.000 |
| 9 x 4 | 2 x 2 | 4, 32 | 11 by 6 at 3.0 by 3.5 um | (1,2) (1,6) (2,2) (2,6) | 1067.7 | 226.4 | pass | 66 devices, 5 ports | pass | 0.000 |
| 6 x 6 | 2 x 0.5 | 4, 32 | 8 by 8 at 1.5 by 3.5 um, short unit | (1,1) (1,4) (4,1) (4,4) | 750.0 | 180.7 | pass | 64 devices, 5 ports | pass | 0.000 |
| 8 x 8 | 2 x 0.5 | 4, 60 | 10 by 10 at 1.5 by 3.5 um, short unit | (2,2) (2,5) (5,2) (5,5) | 1034.7 | 272.7 | pass | 100 devices, 5 ports | pass | 0.000 |
| 3 x 6 | 2 x 0.5 | 2, 16 | 5 by 8 at 1.5 by 3.5 um, short unit | (1,1) (4,1) | 613.0 | 131.4 | pass | 40 devices, 5 ports | pass | 0.000 |
| 8 x 9 | 2 x 0.5 | 8, 64 | 10 by 11 at 1.5 by 3.5 um, short unit, no tap strip | rows 1, 3, 5, 7, columns 2 and 5 | 1131.4 | 302.5 | pass | 110 devices, 5 ports | pass | 0.000 |

Twelve more shapes were built and checked the same way to cover the ranges above: 2 x 3, 4 x 4, 7 x 7, 10 x 5 at L 2 um, 6 x 6 at W 3 and 4 um and at L 8 and 20 um, 12 x 12 at L 1 um, 16 x 16, 16 x 2 at L 20 um, and 16 x 16 at W 4 um, L 20 um (43103 um2, a strip in every gap). All are clean in DRC, LVS and extraction, with N1 mirrored through the centre and the two gate centroids 0.000 um apart.

Eleven more shapes on the short unit were built and checked the same way: 2 x 3, 12 x 12, 16 x 16, 16 x 2 and 2 x 16 at L 0.5 um, 6 x 6 at W 3 and 4 um, 16 x 16 at W 4 um (4020.5 um2), and 6 x 6 at L 0.51, 0.75 and 0.99 um. All are clean in DRC, LVS and extraction, with the two gate centroids 0.000 um apart. At 1.5 um pitch even 16 columns lie within reach of the ring's sides, so none of them needs a tap strip. At 8 by 9 the narrow pitch also turns N1's grid from 4 across and 2 down at L 4 um to 2 across and 4 down.

The short unit leaves the long one untouched. A layer-by-layer XOR of the pair GDS from the generator before and after it is empty for the 6 x 6, 3 x 6 and 8 x 9 shapes at W 2 um, L 4 um and for nine more long-unit shapes from L 1 to 20 um, and the 6 x 6 shape at L 4 um signs off with the same area and wiring as in the first table.

### Centroid check

    $PYTHON_EXE mag/pair_centroids.py build/gds/vtref_pair.gds

The script reads only the GDS. It takes every piece of poly over diffusion as a gate, traces the diffusion on either side and the gate poly up to metal3, and names the nets from the port labels. A unit is N1 (sides on n1d and vss), N2 (n2d and src2) or a dummy (gate and both sides on vss), and anything else is an error. It fails when an N1 unit has no N1 unit mirrored through the array centre, or when the gate centroids of N1 and N2 lie more than 0.1 um apart. A missing or doubled label, a label off its metal or a GDS it cannot read is an error.

## Resistor array

### Placement

Every column holds two units of one chain, one in each row, joined in series by a metal1 bridge across the channel between the rows. A full column is therefore centred on the channel, and only a section that ends halfway up a column is off centre in y. Consecutive columns of a chain run in opposite directions, so the links between them alternate between the space above the array and the space below it. R1 takes r1_units / 2 columns, R2 takes (r2_base_units - 1) / 2 lower columns below t0 and 16 tap columns, and a dummy column stands at each end.

The placement is made in this order:

- The 16 tap columns take every other place from the centre outwards, first one left of the centre and then two at a time on alternate sides. With an even count of columns the two places at the centre are skipped, because tap columns there would leave the 32 taps only 31 gaps to rise in.
- With an odd count of columns, whichever of R1 and the lower R2 has an odd count of columns takes the centre one. With an even count and both odd, R1 takes the place right of the centre and R2 the one left of it, which leaves R1's centroid a fraction of a pitch off.
- R1's other columns go in mirror pairs, each to the free place nearest its even share of the array width, nearer the centre on a tie. The outermost pair must lie beyond the tap columns, because the taps use every riser gap among them and src2 rises beside R1's first column.
- The lower R2 columns take the places left over.

R1 runs from left to right. R2 runs from n3 through the left half of its lower columns inwards, then the right half outwards, then the tap columns in the order above. Tap k follows R2 unit r2_base_units + k. An even tap is the bridge of a tap column and an odd tap is the link out of it. After an even number of tap columns the section is back on R1's centroid in both x and y.

At the first sizes (18, 49), offsets count columns from the centre column (column 25 of 0 to 50):

| offset | holds |
|---|---|
| 0, ±6, ±10, ±16, ±22 | R1, units 1 to 18 from left to right |
| ±2, ±4, ±8, ±12, ±14, ±17 to ±21, ±23, ±24 | R2 units 1 to 48 |
| odd offsets ±1 to ±15 | R2 units 49 to 80, the tap columns |
| ±25 | dummies, both ends on vss |

| R2 units | 49, 50 | 51 to 54 | 55 to 58 | 59 to 62 | 63 to 66 | 67 to 70 | 71 to 74 | 75 to 78 | 79, 80 |
|---|---|---|---|---|---|---|---|---|---|
| offsets | -1 | +1, +3 | -3, -5 | +5, +7 | -7, -9 | +9, +11 | -11, -13 | +13, +15 | -15 |

The general rule moved R1's pair at ±4 to ±6, against the hand-placed array before it. A layer-by-layer XOR of the two GDS files differs only in via1, metal2, via2 and metal3, the centroid table below is unchanged, and the wiring fell from 302.1 to 301.9 fF.

### Centroids

The table below was printed by

    $PYTHON_EXE mag/res_centroids.py build/gds/vtref_res.gds --nominal 21

and `make -C mag centroids` runs the same command with the nominal code from `build/gurvtr/sizes.tcl`. The script reads only the GDS. It takes every poly body under the resistor marker (66/13) as a unit, traces the connectivity of its two ends up to metal3, and follows the chains from the labels src2, n3, vss and t0 to t31. It fails when the section up to the nominal code lies more than one unit pitch (the least distance between two unit centres, 1.5 um) from R1's centroid. A missing label, an open or branching chain, a unit in neither chain or a GDS it cannot read is an error.

| part | units | x (um) | y (um) | dx (um) | dy (um) | distance (um) |
|---|---|---|---|---|---|---|
| R1 | 18 | 37.500 | 5.640 | | | |
| n3 to t0 | 49 | 37.469 | 5.525 | -0.031 | -0.115 | 0.119 |
| n3 to t21 | 70 | 37.971 | 5.640 | 0.471 | 0.000 | 0.471 |
| n3 to t31 | 80 | 37.500 | 5.640 | 0.000 | 0.000 | 0.000 |

### Arrays built

Each row is one run made as for the pair shapes, with `mag/res_centroids.py --nominal 21` on the GDS.

| r1_units, r2_base_units | drawn as | tracks a side | area (um2) | wiring (fF) | drc | lvs | pex | n3 to t21 from R1 (um) |
|---|---|---|---|---|---|---|---|---|
| 18, 49 | 2 rows of 51 units | 9 | 2799.8 | 301.9 | pass | 102 devices, 35 ports | pass | 0.471 |
| 18, 41 | 2 rows of 47 units | 9 | 2587.4 | 286.7 | pass | 94 devices, 35 ports | pass | 0.532 |
| 12, 33 | 2 rows of 40 units | 10 | 2285.7 | 268.5 | pass | 80 devices, 35 ports | pass | 0.639 |
| 16, 37 | 2 rows of 44 units | 9 | 2428.1 | 278.5 | pass | 88 devices, 35 ports | pass | 0.595 |

The same runs over all 126 pairs of r1_units (12 to 24, even) and r2_base_units (25 to 59, odd) at l 6.12 um are clean in DRC, LVS and extraction, with areas of 2056.3 to 3326.7 um2 and the code-21 section 0.750 um from R1 at most (r2_base_units 25). Four more at l 2 and 20 um, with (18, 49), (12, 25) and (24, 59), are clean too.

### Metal around the units

- Every gap between columns, and the space outside each dummy column, carries a metal3 riser 0.3 um wide over the full height of both rows, 0.255 um from the body edge. The 34 risers of src2, n3 and t0 to t31 run up to the top edge. The others end on the top of the ring as vss.
- No metal lies over a body. The links run on metal2 tracks outside the rows, and every outer head has a metal1 stub across all the tracks, whether or not a link lands on it.
- Both sides get the same number of track places, the larger of the two counts (9 at the first sizes), so the stubs above and below the array are alike.

The risers and stubs raised the wiring capacitance from 135.5 to 302.1 fF when they were added. Summed over the capacitors of signoff's extracted netlist at the first sizes, vss carries 128 fF and each tap 6 to 18 fF, the most on the taps whose links cross the centre (t1, t5, t9 and so on up to t29).

We chose risers in every gap over routing the taps around the rows, because 24 of the 32 tap nodes lie in the channel or below row 0 and must pass beside bodies on the way to the top edge anyway. A one-off KLayout comparison, whose script is not committed, of li, metal1, metal2 and metal3 within 1 um of each body, mirrors allowed, found all active units alike on the built GDS of each of the four arrays in the table above (98 of 102 units at the first sizes). The 4 dummies form a kind of their own, because they are tied to the ring.

### Ports

Ports leave the top edge on metal3 at 1.5 um pitch, in the order of their nodes in the array rather than in tap order. At the first sizes the x values below are in the cell's own coordinates, with column 0 at x = 0 and the cell's left edge at -2.04 um. vss is a metal1 label on the left side of the ring.

| x at the top edge (um) | port |
|---|---|
| 0.75, 3.75 | n3, src2 |
| 14.25 to 23.25 | t31, t30, t29, t24, t23, t22, t21 |
| 24.75 to 35.25 | t16, t15, t14, t13, t8, t7, t6, t5 |
| 36.75 to 47.25 | t0, t1, t2, t3, t4, t9, t10, t11 |
| 48.75 to 60.75 | t12, t17, t18, t19, t20, t25, t26, t27, t28 |

## PMOS mirror

P1, P2, P3 (four units each) and P7 take the two middle columns of a 4 by 7 array of W 2 um, L 20 um places, with a dummy (gate, source and drain on vdd) at both ends of every row. Each of P1 to P3 holds two pairs of units mirrored through the array centre, and P7 shares the centre row with one more dummy:

| row | places |
|---|---|
| 0 | D P2 P3 D |
| 1 | D P3 P1 D |
| 2 | D P1 P2 D |
| 3 | D P7 D D |
| 4 | D P2 P1 D |
| 5 | D P1 P3 D |
| 6 | D P3 P2 D |

The cascodes (W 32 um, L 2 um) stand in two halves of seven columns on either side, mirrored about the cell centre, P4, P5, P6 twice from the inside out and P8 outermost on one side against a dummy on the other. Everything sits in one n-well inside an n-tap ring on vdd, with a full-height tap strip on each side of the array, which keeps every diffusion within about 12.1 um of a tap. Without the strip segments above and below the array Magic reports 18 LU.3 errors, so the rule binds here. Every array row carries the six metal2 tracks vdd, s1, s2, a, s3 and s7 across the whole cell, and g, t31 and vcn run in bands above and below. Ports are labelled on metal2 at the left edge.

`mag/mirror_centroids.py` reads the built GDS and fails when the gate centroids of P1, P2 and P3 lie more than one unit pitch apart. At the sized mirror (pitch 3.5 um) all three fall at the array centre, 0.000 um apart, and P7 at x = -10.5 um, half a column off because the grid has an even count of places. The 1.56 pF of wiring is mostly n-well to substrate on vdd (567 fF) and the row tracks that run the full 132 um width (a to s3 123 fF, a to s2 117 fF). It has not been simulated.

## NMOS group

N10, N4a, two N4 units, both N3 units, the other two N4 units and N5 stand in one row inside a p-tap ring, each with its gate contact on top and source and drain down to eight metal2 tracks that run under every unit, and gate contacts up to three metal2 tracks above the row (g for N10, vcn for N4a, N4 and N5, n3 for N3). Units right of N3's centre have drain and source swapped, so the two N3 units see mirror images. The seven signal nets leave on metal3 trunks right of the ring, labelled at the top of each trunk, and the diode connections of N3 and N5 are made at the trunks. The generator stops when a diffusion lies more than 14.5 um from a ring contact; there are no tap strips.

## Replica string

RN's 16 units of l 61.2 um stand straight at 1.5 um pitch with a dummy at each end, every head with the same metal1 stub and a via onto one metal2 track a side. Links alternate between top and bottom, and no metal lies over or beside a body. rn0 rises on metal3 to the top edge, and the string's last head and both dummies tie to the ring.

## Start-up

P10's units are repeated instances of one kit pfet stacked upwards, gate contacts on top, linked in series by short metal1 bars that alternate right and left, with a metal1 spine on the gates. The stack has its own n-well and n-tap ring on vdd. N8 and N9 stand on one centre line with their sources strapped to a p-tap ring, and an outer p-tap ring on vss holds both groups, so the n-well stays off the bounding box. a, vcn and su run on metal2 over the rings and are labelled at the right edge; vdd and vss are metal1 labels on their rings, and the top cell comes down onto them with a via stack. Sizes that the generator refuses (a stacked P10 shorter than 0.52 um, sizes off the 0.01 um grid) are refused by `gurvtr netlist` as well. About 110 other size sets were built and signed off one at a time outside CI with `--only drc,lvs,pex`, all clean after three generator faults found that way were mended.

## Tap mux

The 32 inputs enter on metal3 at the bottom edge at 1.5 um pitch, in the order in which the resistor array's taps leave its top edge, so the top cell joins them with straight wires. Both generators source the placement and chain order from `mag/vtref_taps.tcl`, and `tests/test_cells_mux.py` builds both cells at three array sizes and checks that the input labels run in the tap labels' order at the same x to the nanometre. Moving the order into that file left the resistor array's GDS unchanged once Magic's date stamps are zeroed, at the current sizes and at 21 other pairs of R1 and base.

Level 0 stands in one row, one transmission gate a column. Levels 1 to 4 share a second row, because each level's gates stand on different columns. Each level's inverter pair sits at the left end of its row and drives metal1 select tracks. The inputs reach the level-0 gates on metal2 tracks (17 at these sizes, because the array's order splits tap pairs such as t8 and t9 by 15 pitches), and each level's output runs on its own metal3 track. trim0 to trim4 are labelled on metal2 at the left, vdd and vss on metal2 trunks at the right, and vref on the top metal3 track. The cell is about three times the plan's estimate for mux, inverters and start-up together, mostly the input channel and the inverters of the second row. The array's src2 and n3 ports leave its top edge under the mux, so the top cell turns them right on metal4 in the gap between the two cells.

## Building

`mag/magic_build.sh GENERATOR OUTPUT` runs one generator and is what `make layout` calls for each cell, with the sizes file in `VTREF_SIZES` (`SIZES_TCL` in `mag/Makefile`, which the GDS files depend on). A generator without `VTREF_SIZES` stops with an error. The generator writes its GDS to the path in `GDS_OUT`. Magic exits 0 after most faults in a script and still writes a GDS, but it prints every fault on stderr. The build therefore fails on any line on stderr, as well as on a nonzero exit or a missing or empty GDS. Standard output (`CELL.magic.log`) and stderr (`CELL.magic.err`) are kept beside the GDS.

| fault in the script | what Magic prints on stderr |
|---|---|
| unknown layer in `paint` | `Unrecognized layer: metal9`, then the list of layer names |
| unknown layer in `label` | `Unknown layer: nolayer` |
| Tcl error, including our own `error` | `Error parsing "FILE": invalid command name "draw_the_rest"` |
| missing cell | `Cell no_such_cell couldn't be read` |
| coordinate it cannot parse | `Coordinate value cannot be parsed:  assuming 0` |
| GDS path it cannot write | `Cannot open PATH to write GDS-II stream output` |
| kit device generator run with units in microns | `Mcon width must be at least 0.17um` |

Both generators set internal units and a box before calling the kit's device generator. Without them the generator prints a deprecation warning about `snap` and `Box tool must be present`, both harmless, and with microns it draws contacts below the rules. At the first sizes the pair's GDS is the same as from the hand-placed generator before it (a layer-by-layer XOR is empty).

The tests are in `tests/test_layout.py`. They build `tests/cases/magic_*.tcl`, which must fail except for `magic_good.tcl`, build both cells at the first sizes and at one other shape each, build the pair at L 0.5 um and at 0.495 um (which must fail), and run the centroid scripts on the built cells, on a pair with one N1 unit removed (which must fail) and on small chains written by `tests/cases/layout_chain.py`.

## Open points

- The code-21 section is 0.471 um from R1's centroid at the first sizes, because 11 is an odd number of tap columns. Even codes are off by half a column in y (0.115 um at code 0).
- P7 sits half a column off the mirror's centre, because the array has an even count of places, and the cascode halves have no dummies at their ends.
- The mirror's 1.56 pF of wiring has not been simulated.
- With more than two N3 units, the outer N3 units would see an N4 and the inner ones an N3, because the netlist has no N3-sized dummies.
- The units beside a tap strip of the pair see a different neighbour than the others, and no simulation has yet weighed that.
