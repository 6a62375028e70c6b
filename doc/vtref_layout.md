# vtref top cell

The top cell `vtref` places the seven cells of `doc/vtref_cells.md` and wires them in metal3 and metal4. `mag/vtref.tcl` draws it in Magic from the built cells, and `make layout` runs it after the cells, so every size change reaches the top cell without a hand edit. The block is 140.2 by 121.7 um, 17,057 um2 against the 40,000 um2 of the area row.

## Floorplan

| place | cell | why there |
|---|---|---|
| bottom left | resistor array `vtref_res` | its 32 taps leave the top edge at the unit pitch |
| above the array, 3.5 um up | tap mux `vtref_mux` | its inputs enter the bottom edge at the same pitch and order, so every tap is one straight metal3 wire |
| middle column, bottom | pair `vtref_pair` | its port strips face the array across the rising channel |
| middle column, above the pair | NMOS group `vtref_nmos` | g, n1d and n2d run up beside it from the pair's strips |
| middle column, top | start-up `vtref_startup` | 15 um from the pair, where the plan asks for 10 um at least |
| right column | replica string `vtref_rn` | only rn0 and vss leave it |
| top, across the block | PMOS mirror `vtref_mirror` | one n-well and the widest cell; its nets are picked up at both ends |

The plan's estimate was a block of about 165 by 75 um with the mirror beside RN. The mirror cell came out 134 um wide, so it spans the block here, and the block is nearly square.

## Wiring

Routes run vertically in metal3 and horizontally in metal4, and no metal4 lies over the pair, the resistor array or the P1 to P3 array.

- The 3.5 um gap between the array and the mux carries three metal4 tracks: src2 to the pair's strip, and t31 and n3 to a rising channel between the array and the pair.
- A channel of eleven metal4 tracks at 0.8 um pitch runs under the mirror, one track a net, in the order vref, vss, vdd, a, vcn, rn0, n3, n1d, n2d, t31, g. vref lies beside vss only, and vdd beside vss and a, which follows vdd, so the supply track couples into no high-impedance node in the channel. Inside the mirror it does, and that coupling costs supply rejection (below).
- Every cell rises to its tracks on metal3: the pair's and NMOS group's metal3 strips and trunks straight up, the start-up's metal2 stubs through a via2, and each p-tap ring through a via1 and via2 stack near a corner.
- The mirror has no metal3, so its nets are picked up by a via2 on its full-width metal2 tracks: t31 and vdd at the left end, g, a and vcn at the right end, outside the matched array.
- vss joins every p-tap ring, the pair's vss strip and the mux's vss trunk in metal, and vdd joins the mirror, the start-up's n-tap ring and the mux's vdd trunk.
- The generator keeps every metal3 and metal4 shape it draws with its net and stops when two nets come closer than 0.3 um. Where the NMOS group is too narrow for the start-up's risers to clear its trunks (the `cascode_deleted` fault removes N4), the start-up moves right of the trunks.

The cells' port positions reach the generator through `build/gds/vtref_ports.tcl`, which `mag/cell_ports.py` writes from the built GDS: each cell's bounding box and, for every label, the metal rectangle under it.

## Ports and labels

The ports leave the left edge: vdd, vss and vref on metal4 at the channel, trim0 to trim4 on metal3 beside the mux. Every net that a bench probes or sets a node on is labelled on metal of the top cell itself (t0 to t31 on the tap wires, src2 and n3 on their risers, the channel nets on their tracks, s1, s2, s3, s7 and su on metal2 patches drawn over the cells' own tracks), because the extracted netlist names only those nets.

| check | what it does | run by |
|---|---|---|
| `mag/top_labels.py GDS NAME...` | each name is a label of the top cell on the top cell's own metal | `tests/test_top_cell.py`, with every `xdut.NAME` of the benches and the eight ports |
| `mag/supply_rings.py GDS` | every p-tap piece reaches the vss labels, and every n-tap piece the vdd labels, through li and metal alone, and the labels of each supply lie on one metal net | `tests/test_top_cell.py`, on the built block and on a copy with the replica string's via stack removed, which must fail |

The second check stands for finding 25 of the plan's review: LVS joins rings through the substrate, so it cannot see a ring that lacks its metal. An open on a signal net is seen by sign-off's LVS, which names the pieces apart. A copy of the block with the t5 wire cut failed it with "unmatched nets of the layout: t5@(38.41,39.325)" (run once on a copy, not committed).

## Extraction

Sign-off extracts capacitance only (`parasitics = "c"`, the default). The block carries at most 1.5 uA, and the longest signal route, src2 from the array to the pair (about 60 um of metal4 and 10 um of metal3), adds about 12 Ohm, a few uV at the 0.3 uA of R1 against the 66 mV across it. The string units are about 18 kOhm each and the taps carry no DC current, so no tap wire moves a tap by a measurable fraction of a step. A second run with wire resistance, below, agrees.

## Figures after extraction

The extracted figures come from `signoff run signoff/vtref.toml` on this layout (the run that ended SIGNOFF OPEN at 17:08 on 2026-12-26, its `build/signoff/vtref/spec/values.csv`). The schematic figures come from `signoff sim signoff/vtref.toml BENCH --schematic`, once for each bench, on the same benches. `doc/vtref_figures.md` gives every row of the specification at every corner and crossing side by side, written by `benches/study/post_layout.py` from those files. The worst case of each row:

| row | limit | schematic | extracted | where | margin after extraction |
|---|---|---|---|---|---|
| supply_current | at most 3 uA | 1.457 uA | 1.464 uA | ff_hot, 125 C, 1.6 V | 1.536 uA |
| box_variation | at most 1.5 % | 1.142 % | 1.142 % | sf_cold | 0.358 % |
| ratio_agreement | at most 1 step | 0.630 steps (ff_hot) | 0.695 steps | tt | 0.305 steps |
| mismatch_sigma | at most 2 % | 1.485 % | 1.366 % | tt, 40 samples | 0.634 % |
| psrr_1khz | at least 40 dB | 40.04 dB | 39.16 dB | fs_hot, 125 C, 1.2 V | -0.84 dB, missed |
| startup_time | at most 200 us | 33.9 us | 64.3 us | sf_cold, -40 C | 135.7 us |
| area | at most 40,000 um2 | | 17,057 um2 | bounding box | 22,943 um2 |
| restart_after_dip (the project's own row) | at most 200 us | 12.3 us | 16.2 us | sf_cold, sample 14 | 183.8 us |

Every row but psrr_1khz is met at every corner. The box_variation_stretch row (1.0 %) is missed at all five corners after extraction (1.032 to 1.142 %), and on the schematic it is met at ss_cold only (0.985 %). The restart row is judged at ss_cold, sf_cold and tt, all at -40 C and 1.2 V, over 40 seeds each. After extraction its 120 samples are back in 10.8 to 16.2 us.

### Figures that moved by more than a tenth of their margin

- **Supply rejection** fell by 0.88 to 5.63 dB at all 30 crossings. The bench prints the rejection at 10 Hz beside 1 kHz, and at 10 Hz the extracted block is within 0.002 dB of the schematic everywhere except at 125 C, where it is 0.03 to 0.36 dB lower (39.73 against 40.09 dB at fs_hot, 125 C, 1.2 V). The DC part is leakage of the drawn source and drain junctions at 125 C. With the areas and perimeters struck from the extracted netlist, fs_hot, 125 C, 1.2 V gave 39.65 dB at 1 kHz and the schematic's 40.09 dB at 10 Hz. The rest, up to 5 dB at 1 kHz, is wiring capacitance. At tt, 27 C, 1.6 V (49.22 dB against 53.98 dB in that run) striking every capacitor on one net gave back 2.0 dB for a, 1.3 dB for t31, 1.2 dB for g and 0.7 dB for vdd, and of a's capacitors those to g and t31 gave back 0.7 and 0.6 dB. We have not located these capacitors in the layout. The cascodes P4 and P6 have their gates on a and their drains on g and t31, the nodes of the loop's high impedance, and the mirror cell holds 1.56 pF of the 2.8 pF of wiring, so it is the first place to look. The runs that struck junctions and capacitors were one-off copies of the sign-off decks on the block without N10, which moves the extracted rejection by at most 0.011 dB at any crossing, and they are not committed.
- **Start-up** takes 64.3 us at sf_cold, -40 C against 33.9 us on the schematic, and 57.1 against 33.6 us at ss_cold, -40 C. The 2.8 pF of extracted wiring, 1.56 pF of it in the mirror and 0.49 pF on a, is charged by the core's small currents while it starts, which are least at -40 C and 1.2 V.
- **Ratio agreement** rose from 0.30 to 0.70 steps at tt and from 0.46 to 0.54 steps at ss_cold, because the best code of the box bench moved down by one (20 to 19 at tt, 21 to 20 at ss_cold) while the prediction stayed. The box of neighbouring codes differs by a few hundredths of a percent near the optimum, and with the code the box moved from 1.042 to 1.095 % at tt and from 0.985 to 1.032 % at ss_cold.
- **Box** at fs_hot rose from 1.030 to 1.080 % at the same code.
- **Mismatch** fell from 1.485 to 1.366 %. The seeds are the same, but the extracted netlist lists its devices in another order, so each device takes another draw. The two are samples of one spread, and 40 samples estimate sigma to about 11 %.

Every other figure moved by less than a tenth of its margin (supply current by at most 8 nA, the box at ff_hot and sf_cold by less than 0.001 %).

### Capacitance only, against resistance and capacitance

A copy of `signoff/vtref.toml` with `parasitics = "rc"` on vtref (not committed) gave 19,149 wire resistors in the extracted netlist. The figures it gave with `signoff sim` against the capacitance-only run above:

| bench, corner | figure | c | rc |
|---|---|---|---|
| psrr, fs_hot, 125 C, 1.2 V | psrr_db | 39.159 dB | 39.157 dB |
| psrr, fs_hot, the other five crossings | psrr_db | 46.94 to 48.43 dB | 46.93 to 48.42 dB, each within 0.05 dB |
| dc, tt, 27 C, 1.2 V | vref_v | 0.680333 V | 0.68032 V |
| dc, tt, 27 C, 1.2 V | vr1_v | 66.537 mV | 66.545 mV |
| dc, tt, six crossings | idd_ua | 0.7645 to 1.2341 uA | 0.7629 to 1.2316 uA |
| box, tt | box_pct, best code | 1.0950 %, 19 | 1.0949 %, 19 |

The 8 uV on V(R1) is of the order of the hand estimate. No figure moves by a hundredth of its margin, so sign-off keeps "c", which extracts in seconds rather than minutes and simulates 1,526 capacitors instead of 5,077 capacitors and 19,149 resistors.

## Open points

- Supply rejection misses 40 dB at fs_hot, 125 C, 1.2 V after extraction (39.16 dB). The schematic met it by 0.04 dB, and both the junction leakage and the mirror's wiring take more than that. A fix needs less drain area on the large devices (the W 32 um cascodes are drawn as one finger each), less coupling of a and vdd into g and t31, or more headroom for P6 from the sizing. None was tried here.
- The faults `resistor_unit_shorted` and `pair_out_of_centroid` and the rest of the layout rule script (centroids, interdigitation, dummies, ring closure) are not written yet.
- The top cell has no LEF or other hand-over view.
- The box bench solved points afresh in the runs above (one file at tt swept again in parts after an ngspice overflow error). Each such point is printed in the bench's log.
