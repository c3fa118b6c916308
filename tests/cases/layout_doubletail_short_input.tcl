# sizes test case, a copy of sizes/doubletail.tcl made by sed with L = 0.5 um in each input device
topology doubletail
cell comparator_doubletail
options {series_p 0 boost 0}
devices {
    Mtail1 {model nfet_01v8_lvt w 2.0 l 0.35 nf 2}
    M1 {model nfet_01v8_lvt w 8.0 l 0.5 nf 2}
    M2 {model nfet_01v8_lvt w 8.0 l 0.5 nf 2}
    M3 {model pfet_01v8_lvt w 0.42 l 0.5 nf 1}
    M4 {model pfet_01v8_lvt w 0.42 l 0.5 nf 1}
    Mtail2 {model pfet_01v8_lvt w 3.0 l 1.0 nf 1}
    M5 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M6 {model pfet_01v8_lvt w 1.5 l 0.5 nf 1}
    M7 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    M8 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    M9 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    M10 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    Mon {model nfet_01v8_lvt w 1.0 l 0.35 nf 1}
    Mpon {model pfet_01v8_lvt w 0.63 l 0.5 nf 1}
    Mop {model nfet_01v8_lvt w 1.0 l 0.35 nf 1}
    Mpop {model pfet_01v8_lvt w 0.63 l 0.5 nf 1}
    Mcn1 {model nfet_01v8_lvt w 1.5 l 0.35 nf 1}
    Mcp1 {model pfet_01v8_lvt w 3.0 l 1.0 nf 1}
    Mcn2 {model nfet_01v8_lvt w 0.42 l 0.35 nf 1}
    Mcp2 {model pfet_01v8_lvt w 1.0 l 1.0 nf 1}
}
