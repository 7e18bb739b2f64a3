# Own layout checks

## 1. Design

Two scripts of the project read the built layout, `build/gds/comparator.gds`, with KLayout's Python module and the layers of the kit's layer properties (`sg13g2.lyp`). `checks/rules.py` measures the latch-up rule LU.b and the wide-metal spacing rules, which the specification asks the project to measure with its own script. `checks/structure.py` checks what extraction cannot see: that each matched row has a dummy gate of its own size at each end, and that the guard rings are closed. `make check` and `make check-structure` run them on the built layout, and both are inside `make test`. Each prints what it measured or found and ends with a line `PASS` or `FAIL`, and fails with the place of each violation or of each missing part. A missing GDS, a GDS without exactly one top cell, an empty top cell, a missing layer (Activ, GatPoly, Cont, Metal1, pSD or NWell) and a layer that the kit's layer map lacks each fail. Every figure below comes from the runs of section 8, unless another run is named.

## 2. Rules

The rules measured are given in the following table. Widths and runs are exclusive, so a line exactly 0.30 um wide is not wide.

| Rule | Layer | Applies to | Least space or most distance |
|---|---|---|---|
| LU.b | N+ outside an n-well | every part of the area | 20 um to the nearest substrate tie |
| M1.e | Metal1 | a line wider than 0.30 um, beside a neighbour over a run above 1 um | 0.22 um |
| M2.e to M5.e | Metal2 to Metal5 | a line wider than 0.39 um, over a run above 1 um | 0.24 um |
| M1.f to M5.f | Metal1 to Metal5 | a line wider than 10 um, over a run above 10 um | 0.60 um |
| TM2.bR | TopMetal2 | a line wider than 5 um, over a run above 50 um | 5 um |

N+ and the substrate ties are derived as the kit's DRC deck derives them. N+ is Activ without pSD (or nSD.block), outside NWell, and a tie is Activ with pSD outside NWell. The script measures the distance from the nearest tie edge to every vertex of N+ and to every point of N+ on a 0.1 um lattice, and then on a 5 nm lattice about the farthest point, so that the farthest point inside an N+ area is found as well as its corners. The kit's deck, read by hand, grows the ties by 20 um and flags an N+ area that the grown ties do not touch at all, so an area that is partly beyond 20 um passes there and fails here.

The wide part of a metal is found as in the kit's deck, by opening the metal by half the width limit. The gaps between the wide part and the metal beside it are measured with KLayout's separation check up to 5 um beyond the rule's space, without shielding (the wide part lies inside its own metal, which would shield every pair), and a gap counts where the projection of one edge on the other is above the rule's run. The least margin of each rule is printed with its place. Where no gap counts, the nearest gap over any run is printed beside it, which the rule does not judge.

The kit's own deck in sign-off's DRC runs LU.b, the M1.e to M5.f rules and TM2.bR as well, as the logs of its front-end and back-end runs name them (`build/signoff/comparator/drc/front.log` and `back.log`, read by hand).

## 3. Structure

The structure check extracts every MOS from the drawn layers with KLayout's device extraction (Activ, GatPoly, pSD, NWell, Cont, Metal1 to Metal5 and Via1 to Via4), with the source and drain diffusions, the gate poly and the body (the substrate outside NWell, or the n-well) joined into nets through contacts, taps and vias. A device whose source, gate, drain and body are all on one net is a dummy. The matched rows are taken from the sizing: the input pair, whose fingers have the width and length of N1 and N2, and the latch PMOS, those of P1 and P2. The working gates of a row are the devices of that kind and size that are not dummies, and they must be as many as the sizing's fingers and stand in one row or one column. Along that line, the device next to each end must be a dummy with the row's gate length and finger width, and no other device may stand among the working gates.

A ring is closed when its tap diffusion (Activ with pSD outside NWell for the substrate ring, Activ without pSD inside NWell for the n-well ring) is one polygon with an opening that holds every channel of its kind. A gap of one grid step in the ring leaves no opening, and the check fails with the box of the devices that it should guard.

## 4. Input dummies of the row's own length

The first cut drew the input pair's dummies with the shortest thick-oxide gate, 0.45 um against the pair's 2.5 um, to save area, and the generated cell kept that (0.45 um against 2.87 um). The structure check refuses it, so the dummies now take the row's gate length and the wider finger's width (`layout/devices.py`), and the footprint model follows them. On the sizing of commit 27e9e7a that would have drawn a box of 294.37 um2, over the area row's 250 um2.

The sizing was therefore rebuilt. With the area target at 0.95 of the row, `make size` found no sizing, and its best point was 2.831 mV of offset sigma against the target of 2.800 mV and 244.26 um2 against 237.5 um2. The footprint model gives the drawn box to the nanometre (`make predict`), so the area target is now 0.98 of the row, 245 um2, which keeps 5 um2 for layout changes that the model does not follow yet, and the offset target is unchanged. The rebuilt sizing is given in the following table.

| Figure | Commit 27e9e7a | Rebuilt |
|---|---|---|
| N1, N2 W / L | 7.90 / 2.87 um, two fingers | 11.34 / 1.77 um, two fingers |
| input dummies W / L | 3.95 / 0.45 um | 5.67 / 1.77 um |
| P1, P2 W / L | 0.33 / 10.0 um | 0.40 / 9.97 um |
| RN, RP W / L | 0.30 / 5.30 um | 0.32 / 4.50 um |
| C_S | 262.0 fF | 286.8 fF |
| predicted area | 232.61 um2 | 243.43 um2 |
| predicted worst energy | 28.72 fJ | 32.79 fJ |
| predicted worst offset sigma | 2.75 mV | 2.75 mV |

The shorter input pair leaves the input row, with its dummies, the widest part of the cell at 16.41 um, and the area that is left goes to a larger C_S, so the predicted worst energy rises by 14%. The sizing has changed again since, when the search came to work on the grid, and the cell of sections 5 to 7 is drawn from that sizing (*Sizing equations*, section 3.5).

## 5. Measured margins

`make check` on the signed-off cell prints the margins given in the following table. Every rule holds.

| Rule | Figure | Limit | Margin | Place (um) |
|---|---|---|---|---|
| LU.b | farthest N+ 4.015 um from a tie | 20 um | 15.985 um | (4.315, 4.315) |
| M1.e, M1.f | no Metal1 line wider than 0.30 um | | | |
| M2.e to M4.e, M2.f to M4.f | no line wider than 0.39 um | | | |
| M5.e, M5.f | no gap over a run above 1 um beside the C_S plate | 0.24 um, 0.60 um | | nearest gap at (15.625, 5.240) |
| TM2.bR | no TopMetal2 in the cell | 5 um | | |

`make check-structure` finds both dummies of each matched row with the row's size, 5.51/1.81 um at (2.085, 4.965) and (14.565, 4.965) um for the input pair and 0.39/9.78 um at (8.325, 10.155) and (8.325, 13.325) um for the latch PMOS, with four and two working gates between them, and both rings closed, the substrate ring from (0, 0) to (16.65, 8.63) um and the n-well ring from (0.385, 9.11) to (16.265, 14.37) um.

The only pair that comes near a wide-metal rule is the bottom plate of C_S on Metal5 and the island of its top-plate via beside it, 0.21 um apart over a run of 0.62 um, which no rule judges, since the run is under 1 um.

## 6. Hand checks

The LU.b distance was measured by hand from the coordinates of the built layout. The substrate ring's tap is one polygon from (0, 0) to (16.65, 8.63) um with an opening from (0.30, 0.30) to (16.35, 8.33) um, and it is the only tie of the cell. The opening is 8.03 um high, so no point inside it lies farther than (8.33 - 0.30)/2 = 4.015 um from the ring. The N+ of the input row reaches the opening's middle line, y = 4.315 um, and the point (4.315, 4.315) on it lies 4.015 um from the ring's left side and from its bottom and top, so the farthest N+ point is 4.015 um from a tie. The script prints 4.015 um at (4.315, 4.315).

The spacing was measured by hand from the Metal5 shapes of the built layout. The plate spans x from 0.32 um to 15.52 um and the island from 15.73 um to 16.35 um, with y from 4.655 um to 5.275 um. Their space is 15.73 - 15.52 = 0.21 um and their run 5.275 - 4.655 = 0.62 um, which is what the script prints as the nearest gap of M5.e.

## 7. Faults

Two faults of the layout are planted in a copy of the project by sign-off, each a patch whose first lines say that it is a deliberate test bug: cut_poly_spacing patches the placement, `fenland_sizer/placement.py`, and missing_dummy the drawing, `layout/comparator.py`. The results are given in the following table.

| Fault | Patch | Build | Caught by | Result |
|---|---|---|---|---|
| cut_poly_spacing | the units of the latch stack 0.01 um closer than Gat.b | `make layout` | sign-off's DRC, `drc:comparator` | caught: 3 Gat.b markers, at (8.325, 10.615), (8.325, 11.725) and (8.325, 12.835) um |
| missing_dummy | the left dummy of the input row not drawn, its wiring kept | made by `make check-structure` | `make check-structure` | caught: `structure: FAIL input pair (N1, N2): no dummy beyond the first working gate at (4.785, 4.965)` |

The same copy as the fault `missing_dummy`, built by hand with `make layout` and run through sign-off's DRC, LVS and extraction, was clean in DRC. LVS matched 11 devices and 6 ports, since a dummy is no device of the schematic, and extraction wrote 46.33 fF and 138 resistors of wiring against 46.63 fF and 156 resistors for the cell. Only the structure check finds the missing dummy, which is why it exists.

## 8. Tests and runs

`tests/test_rules.py` and `tests/test_structure.py` draw small layouts with klayout.db in the test, and no GDS is committed. They hold a tie at 19.99 um and at 20.01 um, the farthest point inside a ring at its middle, a layout without a tie, lines on Metal1 and Metal3 just below and above their width limits with a neighbour just inside and outside the space over runs just under and over 1 um, the 10 um case at 0.59 um and 0.61 um on Metal5, TopMetal2 at 4.99 um and 5.01 um beside a 5.01 um line over runs of 49.9 um and 50.1 um, two violations reported worst first in both orders, a row with both dummies, a row without its left or its right dummy, a dummy of another length, a gate at the end of a row that is not tied as a dummy, a closed ring and a ring with a gap of one grid step. A missing GDS, an empty top cell, a missing layer, a layer missing from the kit's map and a garbled sizing each fail.

The figures of this page come from the following runs, unless another run is named:

- `make check` and `make check-structure` in `.ci/run` on a clean clone of commit f70fe5d (*CI run time*, section 2), whose layout is drawn from the sizing of the search on the grid: the margins and the structure of section 5 and the coordinates of section 6, read from the built layout by hand on the same tree.
- `signoff run -v signoff/comparator.toml` in the same run: the faults of section 7.
- The copy with the fault `missing_dummy`, built by hand with `make layout` on the tree of commit f70fe5d and run through `signoff run -v signoff/comparator.toml --only drc,lvs,pex`: the end of section 7.
- `fenland-sizer size specs/comparator.toml` with 6 workers and the Makefile's OpenBLAS settings, by hand on a copy of the tree of commit 27e9e7a with the footprint model of commit b6b3df8, with the area target at 0.95 (no sizing) and at 0.98, and `make sizing` on the tree of commit b6b3df8, which wrote the same sizing: section 4.
