# hand-written sizes test case: two fingers in every latch and reset device, four in Mtail and eight in each input device
# widths and lengths in um, w is the total width over nf fingers
topology conventional
cell comparator_conventional
options {series_p 0 reset_xy 0}
devices {
    Mtail {model nfet_01v8_lvt w 15.0 l 0.35 nf 4}
    M1 {model nfet_01v8_lvt w 36.0 l 0.7 nf 8}
    M2 {model nfet_01v8_lvt w 36.0 l 0.7 nf 8}
    M3 {model nfet_01v8_lvt w 8.0 l 0.35 nf 2}
    M4 {model nfet_01v8_lvt w 8.0 l 0.35 nf 2}
    M5 {model pfet_01v8_lvt w 3.0 l 0.5 nf 2}
    M6 {model pfet_01v8_lvt w 3.0 l 0.5 nf 2}
    M7 {model pfet_01v8_lvt w 3.0 l 0.7 nf 2}
    M8 {model pfet_01v8_lvt w 3.0 l 0.7 nf 2}
}
