# Layout of the double-tail latch

`layout/comparator.tcl` draws the topology named in a sizes file with the kit's Magic device generators, one cell a device, and writes the `.mag` files and the GDS of `comparator_TOPOLOGY` into `build/layout/`. The double-tail latch, `[vars] top`, is drawn by `layout/doubletail.tcl`; the conventional latch keeps its own floorplan in `layout/conventional.tcl`. Both use the same parts: device geometry, placement and terminals (`devices.tcl`), the common-centroid input array (`array.tcl`), tap bars and rings (`rings.tcl`) and port labels (`ports.tcl`).

## Floorplan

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

![Layout of comparator_doubletail](layout.png)

The picture is drawn from the GDS by KLayout with `make layout-picture`. The n-well covers the p row and its tap. The latch is drawn in columns, an n device under a p device: the clock inverters next to the centre line, then the latch, then the transfer device M9 or M10 under the precharge device M3 or M4, then the output driver. The right half is the mirror image of the left, so latchp and latchn, and fn and fp, see the same wire lengths and the same neighbours. Only the clock column is not mirrored: Mcn1 and Mcp1 (clk to clkb) sit left of the centre line and Mcn2 and Mcp2 (clkb to clkd) right of it. The second inverter has its drain on the centre side and its gate link on the outer side, so that the gate link of each latch half has a clkb wire beside it.

Each clock net has two tracks of one length, one on either side of the pair latchp and latchn, so that each clock edge couples the same charge into both latch nodes. With one track a net, a few tens of aF more coupling from clk and clkd into one latch node moved the trip point by 1.4 mV to 6.1 mV at tt and the four 1.4 V corners (`signoff sim signoff/comparator.toml offset --samples 0` on uncommitted forms of this layout, run while it was drawn). The latch tracks are 1 um apart, the others 0.5 um.

## Input array

Each finger of M1 and M2 is a unit of its own, with its own diffusion, placed 0.6 um apart in one row: a dummy, ABBA repeated nf / 2 times, and a dummy. The left half is drawn as the generator draws it and the right half mirrored, so both devices have their centroid on the centre line. The units pair off from the left, each A with the B beside it, and the two drains of a pair face each other, so that fn and fp each have the other's drain on one side and a source on the other. With every drain on the outer end instead, the drains of M1 faced the dummies (vss) and those of M2 faced the sources of M1 (tail1), which left fp with 1.3 fF more coupling to tail1 than fn in `signoff extract` of that form. Because the units do not share diffusions, the drains of M1 (fn) and of M2 (fp) have the same area and perimeter. Shared diffusions in an ABBA row would give one of them two end diffusions and the other one middle diffusion, which unbalances fn and fp.

The units stand on one line, so their gate rows are in line whatever their widths. Each gate drops from its contact row to the inp or inn track, each source to the tail1 bar on met2 under the row, which Mtail1's drain reaches on the centre line, and each drain to the fn or fp bar, which cross the middle of the row 0.5 um apart, away from the tail1 bar and the vss rail. The fn and fp bars run out to two wires on met3, one at each side, which take fn up to M9's gate and M3's drain and fp to M10 and M4. The fn bar runs from its wire on the left over every drain of the array, and the fp bar is its mirror image.

A dummy has the size of a unit. Its gate, source and drain are tied together on li and to the side of the input ring, so it is a shorted device that lvs leaves out. The input devices must have equal sizes and an even finger count; Mtail1 must have an even finger count, so that its middle diffusion, its drain, lies on the centre line. The latch devices are drawn with one finger each. The script stops with a message for any other form, and for the options `series_p` and `boost`.

## Drains and sources

Which diffusion of a device carries its drain is read from the topology table (`searchsizer::topology::drain_parity`), which the schematic writer also uses for the junction areas. The floorplan chooses only the side: a device whose drain should face away from the centre line is drawn with its diffusion 0 at the inner end. The schematic still writes the sources of the input pair as shared between the two fingers of a device, while the layout gives each finger its own source, so the extracted tail1 node has twice the input pair's source junction area of the schematic.

## Ports

| Port | Layer | Place |
|---|---|---|
| clk | met3 | below the block, on the centre line |
| inp | met2 | left side, on the inp track |
| inn | met2 | right side, on the inn track |
| outn, outp | met1 | the drain links of Mon and Mpon, and of Mop and Mpop |
| vdd | met1 | the n-well tap rail |
| vss | met1 | the bottom rail of the block ring |

## Guard ring check

`layout/check_guard_ring.tcl` opens the top cell's `.mag` in Magic, flattens it, and reads the substrate tap (psubdiff and psubdiffcont). It passes when every input device (`DEVICES`, M1 and M2) lies in a region of the plane that tap closes in and that holds no other device than input devices and dummies. It prints `guard ring: closed around N input devices of CELL`, or one failure line: `open around` an instance, `shares the ring of` an instance, `tap overlaps`, `no input device`, or `cannot read layout`. Extraction cannot see a missing ring, because the substrate joins the taps in any case. `make guard-ring` runs it on the block, and `make test` runs `make guard-ring`.

## Layout faults

| Fault | Patch | Caught by |
|---|---|---|
| input_half_width_lvs | each finger of M1 at half its width in the layout | lvs |
| input_half_width_offset | the same patch | spec:offset_systematic |
| latch_output_open | the latchp track ends short of the gate link of M6 and M8 | lvs |
| poly_spacing_cut | the left dummy's gate pad drawn on poly to 0.19 um from M1's gate, 20 nm under the 0.21 um rule | drc |
| guard_ring_removed | the input ring drawn without its bottom bar and sides | the guard ring check (`shares the ring of`) |
| tail_quarter_width | Mtail2 at a quarter of its width in the sizes file, so in the netlist and the layout | spec:delay_1mv |
