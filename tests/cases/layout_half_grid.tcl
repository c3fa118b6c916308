# hand-written sizes test case: fingers on the 5 nm grid whose halves are not, which the generator draws on the 10 nm one
# widths and lengths in um, w is the total width over nf fingers
topology conventional
cell comparator_conventional
options {series_p 0 reset_xy 0}
devices {
    Mtail {model nfet_01v8_lvt w 6.67 l 0.35 nf 2}
    M1 {model nfet_01v8_lvt w 24.0 l 0.7 nf 4}
    M2 {model nfet_01v8_lvt w 24.0 l 0.7 nf 4}
    M3 {model nfet_01v8_lvt w 7.31 l 0.35 nf 2}
    M4 {model nfet_01v8_lvt w 7.31 l 0.35 nf 2}
    M5 {model pfet_01v8_lvt w 3.33 l 0.5 nf 2}
    M6 {model pfet_01v8_lvt w 3.33 l 0.5 nf 2}
    M7 {model pfet_01v8_lvt w 5.31 l 0.7 nf 3}
    M8 {model pfet_01v8_lvt w 5.31 l 0.7 nf 3}
}
