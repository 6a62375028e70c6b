# vtref central cells

The pair (`vtref_pair`) and the resistor array (`vtref_res`) are drawn by the Magic Tcl generators in `mag/`, and `make layout` writes them to `build/gds/`. Both cells are clean in one run of `signoff run signoff/vtref.toml --only drc,lvs,pex`.

| cell | drawn as | area (um2) | wiring (fF) | drc | lvs | pex |
|---|---|---|---|---|---|---|
| vtref_pair | 8 by 8 units at 5.0 by 3.5 um pitch, N1 at the inner (1,1), (1,4), (4,1), (4,4), p-tap ring | 1599.5 | 317.6 | pass | 64 devices, 5 ports | pass |
| vtref_res | 2 rows of 51 units at 1.5 um pitch, each column two units of one chain in series, a dummy column at each end, p-tap ring, ports on metal3 at the top edge | 2799.8 | 302.1 | pass | 102 devices, 35 ports | pass |

## Pair

N1's and N2's gate centroids both fall on the array centre, from the placement in the generator. Every row carries all five metal2 tracks, whether or not a unit of that row uses them, so every unit sees the same metal above it. This costs about 86 fF on n1d and 163 fF on g.

## Resistor array

### Placement

Every column holds two units of one chain, one in each row, joined in series by a metal1 bridge across the channel between the rows. A full column is therefore centred on the channel, and only a section that ends halfway up a column is off centre in y. Consecutive columns of a chain run in opposite directions, so the links between them alternate between the space above the array and the space below it. R1 takes 9 columns and R2 takes 40, which leaves the end columns for the 4 dummies.

Offsets below count columns from the centre column (column 25 of 0 to 50).

| offset | holds |
|---|---|
| 0, ±4, ±10, ±16, ±22 | R1, units 1 to 18 from left to right |
| ±2, ±6, ±8, ±12, ±14, ±17 to ±21, ±23, ±24 | R2 units 1 to 48, left half inwards from n3, then the right half outwards |
| odd offsets ±1 to ±15 | R2 units 49 to 80, the tap columns |
| ±25 | dummies, both ends on vss |

R1 and R2 units 1 to 48 sit in mirror places about the centre column, so both centroids fall on it. The tap columns are filled from the centre outwards, first -1 and then two columns at a time on alternate sides.

| R2 units | 49, 50 | 51 to 54 | 55 to 58 | 59 to 62 | 63 to 66 | 67 to 70 | 71 to 74 | 75 to 78 | 79, 80 |
|---|---|---|---|---|---|---|---|---|---|
| offsets | -1 | +1, +3 | -3, -5 | +5, +7 | -7, -9 | +9, +11 | -11, -13 | +13, +15 | -15 |

Tap k follows R2 unit 49 + k. An even tap is the bridge of a tap column and an odd tap is the link out of it. After an even number of tap columns the section is back on R1's centroid in both x and y. Code 21 ends after 11 tap columns, so its section is off by the last column alone.

### Centroids

The table below was printed by

    $PYTHON_EXE mag/res_centroids.py build/gds/vtref_res.gds

and `make -C mag centroids` runs the same command. The script reads only the GDS. It takes every poly body under the resistor marker (66/13) as a unit, traces the connectivity of its two ends up to metal3, and follows the chains from the labels src2, n3, vss and t0 to t31. It fails when the section up to t21 lies more than one unit pitch (the least distance between two unit centres, 1.5 um) from R1's centroid. A missing label, an open or branching chain, a unit in neither chain or a GDS it cannot read is an error.

| part | units | x (um) | y (um) | dx (um) | dy (um) | distance (um) |
|---|---|---|---|---|---|---|
| R1 | 18 | 37.500 | 5.640 | | | |
| n3 to t0 | 49 | 37.469 | 5.525 | -0.031 | -0.115 | 0.119 |
| n3 to t21 | 70 | 37.971 | 5.640 | 0.471 | 0.000 | 0.471 |
| n3 to t31 | 80 | 37.500 | 5.640 | 0.000 | 0.000 | 0.000 |

The same script on the previous placement gives 3.921 um right and 0.806 um below R1 at code 21, and 5.204 um right and 3.568 um below at code 0.

### Metal around the units

- Every gap between columns, and the space outside each dummy column, carries a metal3 riser 0.3 um wide over the full height of both rows, 0.255 um from the body edge. The 34 risers of src2, n3 and t0 to t31 run up to the top edge. The other 18 end on the top of the ring as vss.
- No metal lies over a body. The links run on metal2 tracks outside the rows, and every outer head has a metal1 stub across all the tracks, whether or not a link lands on it.
- Both sides get 9 track places, although the bottom uses only 4, so the stubs above and below the array are alike.

The risers and stubs raise the wiring capacitance from 135.5 to 302.1 fF. Summed over the capacitors of signoff's extracted netlist, vss carries 128 fF and each tap 6 to 18 fF, the most on the taps whose links cross the centre (t1, t5, t9 and so on up to t29).

We chose risers in every gap over routing the taps around the rows, because 24 of the 32 tap nodes lie in the channel or below row 0 and must pass beside bodies on the way to the top edge anyway. A one-off KLayout comparison, whose script is not committed, of li, metal1, metal2 and metal3 within 1 um of each body, on the built GDS, found all 98 active units alike. The 4 dummies differ only on their outer side, where they are tied to the ring.

### Ports

Ports leave the top edge on metal3 at 1.5 um pitch, in the order of their nodes in the array rather than in tap order. The x values are in the cell's own coordinates, with column 0 at x = 0 and the cell's left edge at -2.04 um. vss is a metal1 label on the left side of the ring.

| x at the top edge (um) | port |
|---|---|
| 0.75, 3.75 | n3, src2 |
| 14.25 to 23.25 | t31, t30, t29, t24, t23, t22, t21 |
| 24.75 to 35.25 | t16, t15, t14, t13, t8, t7, t6, t5 |
| 36.75 to 47.25 | t0, t1, t2, t3, t4, t9, t10, t11 |
| 48.75 to 60.75 | t12, t17, t18, t19, t20, t25, t26, t27, t28 |

## Building

`mag/magic_build.sh GENERATOR OUTPUT` runs one generator and is what `make layout` calls for each cell. The generator writes its GDS to the path in `GDS_OUT`. Magic exits 0 after most faults in a script and still writes a GDS, but it prints every fault on stderr. The build therefore fails on any line on stderr, as well as on a nonzero exit or a missing or empty GDS. Standard output (`CELL.magic.log`) and stderr (`CELL.magic.err`) are kept beside the GDS.

| fault in the script | what Magic prints on stderr |
|---|---|
| unknown layer in `paint` | `Unrecognized layer: metal9`, then the list of layer names |
| unknown layer in `label` | `Unknown layer: nolayer` |
| Tcl error, including our own `error` | `Error parsing "FILE": invalid command name "draw_the_rest"` |
| missing cell | `Cell no_such_cell couldn't be read` |
| coordinate it cannot parse | `Coordinate value cannot be parsed:  assuming 0` |
| GDS path it cannot write | `Cannot open PATH to write GDS-II stream output` |
| kit device generator run with units in microns | `Mcon width must be at least 0.17um` |

Both generators set internal units and a box before calling the kit's device generator. Without them the generator prints a deprecation warning about `snap` and `Box tool must be present`, both harmless, and with microns it draws contacts below the rules. The pair's GDS and the resistor unit cell are the same as before this change (a layer-by-layer XOR of each is empty).

The tests are in `tests/test_layout.py`. They build `tests/cases/magic_*.tcl`, which must fail except for `magic_good.tcl`, and run the centroid script on the built array and on small chains written by `tests/cases/layout_chain.py`.

## Open points

- Magic's extraction warns `device missing 1 terminal` once for each dummy, because both ends are on vss. LVS passes, since signoff drops shorted dummies.
- The code-21 section is 0.471 um from R1's centroid, because 11 is an odd number of tap columns. Even codes are off by half a column in y (0.115 um at code 0).
- The mux must take the taps in the order of the port table above.
- The array grew from 2002.7 to 2799.8 um2, mostly for the 9 track places on each side.
