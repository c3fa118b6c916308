# Layout

`layout/comparator.tcl` draws the topology named in a sizes file with the kit's Magic device generators, one cell a device, and writes the `.mag` files and the GDS of `comparator_TOPOLOGY` into `build/layout/`. The conventional latch, `[vars] top`, is drawn by `layout/conventional.tcl` and the double-tail latch by `layout/doubletail.tcl`. Both use the same parts: device geometry, placement and terminals (`devices.tcl`), the common-centroid input array (`array.tcl`), tap bars and rings (`rings.tcl`) and port labels (`ports.tcl`).

## Conventional latch

### Floorplan

The block is symmetric about a vertical centre line. From the bottom up it holds:

| Row | Contents |
|---|---|
| Block ring, bottom bar | substrate tap with the vss rail on met1 |
| Tail | Mtail on the centre line, its gate row below it, taking the clock |
| Input ring | a closed ring of substrate tap round the input array and its tracks |
| Input tracks | inn and inp on met2, under the array |
| Tail bar | on met2 along the gate contact row of the array, joining every source of the input pair |
| Input array | dummy, then ABBA of single-finger units of M1 (A) and M2 (B), then a dummy, with the x and y bars on met2 across its middle |
| Input ring, top bar | runs out to the block ring's sides, between the array and the latch |
| n row | M3 and M4 either side of the centre line |
| Output tracks | outn and outp on met2 |
| p row | M7 and M8 either side of the centre line, M5 and M6 outside them |
| n-well tap | the vdd rail on met1 |
| Block ring, top bar | substrate tap |

![Layout of comparator_conventional](layout.png)

The picture is drawn from the GDS by KLayout with `make layout-picture`. The n-well covers the p row and its tap. The right half of the latch is the mirror image of the left: M3, M5 and M7 on the left and M4, M6 and M8 on the right. M5 stands over M3, and the reset device M7 lies between M5 and the centre line. Each half has a drain link on met1 from the inner drain of M3 up to a met1 bar under the p row, which also joins the drains of M5 and M7, and a gate link on met1 outside the devices from the top gate row of M3 to the bottom gate row of M5. Two tracks on met2 between the rows cross-couple the halves. The lower one, outn, runs from the left drain link to the right gate link, and the upper one, outp, is its mirror image.

The clock rises on met3 up the centre line from below the block, takes the gate row of Mtail on the way, and ends on the top gate rows of M7 and M8, which meet on the centre line. It is one wire, and the two halves lie alike on either side of it, so each clock edge couples nearly the same charge into both halves. What differs is the height of the two output tracks. The net on the upper one, outp, takes 30 aF more clock coupling than outn. In a form of this layout with the two tracks swapped, drawn while it was made, the excess went to outn instead (`signoff extract` of that form).

The x wire rises on met3 from the x bar in the gap of the array left of the middle one, between the facing drains of a pair, to a met1 bar under M3 that joins its sources. The y wire is its mirror image, from the y bar to M4. Both bars run over every drain of the array, so they have one length and the same neighbours, and they cross the middle of the lowest unit, away from the tail bar below and the ring above.

### Input array

The tail row, the input ring, the array with its routes, dummies and input tracks, and the block's ring are planned and drawn by the array part (`array.tcl`) for both floorplans. The array is that of the double-tail latch (Double-tail latch, Input array): single-finger units with a diffusion each, a dummy, ABBA repeated nf / 2 times and a dummy, the drains of each pair facing each other. The input devices must have equal sizes, an even finger count and a length of at least 0.64 um. A shorter gate leaves its contact on met1 too close to the vias of the unit's source and drain. Mtail must have an even finger count, so that its middle diffusion, its drain, lies on the centre line. The latch and reset devices may have any finger count. The script stops with a message for any other form, and for the options `series_p` and `reset_xy`.

### Drains and sources

Which diffusion of a device carries its drain is read from the topology table (`searchsizer::topology::drain_parity`), which the schematic writer also uses for the junction areas. The floorplan chooses only the side. M7 and M8 are drawn with diffusion 0 at the inner end, so that a reset device of an odd finger count has its drain next to the latch device. Because each unit of the array has its own diffusion, every drain and source of the input pair is a whole end diffusion. The schematic writes the inner diffusions of a device shared between two fingers, so the extracted x, y and tail nodes have more junction area than those of the schematic.

### Ports

| Port | Layer | Place |
|---|---|---|
| clk | met3 | below the block, on the centre line |
| inp | met2 | left side, on the inp track |
| inn | met2 | right side, on the inn track |
| outn | met2 | the lower output track, over the drain link of M3 |
| outp | met2 | the upper output track, over the drain link of M4 |
| vdd | met1 | the n-well tap rail |
| vss | met1 | the bottom rail of the block ring |

### Wire capacitance

The figures below are from `signoff run signoff/comparator.toml --only drc,lvs,pex` and `signoff extract signoff/comparator.toml comparator_conventional`, run on the tree of commit c6e706e, whose sizes file gives M1 and M2 20 um in four fingers and M7 and M8 2.0/0.5 um. The whole `signoff run` of that commit gave the same area and energy. Drc, lvs and pex passed. The block covers 416.25 um2 (`comparator_conventional.area_um2`), and its wires add 37.87 fF (`comparator_conventional.wiring_fF`). Each net's figure is the sum of its capacitors in the extracted netlist.

| Net | Wire capacitance (fF) |
|---|---|
| x | 8.13 |
| y | 8.15 |
| tail | 13.19 |
| outp | 2.79 |
| outn | 2.77 |
| clk | 5.06 |
| inp | 7.09 |
| inn | 6.23 |

| Coupling | Capacitance (aF) |
|---|---|
| x and y | 3383 |
| outp and outn | 940 |
| clk and outp | 201 |
| clk and outn | 171 |
| clk and x | 213 |
| clk and y | 211 |

Most of the coupling between x and y comes from the facing drains of each pair and from the two bars, which run side by side over the whole array. The inp track lies next to the tail bar and the inn track below it, so tail couples 2.73 fF into inp and 1.40 fF into inn.

With these sizes `signoff sim signoff/comparator.toml energy --corner ff_1v4_125,sf_1v4_125 --samples 0 -j 1` gave 285.07 fJ at ff_1v4_125, the corner that binds energy_1v2. The layout of the script at commit 1e46502, with M1 and M2 as two four-finger devices in the block's one ring, gave 279.17 fJ there, run the same way on a copy of the tree. The other nets have nearly the same wire capacitance in both layouts, so the difference lies in x, y and tail, whose units no longer share diffusions and whose wires are longer.

The systematic offset of the extraction, from `signoff sim signoff/comparator.toml offset --corner tt,ff_1v4_125 --samples 0 -j 2`, is -0.21 mV at tt and -0.41 mV at ff_1v4_125.

### Layout faults

Each fault is a patch in `tests/faults/`, applied to a copy of the tree. In `signoff run signoff/comparator.toml` at commit c6e706e every fault below was caught but `tail_quarter_width`, whose row, delay_1mv, already fails without it at ss_1v0_m40. That fault and its figures stand in `signoff/pending`.

| Fault | Patch | Caught by |
|---|---|---|
| input_half_width_lvs | each finger of M1 at half its width in the layout | lvs |
| input_half_width_offset | the same patch | spec:offset_systematic |
| latch_output_open | no via between the outp track and the gate link of M3 and M5 | lvs |
| poly_spacing_cut | the left dummy's gate pad drawn on poly to 0.19 um from M1's gate, 20 nm under the 0.21 um rule | drc |
| guard_ring_removed | the input ring drawn with its top bar only, in the array part that both floorplans use | the guard ring check (`shares the ring of`) |
| tail_quarter_width | Mtail at a quarter of its width in the sizes file, so in the netlist and the layout | spec:delay_1mv, not caught |

## Guard ring check

`layout/check_guard_ring.tcl` opens the top cell's `.mag` in Magic, flattens it, and reads the substrate tap (psubdiff and psubdiffcont). It passes when every input device (`DEVICES`, M1 and M2) lies in a region of the plane that tap closes in and that holds no other device than input devices and dummies. It prints `guard ring: closed around N input devices of CELL`, or one failure line: `open around` an instance, `shares the ring of` an instance, `tap overlaps`, `no input device`, or `cannot read layout`. Extraction cannot see a missing ring, because the substrate joins the taps in any case. `make guard-ring` runs it on the block, and `make test` runs `make guard-ring`. On the conventional latch it prints `guard ring: closed around 8 input devices of comparator_conventional`, and without the input ring `guard ring: comparator_conventional_Mtail_0 shares the ring of comparator_conventional_M1_0_0`.

## Double-tail latch

### Floorplan

The block is symmetric about a vertical centre line. From the bottom up it holds:

| Row | Contents |
|---|---|
| Block ring, bottom bar | substrate tap with the vss rail on met1 |
| First-stage tail | Mtail1 on the centre line, its gate row below it, taking the clock |
| Input ring | a closed ring of substrate tap round the input array and its tracks |
| Input tracks | inn and inp on met2, under the array |
| Input array | dummy, then ABBA of single-finger units of M1 (A) and M2 (B), then a dummy |
| Input ring, top bar | runs out to the block ring's sides and carries the vss rail of the n row |
| n row | Mcn1 and Mcn2 either side of the centre line, then M7 and M8, M9 and M10, Mon and Mop |
| Tracks between the rows | on met2, from the bottom: clk, clkd, clkb, latchp, latchn, clkb, clkd, clk |
| p row | Mtail2 on the centre line, Mcp1 and Mcp2, then M5 and M6, M3 and M4, Mpon and Mpop |
| Tail2 track | tail2 on met2 over the p row |
| n-well tap | the vdd rail on met1 |
| Block ring, top bar | substrate tap |

![Layout of comparator_doubletail](layout_doubletail.png)

The picture was drawn from the GDS by KLayout with `make layout-picture` while the double-tail was `[vars] top`. The n-well covers the p row and its tap. The latch is drawn in columns, an n device under a p device: the clock inverters next to the centre line, then the latch, then the transfer device M9 or M10 under the precharge device M3 or M4, then the output driver. The right half is the mirror image of the left, so latchp and latchn, and fn and fp, see the same wire lengths and the same neighbours. Only the clock column is not mirrored: Mcn1 and Mcp1 (clk to clkb) sit left of the centre line and Mcn2 and Mcp2 (clkb to clkd) right of it. The second inverter has its drain on the centre side and its gate link on the outer side, so that the gate link of each latch half has a clkb wire beside it.

Each clock net has two tracks of one length, one on either side of the pair latchp and latchn, so that each clock edge couples the same charge into both latch nodes. With one track a net, a few tens of aF more coupling from clk and clkd into one latch node moved the trip point by 1.4 mV to 6.1 mV at tt and the four 1.4 V corners (`signoff sim signoff/comparator.toml offset --samples 0` on uncommitted forms of this layout, run while it was drawn). The latch tracks are 1 um apart, the others 0.5 um.

### Input array

Each finger of M1 and M2 is a unit of its own, with its own diffusion, placed 0.6 um apart in one row: a dummy, ABBA repeated nf / 2 times, and a dummy. The left half is drawn as the generator draws it and the right half mirrored, so both devices have their centroid on the centre line. The units pair off from the left, each A with the B beside it, and the two drains of a pair face each other, so that fn and fp each have the other's drain on one side and a source on the other. With every drain on the outer end instead, the drains of M1 faced the dummies (vss) and those of M2 faced the sources of M1 (tail1), which left fp with 1.3 fF more coupling to tail1 than fn in `signoff extract` of that form. Because the units do not share diffusions, the drains of M1 (fn) and of M2 (fp) have the same area and perimeter. Shared diffusions in an ABBA row would give one of them two end diffusions and the other one middle diffusion, which unbalances fn and fp.

The units stand on one line, so their gate rows are in line whatever their widths. Each gate drops from its contact row to the inp or inn track, each source to the tail1 bar on met2 under the row, which Mtail1's drain reaches on the centre line, and each drain to the fn or fp bar, which cross the middle of the row 0.5 um apart, away from the tail1 bar and the vss rail. The fn and fp bars run out to two wires on met3, one at each side, which take fn up to M9's gate and M3's drain and fp to M10 and M4. The fn bar runs from its wire on the left over every drain of the array, and the fp bar is its mirror image.

A dummy has the size of a unit. Its gate, source and drain are tied together on li and to the side of the input ring, so it is a shorted device that lvs leaves out. The input devices must have equal sizes, an even finger count and a length of at least 0.64 um, as in the conventional latch. Mtail1 must have an even finger count, so that its middle diffusion, its drain, lies on the centre line. The latch devices are drawn with one finger each. The script stops with a message for any other form, and for the options `series_p` and `boost`.

### Drains and sources

Which diffusion of a device carries its drain is read from the topology table (`searchsizer::topology::drain_parity`), which the schematic writer also uses for the junction areas. The floorplan chooses only the side: a device whose drain should face away from the centre line is drawn with its diffusion 0 at the inner end. The schematic still writes the sources of the input pair as shared between the two fingers of a device, while the layout gives each finger its own source, so the extracted tail1 node has twice the input pair's source junction area of the schematic.

### Ports

| Port | Layer | Place |
|---|---|---|
| clk | met3 | below the block, on the centre line |
| inp | met2 | left side, on the inp track |
| inn | met2 | right side, on the inn track |
| outn, outp | met1 | the drain links of Mon and Mpon, and of Mop and Mpop |
| vdd | met1 | the n-well tap rail |
| vss | met1 | the bottom rail of the block ring |
