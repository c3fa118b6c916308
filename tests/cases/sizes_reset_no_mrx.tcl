# hand-written sizes test case: the dual-foot latch with reset_xy 1 and Mry but without Mrx
topology dualfoot
cell comparator_dualfoot
options {series_p 0 reset_xy 1}
devices {
    Mtail {model nfet_01v8_lvt w 10.0 l 0.35 nf 2}
    M1 {model nfet_01v8_lvt w 24.0 l 1.0 nf 4}
    M2 {model nfet_01v8_lvt w 24.0 l 1.0 nf 4}
    M3 {model nfet_01v8_lvt w 8.0 l 0.35 nf 2}
    M4 {model nfet_01v8_lvt w 8.0 l 0.35 nf 2}
    M13 {model nfet_01v8_lvt w 8.0 l 0.35 nf 2}
    M14 {model nfet_01v8_lvt w 8.0 l 0.35 nf 2}
    M5 {model pfet_01v8_lvt w 2.0 l 0.35 nf 1}
    M6 {model pfet_01v8_lvt w 2.0 l 0.35 nf 1}
    M7 {model pfet_01v8_lvt w 3.0 l 0.35 nf 1}
    M8 {model pfet_01v8_lvt w 3.0 l 0.35 nf 1}
    Mdn1 {model nfet_01v8 w 0.84 l 0.35 nf 1}
    Mdp1 {model pfet_01v8_lvt w 1.68 l 0.35 nf 1}
    Mdn2 {model nfet_01v8 w 2.0 l 0.35 nf 1}
    Mdp2 {model pfet_01v8_lvt w 4.0 l 0.35 nf 2}
    Mry {model pfet_01v8_lvt w 1.0 l 0.35 nf 1}
}
