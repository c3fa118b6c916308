# test case: the dual-foot sizes that the search wrote at commit 5c689f6, whose schematic makes no
# steady decision at ss_1v0_125 because its outputs are not reset within the low phase
# widths and lengths in um, w is the total width over nf fingers
topology dualfoot
cell comparator_dualfoot
options {series_p 0 reset_xy 0}
devices {
    Mtail {model nfet_01v8_lvt w 6.0 l 0.35 nf 2}
    M1 {model nfet_01v8_lvt w 16.0 l 1.0 nf 4}
    M2 {model nfet_01v8_lvt w 16.0 l 1.0 nf 4}
    M3 {model nfet_01v8_lvt w 2.67 l 0.35 nf 1}
    M4 {model nfet_01v8_lvt w 2.67 l 0.35 nf 1}
    M13 {model nfet_01v8 w 4.0 l 0.5 nf 1}
    M14 {model nfet_01v8 w 4.0 l 0.5 nf 1}
    M5 {model pfet_01v8_lvt w 2.25 l 0.5 nf 1}
    M6 {model pfet_01v8_lvt w 2.25 l 0.5 nf 1}
    M7 {model pfet_01v8_lvt w 1.0 l 0.7 nf 1}
    M8 {model pfet_01v8_lvt w 1.0 l 0.7 nf 1}
    Mdn1 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    Mdp1 {model pfet_01v8_lvt w 0.84 l 0.5 nf 1}
    Mdn2 {model nfet_01v8_lvt w 1.0 l 0.35 nf 1}
    Mdp2 {model pfet_01v8_lvt w 2.0 l 0.5 nf 1}
}
