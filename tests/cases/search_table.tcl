# search test case: figures of the input pair's width w (um) along the search's
# steps of 1.5 from 4 um and of 2.25 from the answer, each finger a whole number
# of 10 nm, delay 30 / w ns at slow and 20 / w ns at fast, energy 5 w fJ; the
# other figures meet their rows
2.66 {slow {delay 11.278 energy 13.3} fast {delay 7.519 energy 13.3}}
4.0 {slow {delay 7.5 energy 20.0} fast {delay 5.0 energy 20.0}}
6.0 {slow {delay 5.0 energy 30.0} fast {delay 3.333 energy 30.0}}
9.0 {slow {delay 3.333 energy 45.0} fast {delay 2.222 energy 45.0}}
9.02 {slow {delay 3.326 energy 45.1} fast {delay 2.217 energy 45.1}}
13.52 {slow {delay 2.2189 energy 67.6} fast {delay 1.4793 energy 67.6}}
20.28 {slow {delay 1.4793 energy 101.4} fast {delay 0.98619 energy 101.4}}
30.4 {slow {delay 0.98684 energy 152.0} fast {delay 0.65789 energy 152.0}}
45.6 {slow {delay 0.65789 energy 228.0} fast {delay 0.4386 energy 228.0}}
