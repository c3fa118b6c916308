# hand-written sizes test case: the conventional latch with p devices in series and the reset of x and y
topology conventional
cell comparator_conventional
options {series_p 1 reset_xy 1}
devices {
    Mtail {model nfet_01v8_lvt w 10.0 l 0.35 nf 2}
    M1 {model nfet_01v8_lvt w 24.0 l 0.5 nf 4}
    M2 {model nfet_01v8_lvt w 24.0 l 0.5 nf 4}
    M3 {model nfet_01v8_lvt w 2.0 l 0.35 nf 1}
    M4 {model nfet_01v8_lvt w 2.0 l 0.35 nf 1}
    M5 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M6 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M7 {model pfet_01v8_lvt w 1.5 l 0.7 nf 1}
    M8 {model pfet_01v8_lvt w 1.5 l 0.7 nf 1}
    Mrx {model pfet_01v8_lvt w 1.0 l 0.35 nf 1}
    Mry {model pfet_01v8_lvt w 1.0 l 0.35 nf 1}
}
