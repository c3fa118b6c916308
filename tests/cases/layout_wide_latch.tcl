# hand-written sizes test case: eight fingers in M3 and M4, wider than the p devices above them
# widths and lengths in um, w is the total width over nf fingers
topology conventional
cell comparator_conventional
options {series_p 0 reset_xy 0}
devices {
    Mtail {model nfet_01v8_lvt w 22.5 l 0.35 nf 6}
    M1 {model nfet_01v8_lvt w 16.0 l 0.7 nf 4}
    M2 {model nfet_01v8_lvt w 16.0 l 0.7 nf 4}
    M3 {model nfet_01v8_lvt w 32.0 l 0.35 nf 8}
    M4 {model nfet_01v8_lvt w 32.0 l 0.35 nf 8}
    M5 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M6 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M7 {model pfet_01v8_lvt w 1.5 l 0.7 nf 1}
    M8 {model pfet_01v8_lvt w 1.5 l 0.7 nf 1}
}
