# sizes test case, a copy of sizes/conventional.tcl made by sed with six fingers in each input device
topology conventional
cell comparator_conventional
options {series_p 0 reset_xy 0}
devices {
    Mtail {model nfet_01v8_lvt w 12.0 l 0.35 nf 4}
    M1 {model nfet_01v8_lvt w 20.0 l 0.7 nf 6}
    M2 {model nfet_01v8_lvt w 20.0 l 0.7 nf 6}
    M3 {model nfet_01v8_lvt w 1.33 l 0.35 nf 1}
    M4 {model nfet_01v8_lvt w 1.33 l 0.35 nf 1}
    M5 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M6 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M7 {model pfet_01v8_lvt w 2.0 l 0.5 nf 1}
    M8 {model pfet_01v8_lvt w 2.0 l 0.5 nf 1}
}
