# hand-written: the start of the search for comparator_doubletail. The p devices
# that act only in reset (M3, M4, Mpon, Mpop, Mcp1, Mcp2) are long and narrow,
# and the latch tail is long, so that the current with the clock stopped stays
# within 1 uA at fs_1v4_125. The latch nodes carry only small gates, because the
# latch p pair is held to 1.5/0.5 um by that current. From schematic probes of
# this form with signoff sim: 227 and 231 fJ at ff_1v4_125 and fs_1v4_125, and
# 0.74 uA with the clock stopped high at fs_1v4_125, but no decision within
# 5 ns at ss_1v0_m40.
# widths and lengths in um, w is the total width over nf fingers
topology doubletail
cell comparator_doubletail
options {series_p 0 boost 0}
devices {
    Mtail1 {model nfet_01v8_lvt w 2.0 l 0.35 nf 2}
    M1 {model nfet_01v8_lvt w 8.0 l 0.7 nf 2}
    M2 {model nfet_01v8_lvt w 8.0 l 0.7 nf 2}
    M3 {model pfet_01v8_lvt w 0.42 l 0.5 nf 1}
    M4 {model pfet_01v8_lvt w 0.42 l 0.5 nf 1}
    Mtail2 {model pfet_01v8_lvt w 3.0 l 1.0 nf 1}
    M5 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M6 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M7 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    M8 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    M9 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    M10 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    Mon {model nfet_01v8_lvt w 1.0 l 0.35 nf 1}
    Mpon {model pfet_01v8_lvt w 0.42 l 1.0 nf 1}
    Mop {model nfet_01v8_lvt w 1.0 l 0.35 nf 1}
    Mpop {model pfet_01v8_lvt w 0.42 l 1.0 nf 1}
    Mcn1 {model nfet_01v8_lvt w 1.0 l 0.35 nf 1}
    Mcp1 {model pfet_01v8_lvt w 2.0 l 1.0 nf 1}
    Mcn2 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    Mcp2 {model pfet_01v8_lvt w 1.0 l 1.0 nf 1}
}
