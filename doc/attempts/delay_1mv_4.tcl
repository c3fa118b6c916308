# hand-written: attempt 4 at the delay row, the double-tail latch sized for the
# delay row alone, with every p device at L = 0.35 um, a 28 um latch tail, a
# 9 um latch p pair, transfer devices of 0.6 um so that the latch starts soon
# after the latch tail turns on, and a strong first clock inverter, whose n
# device makes the latch tail's edge
# widths and lengths in um, w is the total width over nf fingers
topology doubletail
cell comparator_doubletail
options {series_p 0 boost 0}
devices {
    Mtail1 {model nfet_01v8_lvt w 4.0 l 0.35 nf 2}
    M1 {model nfet_01v8_lvt w 8.0 l 0.7 nf 2}
    M2 {model nfet_01v8_lvt w 8.0 l 0.7 nf 2}
    M3 {model pfet_01v8_lvt w 1.0 l 0.35 nf 1}
    M4 {model pfet_01v8_lvt w 1.0 l 0.35 nf 1}
    Mtail2 {model pfet_01v8_lvt w 28.0 l 0.35 nf 6}
    M5 {model pfet_01v8_lvt w 9.0 l 0.35 nf 2}
    M6 {model pfet_01v8_lvt w 9.0 l 0.35 nf 2}
    M7 {model nfet_01v8_lvt w 1.0 l 0.35 nf 1}
    M8 {model nfet_01v8_lvt w 1.0 l 0.35 nf 1}
    M9 {model nfet_01v8_lvt w 0.6 l 0.35 nf 1}
    M10 {model nfet_01v8_lvt w 0.6 l 0.35 nf 1}
    Mon {model nfet_01v8_lvt w 4.0 l 0.35 nf 1}
    Mpon {model pfet_01v8_lvt w 2.0 l 0.35 nf 1}
    Mop {model nfet_01v8_lvt w 4.0 l 0.35 nf 1}
    Mpop {model pfet_01v8_lvt w 2.0 l 0.35 nf 1}
    Mcn1 {model nfet_01v8_lvt w 4.0 l 0.35 nf 1}
    Mcp1 {model pfet_01v8_lvt w 8.0 l 0.35 nf 2}
    Mcn2 {model nfet_01v8_lvt w 2.0 l 0.35 nf 1}
    Mcp2 {model pfet_01v8_lvt w 4.0 l 0.35 nf 1}
}
