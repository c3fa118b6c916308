# sizes test case: M3 fingers of 0.41 um, just under the 0.42 um least finger width
topology conventional
cell comparator_conventional
options {series_p 0 reset_xy 0}
devices {
    Mtail {model nfet_01v8_lvt w 6.0 l 0.35 nf 2}
    M1 {model nfet_01v8_lvt w 16.0 l 0.5 nf 4}
    M2 {model nfet_01v8_lvt w 16.0 l 0.5 nf 4}
    M3 {model nfet_01v8_lvt w 0.82 l 0.35 nf 2}
    M4 {model nfet_01v8_lvt w 2.0 l 0.35 nf 1}
    M5 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M6 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M7 {model pfet_01v8_lvt w 1.5 l 0.7 nf 1}
    M8 {model pfet_01v8_lvt w 1.5 l 0.7 nf 1}
}
