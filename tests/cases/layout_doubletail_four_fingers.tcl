# sizes test case, a copy of sizes/doubletail.tcl made by sed with four fingers in each input device and in Mtail1
topology doubletail
cell comparator_doubletail
options {series_p 0 boost 0}
devices {
    Mtail1 {model nfet_01v8_lvt w 4.0 l 0.35 nf 4}
    M1 {model nfet_01v8_lvt w 16.0 l 1.0 nf 4}
    M2 {model nfet_01v8_lvt w 16.0 l 1.0 nf 4}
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
