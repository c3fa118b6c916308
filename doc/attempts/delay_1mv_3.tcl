# hand-written: attempt 3 at the delay row, the variant with the clocked reset of x and y,
# latch n devices and feet of 40 um, and inverters of the foot delay chain two and four times as
# wide as in the search's start, to drive the wider feet
# widths and lengths in um, w is the total width over nf fingers
topology dualfoot
cell comparator_dualfoot
options {series_p 0 reset_xy 1}
devices {
    Mtail {model nfet_01v8_lvt w 10 l 0.35 nf 2}
    M1 {model nfet_01v8_lvt w 24 l 1.0 nf 4}
    M2 {model nfet_01v8_lvt w 24 l 1.0 nf 4}
    M3 {model nfet_01v8_lvt w 40 l 0.35 nf 8}
    M4 {model nfet_01v8_lvt w 40 l 0.35 nf 8}
    M13 {model nfet_01v8_lvt w 40 l 0.35 nf 8}
    M14 {model nfet_01v8_lvt w 40 l 0.35 nf 8}
    M5 {model pfet_01v8_lvt w 4 l 0.35 nf 1}
    M6 {model pfet_01v8_lvt w 4 l 0.35 nf 1}
    M7 {model pfet_01v8_lvt w 4 l 0.35 nf 1}
    M8 {model pfet_01v8_lvt w 4 l 0.35 nf 1}
    Mdn1 {model nfet_01v8_lvt w 0.84 l 0.35 nf 1}
    Mdp1 {model pfet_01v8_lvt w 1.68 l 0.35 nf 1}
    Mdn2 {model nfet_01v8_lvt w 4 l 0.35 nf 1}
    Mdp2 {model pfet_01v8_lvt w 8 l 0.35 nf 2}
    Mrx {model pfet_01v8_lvt w 1 l 0.35 nf 1}
    Mry {model pfet_01v8_lvt w 1 l 0.35 nf 1}
}
