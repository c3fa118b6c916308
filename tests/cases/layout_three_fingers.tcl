# hand-written sizes test case: three fingers in every latch and reset device, six in Mtail
# widths and lengths in um, w is the total width over nf fingers
topology conventional
cell comparator_conventional
options {series_p 0 reset_xy 0}
devices {
    Mtail {model nfet_01v8_lvt w 27.0 l 0.35 nf 6}
    M1 {model nfet_01v8_lvt w 24.0 l 0.7 nf 6}
    M2 {model nfet_01v8_lvt w 24.0 l 0.7 nf 6}
    M3 {model nfet_01v8_lvt w 12.0 l 0.35 nf 3}
    M4 {model nfet_01v8_lvt w 12.0 l 0.35 nf 3}
    M5 {model pfet_01v8_lvt w 9.0 l 0.5 nf 3}
    M6 {model pfet_01v8_lvt w 9.0 l 0.5 nf 3}
    M7 {model pfet_01v8_lvt w 4.5 l 0.7 nf 3}
    M8 {model pfet_01v8_lvt w 4.5 l 0.7 nf 3}
}
